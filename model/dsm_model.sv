// ============================================================================
// dsm_model.sv  real-number model of the modulator loop
// ============================================================================
// Defaults are the typical corner at 2.048 MS/s, from the model bench's own
// block decks (model/decks) unless a comment says otherwise. The bench
// overrides every simulated one at its corner and writes the gain tables.

`timescale 1ns / 1ps

module dsm_model #(
    // ---------------------------------------------------------------- loop
    parameter real    VREF         = 0.5,        // differential reference, full scale
    parameter real    C_UNIT       = 249.6e-15,  // cap_cmim 12.9u x 12.9u at 1.5 fF/um2
    parameter real    CS1_UNITS    = 6.0,
    parameter real    CI1_UNITS    = 12.0,
    parameter real    CS2_UNITS    = 1.0,
    parameter real    CI2_UNITS    = 2.0,
    parameter real    CS1_WIRE     = 4.50e-15,   // extracted wiring beside Cs1, differential
    parameter real    CI1_WIRE     = 12.46e-15,  // extracted wiring beside Ci1, differential
    parameter real    CP1          = 201.6e-15,  // opamp1 input, extracted plate wiring, switches
    parameter real    CP2          = 175.2e-15,  // opamp2 input, switches, wire estimate
    parameter real    T_NONOVERLAP = 4e-9,       // estimate: p2 lost to the gap and delayed edges

    // ---------------------------------------------------------------- op-amp gain
    // Differential gain in dB against differential output, one "v dB" pair a
    // line, from the swing sweep of opamp1.sp and opamp2.sp. The bench writes
    // both tables at its corner, and there is no default.
    parameter         GAIN1_TABLE  = "",
    parameter         GAIN2_TABLE  = "",
    parameter real    CLIP1        = 1.1,        // estimate: int1 differential output limit
    parameter real    CLIP2        = 1.1,        // estimate: int2 differential output limit

    // ---------------------------------------------------------------- dynamics
    // crossover and margin of the p2 loop from int1_loop.sp and int2_loop.sp,
    // slew of the differential output from slew1.sp and slew2.sp
    parameter real    FC1          = 17.76e6,    // Hz
    parameter real    PM1          = 68.35,      // deg
    parameter real    SR1_RISE     = 12.39e6,    // V/s
    parameter real    SR1_FALL     = 12.39e6,
    parameter real    FC2          = 16.00e6,
    parameter real    PM2          = 83.75,
    parameter real    SR2_RISE     = 10.05e6,
    parameter real    SR2_FALL     = 10.05e6,

    // ---------------------------------------------------------------- offsets
    parameter real    VOS1         = 0.0,        // op-amp offsets (V), systematic part only,
    parameter real    VOS2         = 0.0,        // under 1 nV at typical
    parameter real    VOS_CMP      = 0.0,        // comparator.sp, under 0.1 uV
    parameter real    HYST_CMP     = 15e-6,      // comparator.sp, at the ramp's 20 uV resolution

    // ---------------------------------------------------------------- reference
    parameter real    R_REF        = 100.0,      // reference source resistance per side
    parameter real    R_REF_SW     = 400.0,      // estimate: reference switch on-resistance
    parameter real    C_BOTTOM     = 15e-15,     // wire estimate on each Cs1 bottom plate

    // ---------------------------------------------------------------- noise
    // input-referred differential op-amp noise from .noise in opamp1.sp and
    // opamp2.sp, white level and 1/f corner
    parameter real    TEMP_C       = 27.0,
    parameter real    SV1_WHITE    = 1.194e-15,  // V^2/Hz
    parameter real    F1_CORNER    = 76.6e3,     // Hz
    parameter real    SV2_WHITE    = 1.195e-15,
    parameter real    F2_CORNER    = 76.9e3,
    parameter integer NOISE_ON     = 1,
    parameter integer SEED         = 1
) (
    input  logic clk,      // the modulator clock CLK: p1 while high, p2 while low
    input  logic int_rst,  // high holds both integrators in reset (from dsm_ctrl)
    input  real  vin,      // differential input INP - INN in volts
    output logic bit_out   // comparator decision, 1 = INP side positive
);

    localparam real K_BOLTZMANN = 1.380649e-23;
    localparam real PI          = 3.14159265358979;
    localparam integer FLICKER_SECTIONS = 14;

    // ---------------------------------------------------------------- capacitors
    localparam real CS1 = CS1_UNITS * C_UNIT + CS1_WIRE;
    localparam real CI1 = CI1_UNITS * C_UNIT + CI1_WIRE;
    localparam real CS2 = CS2_UNITS * C_UNIT;
    localparam real CI2 = CI2_UNITS * C_UNIT;
    localparam real KT  = K_BOLTZMANN * (TEMP_C + 273.15);

    // ---------------------------------------------------------------- state
    real v1 = 0.0;          // int1 differential output
    real v2 = 0.0;          // int2 differential output
    real vin_sampled = 0.0; // Cs1 charge at the end of p1, as a voltage
    real v1_sampled = 0.0;  // Cs2 charge at the end of p1, as a voltage
    real vg1_old = VOS1;   // int1 virtual ground error at the last p2
    real vg2_old = VOS2;
    real t_fall = 0.0;
    real t_rise = 0.0;
    real tclk   = 0.0;
    logic d = 1'b0;
    integer seed_state = SEED;

    real flicker1 [0:FLICKER_SECTIONS-1];
    real flicker2 [0:FLICKER_SECTIONS-1];

    initial begin
        for (int k = 0; k < FLICKER_SECTIONS; k++) begin
            flicker1[k] = 0.0;
            flicker2[k] = 0.0;
        end
        bit_out = 1'b0;
    end

    // ---------------------------------------------------------------- random draws
    function automatic real uniform();
        reg [31:0] r;
        r = $random(seed_state);
        return (r + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // ---------------------------------------------------------------- op-amp gain
    // Linear in dB between the swept points and held at the end points.
    localparam integer GAIN_POINTS_MAX = 64;
    real    gain1_v  [0:GAIN_POINTS_MAX-1];
    real    gain1_db [0:GAIN_POINTS_MAX-1];
    real    gain2_v  [0:GAIN_POINTS_MAX-1];
    real    gain2_db [0:GAIN_POINTS_MAX-1];
    integer gain1_points = 0;
    integer gain2_points = 0;

    task automatic read_gain(input string path, input integer stage);
        integer handle, points;
        real v, db, v_last;
        points = 0;
        if (path == "") begin
            $display("error: no gain table for int%0d", stage);
            $finish(1);
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("error: cannot open %s", path);
            $finish(1);
        end
        while (points < GAIN_POINTS_MAX && $fscanf(handle, "%f %f\n", v, db) == 2) begin
            if (points > 0 && v <= v_last) begin
                $display("error: %s is not in rising order", path);
                $finish(1);
            end
            if (stage == 1) begin
                gain1_v[points] = v;  gain1_db[points] = db;
            end else begin
                gain2_v[points] = v;  gain2_db[points] = db;
            end
            v_last = v;
            points++;
        end
        $fclose(handle);
        if (points < 2) begin
            $display("error: %s holds %0d gain points", path, points);
            $finish(1);
        end
        if (stage == 1)
            gain1_points = points;
        else
            gain2_points = points;
    endtask

    initial begin
        read_gain(GAIN1_TABLE, 1);
        read_gain(GAIN2_TABLE, 2);
    end

    function automatic real table_db(input real v, input integer stage);
        integer last, k;
        real v0, v1, db0, db1;
        last = (stage == 1) ? gain1_points - 1 : gain2_points - 1;
        for (k = 0; k < last; k++) begin
            v0  = (stage == 1) ? gain1_v[k]      : gain2_v[k];
            v1  = (stage == 1) ? gain1_v[k + 1]  : gain2_v[k + 1];
            db0 = (stage == 1) ? gain1_db[k]     : gain2_db[k];
            db1 = (stage == 1) ? gain1_db[k + 1] : gain2_db[k + 1];
            if (k == 0 && v <= v0)
                return db0;
            if (v <= v1)
                return db0 + (db1 - db0) * (v - v0) / (v1 - v0);
        end
        return (stage == 1) ? gain1_db[last] : gain2_db[last];
    endfunction

    function automatic real gain(input real v, input integer stage);
        return 10.0 ** (table_db(v, stage) / 20.0);
    endfunction

    // ---------------------------------------------------------------- settling
    // Fraction of a linear step left after t, for a two-pole loop with
    // crossover fc and phase margin pm.
    // A margin of 89 degrees or more is taken as a one-pole loop.
    function automatic real residual(input real t, input real fc, input real pm);
        real wc, p2, k, wn, zeta, wd, s1, s2;
        wc   = 2.0 * PI * fc;
        if (t <= 0.0)
            return 1.0;
        if (pm >= 89.0)
            return $exp(-wc * t);
        p2   = wc * $tan(pm * PI / 180.0);
        k    = wc * $sqrt(1.0 + (wc / p2) ** 2);
        wn   = $sqrt(k * p2);
        zeta = p2 / (2.0 * wn);
        if (zeta < 0.999) begin
            wd = wn * $sqrt(1.0 - zeta * zeta);
            return $exp(-zeta * wn * t)
                   * ($cos(wd * t) + zeta / $sqrt(1.0 - zeta * zeta) * $sin(wd * t));
        end
        if (zeta < 1.001)
            return (1.0 + wn * t) * $exp(-wn * t);
        s1 = -wn * (zeta - $sqrt(zeta * zeta - 1.0));
        s2 = -wn * (zeta + $sqrt(zeta * zeta - 1.0));
        return (s2 * $exp(s1 * t) - s1 * $exp(s2 * t)) / (s2 - s1);
    endfunction

    // Output after one phase of length t: slew at the edge's rate until the
    // error is small enough for the linear loop, then settle.
    function automatic real settle(input real v_start, input real v_target, input real t,
                                   input real fc, input real pm,
                                   input real sr_rise, input real sr_fall);
        real step, sr, v_linear, t_slew, v_edge;
        step     = v_target - v_start;
        sr       = (step > 0.0) ? sr_rise : sr_fall;
        v_linear = sr / (2.0 * PI * fc);
        if ((step > 0.0 ? step : -step) <= v_linear)
            return v_target - step * residual(t, fc, pm);
        t_slew = ((step > 0.0 ? step : -step) - v_linear) / sr;
        if (t_slew >= t)
            return v_start + (step > 0.0 ? sr * t : -sr * t);
        v_edge = v_target - (step > 0.0 ? v_linear : -v_linear);
        return v_target - (v_target - v_edge) * residual(t - t_slew, fc, pm);
    endfunction

    // ---------------------------------------------------------------- integrator
    // Charge balance at the virtual ground with finite gain a and parasitic
    // cp, for the charge cs * v_in moved in p2.
    function automatic real integrate(input real v_old, input real v_in, input real cs,
                                      input real ci, input real cp, input real a);
        real held, total;
        held  = ci * (1.0 + 1.0 / a) + cp / a;
        total = held + cs / a;
        return (v_old * held + cs * v_in) / total;
    endfunction

    function automatic real clip(input real v, input real limit);
        return (v > limit) ? limit : ((v < -limit) ? -limit : v);
    endfunction

    // ---------------------------------------------------------------- noise sources
    // Flicker noise is a sum of one-pole sections, two per decade, whose
    // weights give Sv * fcorner / f between fs/2e6 and fs/2.
    function automatic real flicker_step(input integer stage, input real sv, input real fcorner,
                                         input real t_sample);
        real fk, a, sk, b, total;
        total = 0.0;
        for (int k = 0; k < FLICKER_SECTIONS; k++) begin
            fk = 0.5 / t_sample * (10.0 ** (-0.5 * k));
            a  = $exp(-2.0 * PI * fk * t_sample);
            sk = (2.0 * $ln(10.0 ** 0.5) / PI) * sv * fcorner / fk;
            b  = (1.0 - a) * $sqrt(sk / (2.0 * t_sample));
            if (stage == 1) begin
                flicker1[k] = a * flicker1[k] + b * gaussian();
                total       = total + flicker1[k];
            end else begin
                flicker2[k] = a * flicker2[k] + b * gaussian();
                total       = total + flicker2[k];
            end
        end
        return total;
    endfunction

    // op-amp noise on the virtual ground at the end of p2, white over the
    // closed-loop noise bandwidth
    function automatic real opamp_noise(input integer stage, input real t_sample);
        real sv, fcorner, fc;
        if (stage == 1) begin
            sv = SV1_WHITE; fcorner = F1_CORNER; fc = FC1;
        end else begin
            sv = SV2_WHITE; fcorner = F2_CORNER; fc = FC2;
        end
        return $sqrt(sv * PI / 2.0 * fc) * gaussian()
               + flicker_step(stage, sv, fcorner, t_sample);
    endfunction

    function automatic real ktc(input real cs);
        return $sqrt(2.0 * KT / cs) * gaussian();
    endfunction

    // ---------------------------------------------------------------- p1 ends
    // Cs1 takes the input and Cs2 takes the int1 output, each with its kT/C.
    // Both are taken as settled, and the kick that Cs2 gives int1 is left
    // out, so this sampling is ideal apart from its noise.
    always @(negedge clk) begin
        t_fall      = $realtime * 1e-9;
        vin_sampled = vin;
        v1_sampled  = v1;
        if (NOISE_ON != 0) begin
            vin_sampled = vin_sampled + ktc(CS1);
            v1_sampled  = v1_sampled + ktc(CS2);
        end
    end

    // ---------------------------------------------------------------- p2 ends
    // Both integrators move the charge of their Cs, then the comparator
    // decides on the new int2 output as CLK rises.
    always @(posedge clk) begin : p2_end
        real t_p2, dac, ref_error, in1, in2, vg1, vg2, target1, target2;
        real threshold;

        tclk   = ($realtime * 1e-9) - t_rise;
        t_rise = $realtime * 1e-9;
        t_p2   = t_rise - t_fall - T_NONOVERLAP;

        if (int_rst) begin
            v1 = 0.0;
            v2 = 0.0;
        end else if (t_fall > 0.0) begin
            dac = d ? VREF : -VREF;

            // reference drawn through its source by Cs1; the Cs2 share is
            // left out, so int2 sees an ideal reference
            ref_error = $exp(-t_p2 / ((R_REF + R_REF_SW) * (CS1 + C_BOTTOM)));

            // The virtual ground error at the end of p2 adds charge through
            // Ci, Cs and Cp, and the charge it left at the previous p2 comes
            // back out through Ci and Cp, so offset and slow noise reach the
            // input with unit gain.
            vg1 = VOS1;
            vg2 = VOS2;
            if (NOISE_ON != 0) begin
                vg1 = vg1 + opamp_noise(1, tclk);
                vg2 = vg2 + opamp_noise(2, tclk);
                vin_sampled = vin_sampled + ktc(CS1);
                v1_sampled  = v1_sampled + ktc(CS2);
            end
            in1 = vin_sampled - dac + ref_error * (dac - vin_sampled)
                  + (vg1 * (CI1 + CP1 + CS1) - vg1_old * (CI1 + CP1)) / CS1;
            in2 = v1_sampled - dac
                  + (vg2 * (CI2 + CP2 + CS2) - vg2_old * (CI2 + CP2)) / CS2;
            vg1_old = vg1;
            vg2_old = vg2;

            // gain taken at the output it will reach
            target1 = integrate(v1, in1, CS1, CI1, CP1, gain(v1, 1));
            target1 = integrate(v1, in1, CS1, CI1, CP1, gain(target1, 1));
            target2 = integrate(v2, in2, CS2, CI2, CP2, gain(v2, 2));
            target2 = integrate(v2, in2, CS2, CI2, CP2, gain(target2, 2));

            v1 = clip(settle(v1, target1, t_p2, FC1, PM1, SR1_RISE, SR1_FALL), CLIP1);
            v2 = clip(settle(v2, target2, t_p2, FC2, PM2, SR2_RISE, SR2_FALL), CLIP2);
        end

        // comparator with its offset and hysteresis
        threshold = VOS_CMP + (d ? -HYST_CMP / 2.0 : HYST_CMP / 2.0);
        d       = (v2 > threshold);
        bit_out <= (v2 > threshold);
    end

endmodule
