* ----------------------------------------------------------------------------
* loop_filter.sp    third-order passive loop filter
* ----------------------------------------------------------------------------

.subckt loop_filter in out vss

* ----------------------------------------------------------------------------
* Zero branch, R1 = 2.7 kohm and C1 = 160 pF
* ----------------------------------------------------------------------------
* Same res_high_po sheet as the pump's R_rep replica (w=1 l=7.14) at nearly
* the same squares (7.7 against 7.1). Both read 2.70 kohm at tt and follow
* sheet and temperature together, but R1 is twice as wide, so width error
* and head resistance do not track exactly.
XR1     in    zero  vss  sky130_fd_pr__res_high_po  w=2  l=15.37
* C1 as eight 20 pF plates of 99.85 um square, an array unit for layout
XC1a    zero  vss        sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XC1b    zero  vss        sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XC1c    zero  vss        sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XC1d    zero  vss        sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XC1e    zero  vss        sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XC1f    zero  vss        sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XC1g    zero  vss        sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XC1h    zero  vss        sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* ----------------------------------------------------------------------------
* Ripple capacitor, C2 = 5.7 pF
* ----------------------------------------------------------------------------
* one 53.24 um square plate
XC2     in    vss        sky130_fd_pr__cap_mim_m3_1 w=53.24 l=53.24

* ----------------------------------------------------------------------------
* Third pole, R3 = 1.3 kohm and C3
* ----------------------------------------------------------------------------
* 2 um like R1, so that both carry the same share of head resistance
XR3     in    out   vss  sky130_fd_pr__res_high_po  w=2  l=6.76
* 1.40 pF, because the oscillator's tuning input is taken as 0.3 pF of the 1.7 pF
XC3     out   vss        sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31

.ends loop_filter
