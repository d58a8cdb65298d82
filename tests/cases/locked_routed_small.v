// ----------------------------------------------------------------------------
// locked_routed_small.v    small routed netlist case for the locked deck
// ----------------------------------------------------------------------------
module wrap_ctrl (ref_clk, fb, rst_n, ref_pfd, q, c);
  input ref_clk;
  input fb;
  input rst_n;
  output ref_pfd;
  output q;
  output c;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(rst_n), .GCLK(gclk), .CLK(ref_clk));
  sky130_fd_sc_hd__buf_2 output44 (.A(gclk), .X(ref_pfd));
  sky130_fd_sc_hd__dfrtp_1 \toggle$_DFF_PN0_ (.D(qn), .Q(q), .RESET_B(rst_n), .CLK(gclk));
  sky130_fd_sc_hd__inv_1 _1_ (.A(q), .Y(qn));
  sky130_fd_sc_hd__dfrtp_1 \held$_DFF_PN0_ (.D(low), .Q(held_q), .RESET_B(rst_n), .CLK(gclk));
  sky130_fd_sc_hd__dfrtp_1 \count$_DFF_PN0_ (.D(cn), .Q(c), .RESET_B(rst_n), .CLK(fb));
  sky130_fd_sc_hd__inv_1 _2_ (.A(c), .Y(cn));
  sky130_fd_sc_hd__nand2_1 _3_ (.A(low), .B(rst_n), .Y(idle));
  sky130_fd_sc_hd__nand2_1 _4_ (.A(held_q), .B(q), .Y(mixed));
endmodule
