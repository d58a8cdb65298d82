* ----------------------------------------------------------------------------
* bias.sp    beta-multiplier bias with start-up
* ----------------------------------------------------------------------------

.subckt bias en ivco icp ibuf vvar vdd vss

* ----------------------------------------------------------------------------
* Beta-multiplier core, about 4 uA a branch
* ----------------------------------------------------------------------------
* 4 um length for flicker and a large Vgs for the start-up sense
XMN1       n1        n1        vss       vss  sky130_fd_pr__nfet_01v8  w=1     l=4    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
* 4x MN1 as four matched fingers
XMN2       p2        n1        degen     vss  sky130_fd_pr__nfet_01v8  w=4     l=4    nf=4  ad=0.58    as=0.87    pd=5.16    ps=7.74
* sets the core current, 1 um wide for matching
XRS        degen     vss       vss  sky130_fd_pr__res_high_po  w=1 l=101.5
* 1 um PMOS mirror, 2x minimum length or more for flicker
XMP1       n1        p2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=4     l=1    nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58
XMP2       p2        p2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=4     l=1    nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* weak long pull-up, under 0.5 uA
XMSP       startup   vss       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.6   l=20   nf=1  ad=0.174   as=0.174   pd=1.78    ps=1.78
* sense, pulls su low once n1 is up
XMSN       startup   n1        vss       vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
* pulls p2 down until the core carries current
XMSI       p2        startup   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1    nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Output mirrors, switched at the drain
* ----------------------------------------------------------------------------
* The gates stay on p2 in standby, so the outputs return without recharging
* about 2 pF of mirror gate when en rises.
* en buffers
XMEN1      enb       en        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMEN2      enb       en        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMEN3      cancel    enb       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMEN4      cancel    enb       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* The drains fall by about 0.9 V when en rises and kick p2 down through the
* output gate-drain capacitance. This plate, driven the other way, cancels
* most of that charge, which would otherwise take the core about 0.5 us to
* recover from.
XCN        p2        cancel    sky130_fd_pr__cap_mim_m3_1  w=4.5 l=4.5

* 25x MP2 for ivco
XMO_ivco   d_ivco    p2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=100   l=1    nf=25 ad=15.08   as=15.08   pd=111.5   ps=111.5
* drain switch, minimum length for a small drop
XMS_ivco   ivco      enb       d_ivco    vdd  sky130_fd_pr__pfet_01v8  w=100   l=0.15 nf=25 ad=15.08   as=15.08   pd=111.5   ps=111.5

* 20.75x MP2 for icp
XMO_icp    d_icp     p2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=83    l=1    nf=21 ad=12.61   as=12.61   pd=93.33   ps=93.33
* drain switch, minimum length for a small drop
XMS_icp    icp       enb       d_icp     vdd  sky130_fd_pr__pfet_01v8  w=83    l=0.15 nf=21 ad=12.61   as=12.61   pd=93.33   ps=93.33

* 12.5x MP2 for ibuf
XMO_ibuf   d_ibuf    p2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=50    l=1    nf=12 ad=7.25    as=8.458   pd=53.48   ps=62.39
* drain switch, minimum length for a small drop
XMS_ibuf   ibuf      enb       d_ibuf    vdd  sky130_fd_pr__pfet_01v8  w=50    l=0.15 nf=12 ad=7.25    as=8.458   pd=53.48   ps=62.39

* ----------------------------------------------------------------------------
* Varactor bias, half of vdd
* ----------------------------------------------------------------------------
* vvar stays on in standby because the oscillator filters it below 10 kHz and
* would take tens of microseconds to settle after wake.
* 1 Mohm each, under 1 uA from the supply
XRV1       vdd       divider   vss  sky130_fd_pr__res_high_po  w=0.5 l=1538
XRV2       divider   vss       vss  sky130_fd_pr__res_high_po  w=0.5 l=1538
* 2 pF, 160 kHz with the divider
XCV        divider   vss       sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5

* The oscillator's varactor ladder draws a few uA from vvar, so the divider
* is buffered by an amplifier and an NMOS follower that sources that current.
* lvt pair, keeps the tail in saturation at 0.86 V input
XMA1       amp_diode divider   amp_tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58
XMA2       amp_out   vvar      amp_tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58
* PMOS load, 2x minimum length or more
XMA3       amp_diode amp_diode vdd       vdd  sky130_fd_pr__pfet_01v8  w=2     l=2    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMA4       amp_out   amp_diode vdd       vdd  sky130_fd_pr__pfet_01v8  w=2     l=2    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
* tail, about a quarter of the core branch
XMAT       amp_tail  n1        vss       vss  sky130_fd_pr__nfet_01v8  w=0.6   l=8    nf=1  ad=0.174   as=0.174   pd=1.78    ps=1.78
* 1 pF, sets the loop's dominant pole
XCA        amp_out   vss       sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
* follower, wide for a small gate drive
XMF        vdd       amp_out   vvar      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5  nf=2  ad=1.45    as=2.9     pd=10.58   ps=21.16
* small sink that keeps the follower on without a load
XMK        vvar      n1        vss       vss  sky130_fd_pr__nfet_01v8  w=0.6   l=20   nf=1  ad=0.174   as=0.174   pd=1.78    ps=1.78

.ends bias
