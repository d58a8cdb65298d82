* ----------------------------------------------------------------------------
* varactor_bias.sp    varactor tap ladder and filters
* ----------------------------------------------------------------------------
* The taps are fixed fractions of vdd and stay on in standby, because the
* filters take up to 250 us to settle within 3 mV after the supply comes up.

.subckt varactor_bias f1 f2 f3 t1 vdd vss

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
XRl1   vdd   t3    vss   sky130_fd_pr__res_high_po w=0.35 l=176  $ 2.5 uA, t3 at 0.756 of vdd
XRl2   t3    t2    vss   sky130_fd_pr__res_high_po w=0.35 l=112  $ t2 at 0.6 of vdd
XRl3   t2    t1    vss   sky130_fd_pr__res_high_po w=0.35 l=108
XRl4   t1    vss   vss   sky130_fd_pr__res_high_po w=0.35 l=324  $ t1 at 0.45 of vdd

* ----------------------------------------------------------------------------
* Tap filters
* ----------------------------------------------------------------------------
XRf3   t3    f3    vss   sky130_fd_pr__res_high_po w=0.35 l=1500 $ 1.5 MOhm and 16 pF, 6.6 kHz
XCf3   f3    vss   sky130_fd_pr__cap_mim_m3_1 w=89 l=89
XRf2   t2    f2    vss   sky130_fd_pr__res_high_po w=0.35 l=1500
XCf2   f2    vss   sky130_fd_pr__cap_mim_m3_1 w=89 l=89
XRf1   t1    f1    vss   sky130_fd_pr__res_high_po w=0.35 l=1500
XCf1   f1    vss   sky130_fd_pr__cap_mim_m3_1 w=89 l=89

.ends varactor_bias
