* ----------------------------------------------------------------------------
* cml2cmos.sp    oscillator swing to full-swing CMOS clock
* ----------------------------------------------------------------------------
.subckt cml2cmos inp inn ck ckb iref en vdd vss

* ----------------------------------------------------------------------------
* Bias load
* ----------------------------------------------------------------------------
* The inverters run rail to rail with no tail, because a tail would cost
* swing at 1.71 V. ibuf ends in this diode, which holds the bias output in
* saturation at about 0.95 V.
XMiref iref iref vss  vss  sky130_fd_pr__nfet_01v8      w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMpen  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMnen  enb  en   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* AC coupling
* ----------------------------------------------------------------------------
* 128 fF, ten times the input gate, so the swing loses under 10 percent
XCcp   inp  xp   sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCcn   inn  xn   sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ----------------------------------------------------------------------------
* Gain chain
* ----------------------------------------------------------------------------
* First stage, lvt n for gain at ss -40 C
XMp1p  yp   xp   vdd  vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMn1p  yp   xp   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMp1n  yn   xn   vdd  vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMn1n  yn   xn   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* Second stage, fanout about 1 for gain
XMp2p  zp   yp   vdd  vdd  sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMn2p  zp   yp   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMp2n  zn   yn   vdd  vdd  sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMn2n  zn   yn   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* Third stage, taper of 2 toward the driver
XMp3p  wp   zp   vdd  vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMn3p  wp   zp   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMp3n  wn   zn   vdd  vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMn3n  wn   zn   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* Drivers sized for 60 fF on ck, copied on ckb to keep the pair symmetric
XMp4p  ck   wp   vdd  vdd  sky130_fd_pr__pfet_01v8      w=16   l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMn4p  ck   wp   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XMp4n  ckb  wn   vdd  vdd  sky130_fd_pr__pfet_01v8      w=16   l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMn4n  ckb  wn   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

* ----------------------------------------------------------------------------
* Cross-coupled latch
* ----------------------------------------------------------------------------
* Kept at a tenth of the first stage with long channels. A stronger latch
* held its state against a 0.2 V input and divided the clock.
XMlpp  yp   yn   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMlnp  yp   yn   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMlpn  yn   yp   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMlnn  yn   yp   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Self-bias loops
* ----------------------------------------------------------------------------
* About 19 kOhm each, which puts the input high-pass corner near 0.4 GHz
XRfp   yp   fp   vss  sky130_fd_pr__res_high_po     w=0.35 l=20
XRfn   yn   fn   vss  sky130_fd_pr__res_high_po     w=0.35 l=20
XMtnp  fp   en   xp   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMtpp  fp   enb  xp   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMtnn  fn   en   xn   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMtpn  fn   enb  xn   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* The second and third stages get their own feedback. Without it the
* rectified swing moved their mean off the trip point and ck stopped at
* ss, -40 C. These nodes sit below 1 V, so an n switch is enough.
XRgp   zp   gp   vss  sky130_fd_pr__res_high_po     w=0.35 l=20
XRgn   zn   gn   vss  sky130_fd_pr__res_high_po     w=0.35 l=20
XRhp   wp   hp   vss  sky130_fd_pr__res_high_po     w=0.35 l=20
XRhn   wn   hn   vss  sky130_fd_pr__res_high_po     w=0.35 l=20
XMtgp  gp   en   yp   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMtgn  gn   en   yn   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMthp  hp   en   zp   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMthn  hn   en   zn   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Standby clamps
* ----------------------------------------------------------------------------
* xp low and xn high leave ck low and ckb high with every stage at a rail
XMcp   xp   enb  vss  vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMcn   xn   en   vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
.ends cml2cmos
