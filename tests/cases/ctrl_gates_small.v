// ============================================================================
// ctrl_gates_small.v  a gate netlist of dsm_ctrl's ports for the image test
// ============================================================================

module dsm_ctrl(clk, rst_n, speed, bit_in, int_rst, store_rst, speed_sync, dout);
  input clk;
  input rst_n;
  input speed;
  input bit_in;
  output int_rst;
  output store_rst;
  output speed_sync;
  output dout;
  test_inv_1 _0_ (.A(rst_n), .Y(int_rst));
  test_inv_1 _3_ (.A(int_rst), .Y(store_rst));
  test_dff_1 _1_ (.CLK(clk), .D(speed), .Q(speed_sync));
  test_dff_1 _2_ (.CLK(clk), .D(bit_in), .Q(dout));
endmodule
