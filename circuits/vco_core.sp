* ----------------------------------------------------------------------------
* vco_core.sp    NMOS cross-coupled LC oscillator core
* ----------------------------------------------------------------------------

.subckt vco_core outp outn vtune f1 f2 f3 t1 b0 b1 b2 b3 iref en vdd vss

* ----------------------------------------------------------------------------
* Tail mirror and enable
* ----------------------------------------------------------------------------
XMref  iref  iref  vss   vss  sky130_fd_pr__nfet_01v8 w=5   l=0.3  nf=1
+ ad=1.45  as=1.45  pd=10.58  ps=10.58                  $ 100 uA diode, 2x Lmin for flicker
XMpass iref  en    gtail vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58                   $ carries no current, minimum size
XMoff  gtail enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58                   $ parks the tail gate at vss
XMenp  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
XMenn  enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58
XMtail tail  gtail vss   vss  sky130_fd_pr__nfet_01v8 w=200 l=0.3  nf=40
+ ad=29    as=30.45 pd=211.6  ps=222.18                 $ 40x the diode for 4 mA, same L

* ----------------------------------------------------------------------------
* Cross-coupled pair
* ----------------------------------------------------------------------------
XM1    outp  outn  tail  vss  sky130_fd_pr__nfet_01v8 w=72  l=0.15 nf=16
+ ad=10.44 as=11.745 pd=76.64 ps=86.22                  $ 20 mS at 2 mA, wide for gm/Id at start-up
XM2    outn  outp  tail  vss  sky130_fd_pr__nfet_01v8 w=72  l=0.15 nf=16
+ ad=10.44 as=11.745 pd=76.64 ps=86.22                  $ 20 mS at 2 mA, wide for gm/Id at start-up

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* Two antiparallel halves, top plate first, so that each output carries one
* bottom-plate parasitic. The size leaves room for the drawn core's wiring,
* which takes about 170 MHz off the high end at ss_hot.
XCfixp outp  outn  sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3  $ 0.71 pF across in all
XCfixn outn  outp  sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3  $ 1.42 pF a side

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------
* An off switch has its plates held at the t1 tap (0.81 V at tt), not vdd.
* Each plate swings by the full tank amplitude, so this keeps its gate oxide
* under 1.8 V at the peaks and its junctions still reverse biased.

XMb0p  bb0   b0    t1    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
XMb0n  bb0   b0    vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58
XCb0p  outp  xb0   sky130_fd_pr__cap_mim_m3_1 w=5.4  l=6.0      $ 65 fF a side, one band step
XCb0n  outn  yb0   sky130_fd_pr__cap_mim_m3_1 w=5.4  l=6.0
XSb0   xb0   b0    yb0   vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
+ ad=1.74  as=3.48  pd=12.58  ps=25.16                  $ 62 ohm, switch Q near 25 in series with the bit
XRb0p  xb0   bb0   vss   sky130_fd_pr__res_high_po w=0.35 l=40   $ 40 kOhm, far above the tank
XRb0n  yb0   bb0   vss   sky130_fd_pr__res_high_po w=0.35 l=40

XMb1p  bb1   b1    t1    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
XMb1n  bb1   b1    vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58
XCb1p  outp  xb1   sky130_fd_pr__cap_mim_m3_1 w=10.8 l=6.0
XCb1n  outn  yb1   sky130_fd_pr__cap_mim_m3_1 w=10.8 l=6.0
XSb1   xb1   b1    yb1   vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4
+ ad=3.48  as=5.22  pd=25.16  ps=37.74
XRb1p  xb1   bb1   vss   sky130_fd_pr__res_high_po w=0.35 l=40
XRb1n  yb1   bb1   vss   sky130_fd_pr__res_high_po w=0.35 l=40

XMb2p  bb2   b2    t1    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
XMb2n  bb2   b2    vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58
XCb2p  outp  xb2   sky130_fd_pr__cap_mim_m3_1 w=21.6 l=6.0
XCb2n  outn  yb2   sky130_fd_pr__cap_mim_m3_1 w=21.6 l=6.0
XSb2   xb2   b2    yb2   vss  sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8
+ ad=6.96  as=8.7   pd=50.32  ps=62.9
XRb2p  xb2   bb2   vss   sky130_fd_pr__res_high_po w=0.35 l=40
XRb2n  yb2   bb2   vss   sky130_fd_pr__res_high_po w=0.35 l=40

XMb3p  bb3   b3    t1    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
XMb3n  bb3   b3    vss   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1
+ ad=0.29  as=0.29  pd=2.58   ps=2.58
XCb3p  outp  xb3   sky130_fd_pr__cap_mim_m3_1 w=43.2 l=6.0
XCb3n  outn  yb3   sky130_fd_pr__cap_mim_m3_1 w=43.2 l=6.0
XSb3   xb3   b3    yb3   vss  sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16
+ ad=13.92 as=15.66 pd=100.64 ps=113.22
XRb3p  xb3   bb3   vss   sky130_fd_pr__res_high_po w=0.35 l=40
XRb3n  yb3   bb3   vss   sky130_fd_pr__res_high_po w=0.35 l=40

* ----------------------------------------------------------------------------
* Varactor slices
* ----------------------------------------------------------------------------
* The kit's cap_var_lvt carries about 1 fF in ngspice transients where its AC
* model gives 21 fF, so the slices are nfet_01v8_lvt inversion-mode varactors.
* Source and drain go to vtune, so a higher vtune lowers the capacitance and
* raises the frequency.

XCc1p  outp  g1p   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3   $ 600 fF, 4.5x the varactor
XCc1n  outn  g1n   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XV1p   vtune g1p   vtune vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64  as=5.8   pd=34.32  ps=42.9   $ inversion-mode varactor, 133 fF on, 33 fF off
XV1n   vtune g1n   vtune vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64  as=5.8   pd=34.32  ps=42.9
XRg1p  g1p   f1    vss   sky130_fd_pr__res_high_po w=0.35 l=50   $ 50 kOhm, far above the tank
XRg1n  g1n   f1    vss   sky130_fd_pr__res_high_po w=0.35 l=50

XCc2p  outp  g2p   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCc2n  outn  g2n   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XV2p   vtune g2p   vtune vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64  as=5.8   pd=34.32  ps=42.9
XV2n   vtune g2n   vtune vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64  as=5.8   pd=34.32  ps=42.9
XRg2p  g2p   f2    vss   sky130_fd_pr__res_high_po w=0.35 l=50
XRg2n  g2n   f2    vss   sky130_fd_pr__res_high_po w=0.35 l=50

XCc3p  outp  g3p   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCc3n  outn  g3n   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XV3p   vtune g3p   vtune vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64  as=5.8   pd=34.32  ps=42.9
XV3n   vtune g3n   vtune vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8
+ ad=4.64  as=5.8   pd=34.32  ps=42.9
XRg3p  g3p   f3    vss   sky130_fd_pr__res_high_po w=0.35 l=50
XRg3n  g3n   f3    vss   sky130_fd_pr__res_high_po w=0.35 l=50

.ends vco_core
