* ----------------------------------------------------------------------------
* bias.sp    beta multiplier and bandgap pump reference
* ----------------------------------------------------------------------------

.subckt bias en ivco icp ibuf vdd vss

* ----------------------------------------------------------------------------
* Beta-multiplier core, 4 uA a branch
* ----------------------------------------------------------------------------
* 4 um length for flicker and a large Vgs for the start-up sense
XMN1       n1        n1        vss       vss  sky130_fd_pr__nfet_01v8  w=1     l=4    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
* 4x MN1 as four single-finger copies. As one nf=4 device it was binned by
* finger width in the HSPICE-compatible mode only, and the core current rose
* by half in that mode.
XMN2A      p2        n1        degen     vss  sky130_fd_pr__nfet_01v8  w=1     l=4    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMN2B      p2        n1        degen     vss  sky130_fd_pr__nfet_01v8  w=1     l=4    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMN2C      p2        n1        degen     vss  sky130_fd_pr__nfet_01v8  w=1     l=4    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMN2D      p2        n1        degen     vss  sky130_fd_pr__nfet_01v8  w=1     l=4    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
* sets the core current to 4 uA, 1 um wide for matching
XRS        degen     vss       vss  sky130_fd_pr__res_high_po  w=1 l=122.2
* 1 um PMOS mirror, 2x minimum length or more for flicker
XMP1       n1        p2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=4     l=1    nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58
XMP2       p2        p2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=4     l=1    nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* weak pull-up, four 20 um devices in series for about 0.2 uA
XMSP1      startup   vss       su_1      vdd  sky130_fd_pr__pfet_01v8  w=0.6   l=20   nf=1  ad=0.174   as=0.174   pd=1.78    ps=1.78
XMSP2      su_1      vss       su_2      vdd  sky130_fd_pr__pfet_01v8  w=0.6   l=20   nf=1  ad=0.174   as=0.174   pd=1.78    ps=1.78
XMSP3      su_2      vss       su_3      vdd  sky130_fd_pr__pfet_01v8  w=0.6   l=20   nf=1  ad=0.174   as=0.174   pd=1.78    ps=1.78
XMSP4      su_3      vss       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.6   l=20   nf=1  ad=0.174   as=0.174   pd=1.78    ps=1.78
* Both cores must run before the sense pulls startup low, so the senses are
* in series. The bandgap sense is lvt because va falls to 0.44 V at 125 C.
XMSN       startup   n1        sense     vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMSB       sense     va        vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.5  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58
* pulls p2 down until the core carries current
XMSI       p2        startup   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1    nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* pulls pg down until the bandgap carries current
XMSG       pg        startup   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1    nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Pump reference, current-mode bandgap
* ----------------------------------------------------------------------------
* Each branch carries vbe / R2 + vt ln(8) / RP, about 0.43 uA at tt. Every
* resistor is res_high_po at the width of the filter's R1, so the branch
* current follows 1 / R1 and I_unit x R1 stays flat with temperature.
* 1 um single fingers like MI1
XMPA       va        pg        vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMPB       vb        pg        vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=2    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
* unit pnp and 8x pnp
XQA        vss       vss       va        sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1       vss       vss       vc        sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2       vss       vss       vc        sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3       vss       vss       vc        sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4       vss       vss       vc        sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB5       vss       vss       vc        sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB6       vss       vss       vc        sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB7       vss       vss       vc        sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB8       vss       vss       vc        sky130_fd_pr__pnp_05v5_W3p40L3p40
* RP sets the PTAT share and R2 the CTAT share. R2 / RP = 11.25 was chosen
* for the flattest icp x R1 through the whole output chain, not for the
* flattest branch current, because the mirrors add their own slope.
* About 0.075 mm2 of poly at this width.
XRP        vb        vc        vss  sky130_fd_pr__res_high_po  w=2 l=1600
XR2A       va        vss       vss  sky130_fd_pr__res_high_po  w=2 l=18000
XR2B       vb        vss       vss  sky130_fd_pr__res_high_po  w=2 l=18000

