// ============================================================================
// model_tb.sv  sine or DC drive of the modulator model
// ============================================================================
// Plusargs: +tclk_ns=  +mode=sine|dc  +amplitude= or +dc= (V, differential)
// +tone_bin= and +tone_cycles= (tone frequency in cycles)  +cycles=
// +reset_cycles=  +out=FILE
// +states=FILE with +v1_start= +v2_start= +d_start= starts the loop from
// these states at the end of the reset and writes v1, v2 and the bit of
// every later cycle.

`timescale 1ns / 1ps

module model_tb;

    real    tclk_ns      = 488.28125;
    real    amplitude    = 0.25;
    real    dc_level     = 0.0;
    integer tone_bin     = 53;
    integer tone_cycles  = 65536;
    integer cycles       = 65536;
    integer reset_cycles = 16;
    integer sine_mode    = 1;
    string  mode         = "sine";
    string  out_file     = "bits.txt";
    string  states_file  = "";
    real    v1_start     = 0.0;
    real    v2_start     = 0.0;
    integer d_start      = 0;
    integer states       = 0;

    localparam real PI = 3.14159265358979;

    logic clk     = 1'b0;
    logic int_rst = 1'b1;
    real  vin     = 0.0;
    logic bit_out;
    integer handle;
    integer cycle;

    dsm_model dut (
        .clk     (clk),
        .int_rst (int_rst),
        .vin     (vin),
        .bit_out (bit_out)
    );

    // ---------------------------------------------------------------- options
    initial begin
        void'($value$plusargs("tclk_ns=%f", tclk_ns));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", dc_level));
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("tone_cycles=%d", tone_cycles));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        void'($value$plusargs("out=%s", out_file));
        void'($value$plusargs("v1_start=%f", v1_start));
        void'($value$plusargs("v2_start=%f", v2_start));
        void'($value$plusargs("d_start=%d", d_start));
        if ($value$plusargs("mode=%s", mode)) begin
            if (mode == "dc")
                sine_mode = 0;
            else if (mode != "sine") begin
                $display("error: unknown mode %s", mode);
                $finish(1);
            end
        end
    end

    // ---------------------------------------------------------------- clock
    // p1 while CLK is high, p2 while it is low
    initial begin
        #(tclk_ns / 4.0);
        forever begin
            clk = 1'b1;
            #(tclk_ns / 2.0);
            clk = 1'b0;
            #(tclk_ns / 2.0);
        end
    end

    // ---------------------------------------------------------------- input
    // Set for the sample that p1 takes at the next falling edge. The tone
    // makes tone_bin periods in tone_cycles clock cycles.
    always @(posedge clk) begin
        if (sine_mode != 0)
            vin = amplitude * $sin(2.0 * PI * tone_bin / tone_cycles
                                   * ($realtime + tclk_ns / 2.0) / tclk_ns);
        else
            vin = dc_level;
    end

    // ---------------------------------------------------------------- run
    // The reset falls just after a rising edge. The decision at the next
    // rising edge is the first bit written.
    initial begin
        handle = $fopen(out_file, "w");
        if (handle == 0) begin
            $display("error: cannot open %s", out_file);
            $finish(1);
        end
        if ($value$plusargs("states=%s", states_file)) begin
            states = $fopen(states_file, "w");
            if (states == 0) begin
                $display("error: cannot open %s", states_file);
                $finish(1);
            end
        end
        repeat (reset_cycles) @(posedge clk);

        // start state: the integrators and the decision at this p2 end
        #1;
        if (states != 0) begin
            dut.v1      = v1_start;
            dut.v2      = v2_start;
            dut.d       = (d_start != 0);
            dut.bit_out = (d_start != 0);
        end
        int_rst = 1'b0;

        for (cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            @(negedge clk);
            $fdisplay(handle, "%0d", bit_out);
            if (states != 0)
                $fdisplay(states, "%.9e %.9e %0d", dut.v1, dut.v2, bit_out);
        end
        $fclose(handle);
        if (states != 0)
            $fclose(states);
        $display("v1_end = %f", dut.v1);
        $display("v2_end = %f", dut.v2);
        $finish(0);
    end

    // ---------------------------------------------------------------- states
    real v1_peak = 0.0;
    real v2_peak = 0.0;
    always @(negedge clk) begin
        if (!int_rst) begin
            if (dut.v1 > v1_peak || -dut.v1 > v1_peak)
                v1_peak = (dut.v1 > 0.0) ? dut.v1 : -dut.v1;
            if (dut.v2 > v2_peak || -dut.v2 > v2_peak)
                v2_peak = (dut.v2 > 0.0) ? dut.v2 : -dut.v2;
        end
    end

    final begin
        $display("v1_peak = %f", v1_peak);
        $display("v2_peak = %f", v2_peak);
    end

endmodule
