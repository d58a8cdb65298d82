* ----------------------------------------------------------------------------
* tspc_div2.sp    TSPC divide-by-2 with reset
* ----------------------------------------------------------------------------
.subckt tspc_div2 ck q rst vdd vss

* ----------------------------------------------------------------------------
* Input latch
* ----------------------------------------------------------------------------
* x follows not d while ck is low. The stacked pull-up is the slow path at
* ss_hot, so both devices are wide.
XMp1   p1   d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
XMp2   x    ck   p1   vdd  sky130_fd_pr__pfet_01v8      w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
XMn1   x    d    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Precharge stage
* ----------------------------------------------------------------------------
* y is precharged while ck is low and evaluates not x while ck is high
XMp3   y    ck   vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMn2   y    x    n2   vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMn3   n2   ck   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* d takes not y while ck is high and is fed back to the input latch
XMp4r  p4   rst  vdd  vdd  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XMp4   d    y    p4   vdd  sky130_fd_pr__pfet_01v8      w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
XMn4   d    y    n4   vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMn5   n4   ck   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* Sized for the next stage's four clock gates and 5 fF of wire
XMpq   q    d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMnq   q    d    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* rst high holds d low (q high), y high and x low. The d pull-up is cut by
* the series device XMp4r rather than overpowered, so a stage whose ck is
* high draws no current in reset. That series device is static and wide.
* Stage 1 fights XMn1r only while its own ck is low and running.
XMpr   rstb rst  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnr   rstb rst  vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1r  x    rst  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3r  y    rstb vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn4r  d    rst  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tspc_div2
