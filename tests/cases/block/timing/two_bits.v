// Bits 0 and 4 of block/nimble_bus.v under the same names. Bits 1 to 3
// pass straight from d to q, since an undriven output would be an
// unconstrained endpoint and fail the run.
module nimble_bus (clk_tx, clk_rx, rst_n_tx, rst_n_rx, d, q);
  input clk_tx;
  input clk_rx;
  input rst_n_tx;
  input rst_n_rx;
  input [4:0] d;
  output [4:0] q;

  wire [4:0] tx;
  wire [4:0] bus;
  wire [0:0] rx;

  assign q[3:1] = d[3:1];

  sg13g2_dfrbp_1 launch_0 (.CLK(clk_tx), .D(d[0]), .RESET_B(rst_n_tx), .Q(tx[0]), .Q_N());
  sg13g2_dfrbp_1 launch_4 (.CLK(clk_tx), .D(d[4]), .RESET_B(rst_n_tx), .Q(tx[4]), .Q_N());

  lsdrv_ssd_2 drv_0 (.A(tx[0]), .Y(bus[0]));
  lsdrv_lv_2 drv_4 (.A(tx[4]), .Y(bus[4]));

  lsrx_slc_1 rcv_0 (.A(bus[0]), .X(rx[0]));
  lsrx_pdiff_1 rcv_4 (.CLK(clk_rx), .D(bus[4]), .Q(q[4]));

  sg13g2_dfrbp_1 capture_0 (.CLK(clk_rx), .D(rx[0]), .RESET_B(rst_n_rx), .Q(q[0]), .Q_N());
endmodule
