* ----------------------------------------------------------------------------
* vco_core_sizes_moved.sp    three core devices, two of them resized
* ----------------------------------------------------------------------------
.subckt vco_core outp outn xb1 xb2 yb2 b2 tail vss
XM1    outp  outn  tail  vss  sky130_fd_pr__nfet_01v8 w=72  l=0.15 nf=16
+ ad=10.44 as=11.745 pd=76.64 ps=86.22
XSb2   xb2   b2    yb2   vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8
XCb1p  outp  xb1   sky130_fd_pr__cap_mim_m3_1 w=5.4 l=10.8
.ends vco_core
