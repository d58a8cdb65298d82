* ----------------------------------------------------------------------------
* fb_buf.sp    fb driver from the divider to the detector
* ----------------------------------------------------------------------------
.subckt fb_buf in out vdd vss

* The last divider stage's 1.5/0.75 um output gave fb a 210 ps edge into the
* wire, and the detector's input buffers turn a difference of edge between
* ref and fb into phase. This pair gives fb a 47 ps edge (20 to 80 %) at
* tt, near ref's 23 ps from the logic's clkbuf_16.
XPa     mid   in    vdd   vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
XNa     mid   in    vss   vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
* 6/3 um for the 20 fF wire to the detector and its 5/2 um input stage
XPb     out   mid   vdd   vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58
XNb     out   mid   vss   vss  sky130_fd_pr__nfet_01v8  w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58
.ends fb_buf
