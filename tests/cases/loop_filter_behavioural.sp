* loop filter with its C1 branch as a behavioural current, for the deck scan
.subckt loop_filter in out vss
Bc1     in    vss   i = 160p * ddt(v(in, vss))
XC2     in    vss        sky130_fd_pr__cap_mim_m3_1 w=53.24 l=53.24
XR3     in    out   vss  sky130_fd_pr__res_high_po  w=2  l=6.76
.ends loop_filter
