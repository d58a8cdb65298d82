* loop filter whose R1 is not the high-resistance poly
.subckt loop_filter in out vss
XR1     in    zero  vss  sky130_fd_pr__res_xhigh_po  w=2  l=15.37
.ends loop_filter
