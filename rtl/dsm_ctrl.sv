// ============================================================================
// dsm_ctrl.sv  SPEED synchroniser, reset sequencer and DOUT register
// ============================================================================

module dsm_ctrl #(
    parameter int unsigned HOLD_CYCLES = 5
) (
    input  logic clk,
    input  logic rst_n,
    input  logic speed,
    input  logic bit_in,
    output logic int_rst,
    output logic store_rst,
    output logic speed_sync,
    output logic dout
);

    // ------------------------------------------------------------ SPEED synchroniser
    // Both stages run without a reset, so that the bias already follows the
    // SPEED pin while RST_N is low. The clock must run for two cycles during
    // the reset to define them.
    logic speed_meta;
    logic speed_change;

    always_ff @(posedge clk) begin
        speed_meta <= speed;
        speed_sync <= speed_meta;
    end

    assign speed_change = speed_meta ^ speed_sync;

    // ------------------------------------------------------------ hold chain
    // A one walks through the chain after RST_N rises, and int_rst falls when
    // it reaches stage HOLD_CYCLES. The first two stages also synchronise the
    // release. A SPEED change clears the chain on the edge at which
    // speed_sync moves. int_rst comes straight from a flip-flop, so it never
    // glitches into a release.
    //
    // The extra last stage holds store_rst, the restore of the op-amps'
    // class-AB stores, for one more cycle. It ends only after the first
    // integration has settled, so the stores keep the Y that the closed loop
    // sets and not the one left by the reset's open loop.
    logic [HOLD_CYCLES:0] hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            hold <= '0;
        else if (speed_change)
            hold <= '0;
        else
            hold <= {hold[HOLD_CYCLES-1:0], 1'b1};
    end

    assign int_rst   = ~hold[HOLD_CYCLES-1];
    assign store_rst = ~hold[HOLD_CYCLES];

    // ------------------------------------------------------------ DOUT register
    // The comparator's SR latch changes just after CLK rises, so d is taken
    // at the falling edge, half a cycle from either change.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= 1'b0;
        else
            dout <= bit_in;
    end

endmodule