* lvt NMOS pair, works down to 0.44 V input at 125 C
XMGA       pg        va        g_tail    vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=2    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58
XMGB       g_diode   vb        g_tail    vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=2    nf=1  ad=2.32    as=2.32    pd=16.58   ps=16.58
* Load at the density of MPA, so g_diode sits near pg and the offset is small
XMGL1      g_diode   g_diode   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=12   nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMGL2      pg        g_diode   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=12   nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
* The tail is mirrored from the beta multiplier, not from pg, so the
* amplifier stays alive when the bandgap current falls.
XMGT1      g_tail    n1        g_tail_1  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=20   nf=1  ad=0.174   as=0.174   pd=1.78    ps=1.78
XMGT2      g_tail_1  n1        vss       vss  sky130_fd_pr__nfet_01v8  w=0.6   l=20   nf=1  ad=0.174   as=0.174   pd=1.78    ps=1.78
* 3 pF on pg, dominant pole of the bandgap loop
XCPG       vdd       pg        sky130_fd_pr__cap_mim_m3_1  w=38.6 l=38.6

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
* recover from. It is sized for the ibuf output, since ivco's gate is on p2v.
XCN        p2        cancel    sky130_fd_pr__cap_mim_m3_1  w=2.08 l=2.08

* The core's tail copies ivco 40 times, so the beta multiplier's own noise
* reached the oscillator 1000 times over and set the jitter. ivco's mirror
* therefore takes p2 through a 400 kohm and 5 pF low-pass (80 kHz, far
* under the loop's 2 MHz). p2 holds in standby, so the filter stays charged.
XRF_ivco   p2        p2v       vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=54
XCF_ivco   vdd       p2v       sky130_fd_pr__cap_mim_m3_1  w=50 l=50
* ivco's share of the wake kick lands on p2v, and this plate takes it back
XCNV       p2v       cancel    sky130_fd_pr__cap_mim_m3_1  w=3.57 l=3.57
* 25x MP2 for ivco
XMO_ivco   d_ivco    p2v       vdd       vdd  sky130_fd_pr__pfet_01v8  w=100   l=1    nf=25 ad=15.08   as=15.08   pd=111.5   ps=111.5
* drain switch, minimum length for a small drop
XMS_ivco   ivco      enb       d_ivco    vdd  sky130_fd_pr__pfet_01v8  w=100   l=0.15 nf=25 ad=15.08   as=15.08   pd=111.5   ps=111.5

* The bandgap amplifier cannot slew the 3 pF icp gate after the drain kick
* at wake, and a switch on any drain fed from pg would kick pg itself.
* A small copy therefore stays on into n_mid, and only the NMOS stage
* below it is switched.
* half of MPA by length, 0.2 uA in standby
XMI1       n_mid     pg        vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=4    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMI2       n_mid     n_mid     vss       vss  sky130_fd_pr__nfet_01v8  w=1     l=4    nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
* 30 fingers of 1 um like MI2, L = 4 so that drain-induced barrier lowering
* does not move the ratio as p_mid moves with temperature. Fingers of 2 um
* doubled the gate on n_mid and the icp wake time with it.
XMI3       d_mid     n_mid     vss       vss  sky130_fd_pr__nfet_01v8  w=30    l=4    nf=30 ad=4.35    as=4.64    pd=38.7    ps=40.0
XMS_mid    p_mid     cancel    d_mid     vss  sky130_fd_pr__nfet_01v8  w=12    l=0.15 nf=3  ad=1.74    as=2.32    pd=12.87   ps=17.16
* XMI3 leaves triode at wake and pushes n_mid up. This plate, driven by
* enb, takes most of that charge back.
XCNM       n_mid     enb       sky130_fd_pr__cap_mim_m3_1  w=3.6 l=3.6
* The icp output leaves triode at wake and pulls p_mid down. This plate,
* driven by the buffered en, takes most of that charge back.
XCNP       p_mid     cancel    sky130_fd_pr__cap_mim_m3_1  w=6.6 l=6.6
* 5 um fingers like the icp output
XMI4       p_mid     p_mid     vdd       vdd  sky130_fd_pr__pfet_01v8  w=15    l=2    nf=3  ad=1.45    as=2.9     pd=11.16   ps=22.32
* 40 fingers, 13.3x MI4, sets icp to 83 uA
XMO_icp    d_icp     p_mid     vdd       vdd  sky130_fd_pr__pfet_01v8  w=200   l=2    nf=40 ad=29.0    as=30.45   pd=211.6   ps=222.2
* drain switch, minimum length for a small drop
XMS_icp    icp       enb       d_icp     vdd  sky130_fd_pr__pfet_01v8  w=78    l=0.15 nf=20 ad=11.31   as=12.44   pd=85.8    ps=94.4

* 12.5x MP2 for ibuf
XMO_ibuf   d_ibuf    p2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=50    l=1    nf=12 ad=7.25    as=8.458   pd=53.48   ps=62.39
* drain switch, minimum length for a small drop
XMS_ibuf   ibuf      enb       d_ibuf    vdd  sky130_fd_pr__pfet_01v8  w=50    l=0.15 nf=12 ad=7.25    as=8.458   pd=53.48   ps=62.39

.ends bias
