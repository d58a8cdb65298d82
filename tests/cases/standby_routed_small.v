// ----------------------------------------------------------------------------
// standby_routed_small.v    small routed netlist case for the readers
// ----------------------------------------------------------------------------
module wrap_ctrl (clk_in, q, bits);
  input clk_in;
  output q;
  output [1:0] bits;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(\gate.on ), .GCLK(gclk), .CLK(clk_in));
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_ (.D(bits[1]), .Q(\state[0] ), .RESET_B(rstn), .CLK(gclk));
  sky130_fd_sc_hd__dfstp_1 \state[1]$_DFF_PN1_ (.D(\state[0] ), .Q(bits[1]), .SET_B(rstn), .CLK(gclk));
  sky130_fd_sc_hd__ha_1 _12_ (.A(\state[0] ), .B(bits[1]), .SUM(q));
  sky130_fd_sc_hd__inv_1 _13_ (.A(q), .Y(bits[0]));
endmodule
