// ============================================================================
// ctrl_tb.sv  self-checking testbench of dsm_ctrl around the model
// ============================================================================

`timescale 1ns / 1ps

module ctrl_tb #(
    parameter GAIN_TABLE = "build/ctrl_tb/gain.txt"
);

    // ------------------------------------------------------------ settings
    localparam int unsigned HOLD_CYCLES = 5;
    localparam real FAST_PERIOD   = 488.28125;
    localparam real SLOW_PERIOD   = 3906.25;
    localparam real FULL_SCALE    = 0.5;
    localparam real DC_FS         = 0.25;
    localparam int  SKIP_CYCLES   = 8;
    localparam int  COUNT_CYCLES  = 200;
    localparam real DENSITY_ERROR = 0.02;
    localparam int  RELEASES      = 6;

    // ------------------------------------------------------------ device and model
    logic clk = 1'b0;
    logic rst_n;
    logic speed;
    logic bit_out;
    logic int_rst;
    logic store_rst;
    logic speed_sync;
    logic dout;
    real  vin = DC_FS * FULL_SCALE;

    dsm_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .speed      (speed),
        .bit_in     (bit_out),
        .int_rst    (int_rst),
        .store_rst  (store_rst),
        .speed_sync (speed_sync),
        .dout       (dout)
    );

    // The checks need a stable loop, not a corner's gain, so both op-amps
    // take the flat gain table that ctrl_tb.sh writes.
    dsm_model #(
        .GAIN1_TABLE (GAIN_TABLE),
        .GAIN2_TABLE (GAIN_TABLE)
    ) model (
        .clk     (clk),
        .int_rst (int_rst),
        .vin     (vin),
        .bit_out (bit_out)
    );

    // ------------------------------------------------------------ clock
    // The period follows the SPEED pin from the next cycle on, as the clock
    // source of the system would.
    real period = FAST_PERIOD;

    always begin
        period = (speed === 1'b0) ? SLOW_PERIOD : FAST_PERIOD;
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
    end

    // ------------------------------------------------------------ bookkeeping
    int      failures        = 0;
    int      unknown_outputs = 0;
    bit      watching        = 1'b0;
    realtime last_rise       = -1.0;
    realtime last_fall       = -1.0;
    int      rises           = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    always @(posedge clk) begin
        last_rise = $realtime;
        rises++;
    end

    always @(negedge clk) last_fall = $realtime;

    // ------------------------------------------------------------ unknown outputs
    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic check_known(input string where);
        if (!known(int_rst) || !known(store_rst) || !known(speed_sync) || !known(dout)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f ns (%s): int_rst=%b store_rst=%b speed_sync=%b dout=%b",
                     $realtime, where, int_rst, store_rst, speed_sync, dout);
        end
    endtask

    always @(clk) if (watching) #1 check_known("clock edge");

    // ------------------------------------------------------------ edge monitors
    // int_rst and store_rst may rise at once when RST_N falls, and otherwise
    // change only on a rising edge. speed_sync changes only on a rising edge,
    // DOUT only on a falling edge or when RST_N falls.
    always @(int_rst) if (watching && rst_n === 1'b1 && $realtime != last_rise)
        fail($sformatf("int_rst moved to %b off a rising CLK edge", int_rst));

    always @(store_rst) if (watching && rst_n === 1'b1 && $realtime != last_rise)
        fail($sformatf("store_rst moved to %b off a rising CLK edge", store_rst));

    always @(speed_sync) if (watching && $realtime != last_rise)
        fail($sformatf("speed_sync moved to %b off a rising CLK edge", speed_sync));

    always @(dout) if (watching && rst_n === 1'b1 && $realtime != last_fall)
        fail($sformatf("dout moved to %b off a falling CLK edge", dout));

    // ------------------------------------------------------------ store restore against int_rst
    // store_rst rises with int_rst and falls exactly one rising edge after
    // it, so after every edge it equals int_rst of this edge or of the one
    // before. RST_N low sets both at once.
    logic previous_int_rst   = 1'b1;
    logic previous_store_rst = 1'b1;
    int   int_releases       = 0;
    int   store_releases     = 0;

    always @(posedge clk) begin
        #1;
        if (watching && rst_n === 1'b1) begin
            if (store_rst !== (int_rst | previous_int_rst))
                fail($sformatf("store_rst=%b with int_rst=%b at this edge and %b at the one before",
                               store_rst, int_rst, previous_int_rst));
            int_releases   += (previous_int_rst === 1'b1 && int_rst === 1'b0);
            store_releases += (previous_store_rst === 1'b1 && store_rst === 1'b0);
        end
        previous_int_rst   = int_rst;
        previous_store_rst = store_rst;
    end

    always @(negedge rst_n) begin
        #0.01;
        if (watching && (int_rst !== 1'b1 || store_rst !== 1'b1))
            fail($sformatf("int_rst=%b store_rst=%b right after RST_N fell", int_rst, store_rst));
    end

    // ------------------------------------------------------------ DOUT against the decision
    logic decision;

    always @(negedge clk) begin
        decision = bit_out;
        #1;
        if (watching && rst_n === 1'b1 && dout !== decision)
            fail($sformatf("dout is %b after the falling edge, the decision was %b",
                           dout, decision));
    end

    // ------------------------------------------------------------ sequences
    task automatic wait_rises(input int count);
        repeat (count) @(posedge clk);
    endtask

    // hold of exactly HOLD_CYCLES rising edges
    task automatic expect_hold(input string cause);
        for (int edge_index = 1; edge_index <= HOLD_CYCLES; edge_index++) begin
            @(posedge clk);
            #1;
            if (edge_index < HOLD_CYCLES && int_rst !== 1'b1)
                fail($sformatf("%s: int_rst released after %0d rising edges, %0d expected",
                               cause, edge_index, HOLD_CYCLES));
            if (edge_index == HOLD_CYCLES && int_rst !== 1'b0)
                fail($sformatf("%s: int_rst still %b after %0d rising edges",
                               cause, int_rst, HOLD_CYCLES));
        end
    endtask

    // release away from both edges
    task automatic release_reset(input string cause);
        @(negedge clk);
        #(period / 4) rst_n = 1'b1;
        #1;
        if (int_rst !== 1'b1)
            fail($sformatf("%s: int_rst fell with RST_N, before any clock edge", cause));
        expect_hold(cause);
    endtask

    // ones-density of the counted window
    task automatic check_density(input string cause);
        int ones = 0;
        real density;
        wait_rises(SKIP_CYCLES);
        for (int cycle = 0; cycle < COUNT_CYCLES; cycle++) begin
            @(negedge clk);
            #2;
            ones += (dout === 1'b1);
        end
        density = real'(ones) / COUNT_CYCLES;
        if (density < (1.0 + DC_FS) / 2 - DENSITY_ERROR || density > (1.0 + DC_FS) / 2 + DENSITY_ERROR)
            fail($sformatf("%s: ones-density %0.4f, expected %0.4f", cause, density,
                           (1.0 + DC_FS) / 2));
        else
            $display("%s: ones-density %0.4f over %0d cycles", cause, density, COUNT_CYCLES);
    endtask

    // SPEED change in mid-cycle
    task automatic toggle_speed(input string cause);
        logic target;
        @(posedge clk);
        #(0.61 * period);
        target = ~speed;
        speed  = target;
        for (int edge_index = 1; edge_index <= 2; edge_index++) begin
            @(posedge clk);
            #1;
            if (edge_index == 1 && (speed_sync !== ~target || int_rst !== 1'b0))
                fail($sformatf("%s: speed_sync=%b int_rst=%b one edge after the pin moved",
                               cause, speed_sync, int_rst));
            if (edge_index == 2 && (speed_sync !== target || int_rst !== 1'b1))
                fail($sformatf("%s: speed_sync=%b int_rst=%b two edges after the pin moved",
                               cause, speed_sync, int_rst));
        end

        for (int edge_index = 1; edge_index <= HOLD_CYCLES; edge_index++) begin
            @(posedge clk);
            #1;
            if (edge_index < HOLD_CYCLES && int_rst !== 1'b1)
                fail($sformatf("%s: int_rst released %0d rising edges after the change",
                               cause, edge_index));
            if (edge_index == HOLD_CYCLES && int_rst !== 1'b0)
                fail($sformatf("%s: int_rst still %b %0d rising edges after the change",
                               cause, int_rst, HOLD_CYCLES));
        end
    endtask

    // ------------------------------------------------------------ test sequence
    initial begin
        // power-up, RST_N low with the clock running
        rst_n = 1'b0;
        speed = 1'b1;
        #0.1;
        if (int_rst !== 1'b1 || dout !== 1'b0)
            fail($sformatf("power-up: int_rst=%b dout=%b while RST_N is low", int_rst, dout));
        wait_rises(2);
        #1;
        watching = 1'b1;
        check_known("power-up reset");
        if (speed_sync !== 1'b1)
            fail($sformatf("power-up: speed_sync=%b after two edges in reset", speed_sync));
        wait_rises(2);
        release_reset("power-up release");
        check_density("after power-up");

        // reset in mid-run, asserted in the high half of a cycle
        @(posedge clk);
        #(0.37 * period) rst_n = 1'b0;
        #0.01;
        if (int_rst !== 1'b1 || dout !== 1'b0)
            fail($sformatf("mid-run reset: int_rst=%b dout=%b right after RST_N fell",
                           int_rst, dout));
        wait_rises(3);
        release_reset("mid-run release");
        check_density("after mid-run reset");

        // SPEED to 256 kS/s and back, each in mid-run
        toggle_speed("SPEED to 0");
        check_density("at 256 kS/s");
        toggle_speed("SPEED to 1");
        check_density("back at 2.048 MS/s");

        // SPEED moved back while a hold runs restarts the hold
        @(posedge clk);
        #(0.61 * period) speed = 1'b0;
        wait_rises(4);
        #(0.3 * period) speed = 1'b1;
        wait_rises(1);
        #1;
        if (int_rst !== 1'b1 || speed_sync !== 1'b0)
            fail($sformatf("hold restart: int_rst=%b speed_sync=%b before the second change",
                           int_rst, speed_sync));
        @(posedge clk);
        #1;
        if (int_rst !== 1'b1 || speed_sync !== 1'b1)
            fail($sformatf("hold restart: int_rst=%b speed_sync=%b at the second change",
                           int_rst, speed_sync));
        expect_hold("hold restart");
        wait_rises(8);

        // a reset pulse shorter than a cycle is still caught
        @(negedge clk);
        #(0.1 * period) rst_n = 1'b0;
        #(0.2 * period) rst_n = 1'b1;
        #1;
        if (int_rst !== 1'b1)
            fail("short reset: int_rst not held after RST_N returned high");
        expect_hold("short reset release");
        wait_rises(4);
        check_known("end of run");

        // every release, each store restore ending one edge after it
        if (int_releases != RELEASES || store_releases != RELEASES)
            fail($sformatf("%0d integrator releases and %0d store releases seen, %0d expected",
                           int_releases, store_releases, RELEASES));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // ------------------------------------------------------------ run limit
    initial begin
        #20ms;
        fail("run limit reached before the sequence ended");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
