* ----------------------------------------------------------------------------
* cp.sp    current-steering charge pump with trim and preset
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* PMOS at twice the NMOS width for even edges
.subckt cp_inverter in out vdd vss
xp         out     in      vdd     vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xn         out     in      vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
.ends cp_inverter

* series NMOS at twice the inverter's width for the same pull-down
.subckt cp_nand a b out vdd vss
xpa        out     a       vdd     vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpb        out     b       vdd     vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xna        out     a       mid     vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xnb        mid     b       vss     vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
.ends cp_nand

* Transmission gates pass a to b while on is high and off is low. The
* minimum one serves logic-level nodes that draw no steady current.
.subckt cp_switch a b on off vdd vss
xn         a       on      b       vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xp         a       off     b       vdd  sky130_fd_pr__pfet_01v8    w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
.ends cp_switch

* Gate switches grow with the source gate they drive, so that about 30 pF
* of PMOS gate (8 units on pbias) charges in tens of nanoseconds at enable.
* With minimum switches the up current took 0.72 us after en at ss_hot.
.subckt cp_switch2 a b on off vdd vss
xn         a       on      b       vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xp         a       off     b       vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
.ends cp_switch2
.subckt cp_switch4 a b on off vdd vss
xn         a       on      b       vss  sky130_fd_pr__nfet_01v8    w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp         a       off     b       vdd  sky130_fd_pr__pfet_01v8    w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
.ends cp_switch4
.subckt cp_switch8 a b on off vdd vss
xn         a       on      b       vss  sky130_fd_pr__nfet_01v8    w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
xp         a       off     b       vdd  sky130_fd_pr__pfet_01v8    w=16    l=0.15 nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
.ends cp_switch8

* lvt, because standard devices sat near threshold around 1 V and slowed
* the plus step of the force
.subckt cp_switch_lvt a b on off vdd vss
xn         a       on      b       vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
xp         a       off     b       vdd  sky130_fd_pr__pfet_01v8_lvt w=32    l=0.35 nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74
.ends cp_switch_lvt

* ----------------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------------
.subckt cp up upb dn dnb t0 t1 t2 t3 p0 p1 p2 p3 force offp offn hold iref en out vdd vss

* ----------------------------------------------------------------------------
* Control decode
* ----------------------------------------------------------------------------
* enable and its complement
xen1       en      enb_i   vdd     vss     cp_inverter
xen2       enb_i   en_i    vdd     vss     cp_inverter
* Sources are off while forced, so that their output conductance does not
* load the amplifier and its gain stays high.
xnsr       en_i    forceb  src_onb vdd     vss     cp_nand
xisr       src_onb src_on  vdd     vss     cp_inverter
* upper half of the trim (t3)
xnb0       src_on  t3      eb0b    vdd     vss     cp_nand
xib0       eb0b    eb0     vdd     vss     cp_inverter
* binary segments of both halves
xna1       src_on  t0      ea1b    vdd     vss     cp_nand
xia1       ea1b    ea1     vdd     vss     cp_inverter
xna2       src_on  t1      ea2b    vdd     vss     cp_nand
xia2       ea2b    ea2     vdd     vss     cp_inverter
xna4       src_on  t2      ea4b    vdd     vss     cp_nand
xia4       ea4b    ea4     vdd     vss     cp_inverter
xnb1       eb0     t0      eb1b    vdd     vss     cp_nand
xib1       eb1b    eb1     vdd     vss     cp_inverter
xnb2       eb0     t1      eb2b    vdd     vss     cp_nand
xib2       eb2b    eb2     vdd     vss     cp_inverter
xnb4       eb0     t2      eb4b    vdd     vss     cp_nand
xib4       eb4b    eb4     vdd     vss     cp_inverter
* force and offsets
xfo1       force   forceb  vdd     vss     cp_inverter
xfo2       forceb  force_i vdd     vss     cp_inverter
xnop       force_i offp    offpb   vdd     vss     cp_nand
xiop       offpb   offp_i  vdd     vss     cp_inverter
xnon       force_i offn    offnb   vdd     vss     cp_nand
xion       offnb   offn_i  vdd     vss     cp_inverter
* ladder on with en or hold
xpnlaa     nla_s   en_i    vdd     vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xpnlab     ladder_offb hold    nla_s   vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnnlaa     ladder_offb en_i    vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xnnlab     ladder_offb hold    vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xhl1       hold    holdb   vdd     vss     cp_inverter
xhl2       holdb   hold_i  vdd     vss     cp_inverter
* tap select
xps0       p0      p0b     vdd     vss     cp_inverter
xpt0       p0b     p0i     vdd     vss     cp_inverter
xps1       p1      p1b     vdd     vss     cp_inverter
xpt1       p1b     p1i     vdd     vss     cp_inverter
xps2       p2      p2b     vdd     vss     cp_inverter
xpt2       p2b     p2i     vdd     vss     cp_inverter
xps3       p3      p3b     vdd     vss     cp_inverter
xpt3       p3b     p3i     vdd     vss     cp_inverter

* ----------------------------------------------------------------------------
* Bias mirrors
* ----------------------------------------------------------------------------
* unit diode, L = 2 (13x Lmin) for output resistance, matching and flicker
xmref      iref    iref    vss     vss  sky130_fd_pr__nfet_01v8    w=40    l=2    nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16
* Copies are gate switched because a series switch drop of 10 mV moves
* a unit by several percent.
xgnb       iref    nbias   en_i    enb_i   vdd     vss     cp_switch4
xknb       nbias   enb_i   vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* Eight units feed an eight-unit PMOS diode. The source gates (about 120 pF
* at code 15) come back from vdd at eight times the slew of a single unit.
xmpc       pbias   nbias   vss     vss  sky130_fd_pr__nfet_01v8    w=320   l=2    nf=16 ad=46.4   as=52.2   pd=324.6  ps=365.2
* PMOS diode, 6x the NMOS width to keep Vsd,sat near 0.25 V, in two halves
* for the kit's width bins
xmpda      pbias   pbias   vdd     vdd  sky130_fd_pr__pfet_01v8    w=960   l=2    nf=16 ad=139.2  as=147.9  pd=964.5  ps=1025
xmpdb      pbias   pbias   vdd     vdd  sky130_fd_pr__pfet_01v8    w=960   l=2    nf=16 ad=139.2  as=147.9  pd=964.5  ps=1025
* pull pbias up when disabled
xmpoff     pbias   en_i    vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Source arrays
* ----------------------------------------------------------------------------
* Gates are switched per segment so that trim costs no headroom. The binary
* segments are 0.98 of a unit, because exact units put the 8 to 9 step on
* the 12.5 % limit, and any corner drift then crosses it. Code 8 is unchanged.
* NMOS unit 40/2 and PMOS unit 240/2, L = 2 for output resistance
* segment a0, 8 units
xgna0      iref    gn_a0   src_on  src_onb vdd     vss     cp_switch2
xkna0      gn_a0   src_onb vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsna0      ns      gn_a0   vss     vss  sky130_fd_pr__nfet_01v8    w=320   l=2    nf=16 ad=46.4   as=52.2   pd=324.6  ps=365.2
xgpa0      pbias   gp_a0   src_on  src_onb vdd     vss     cp_switch8
xkpa0      gp_a0   src_on  vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* split in two, because the kit's pfet bins end at 1000 um of total width
xspa0a     ps      gp_a0   vdd     vdd  sky130_fd_pr__pfet_01v8    w=960   l=2    nf=16 ad=139.2  as=147.9  pd=964.5  ps=1025
xspa0b     ps      gp_a0   vdd     vdd  sky130_fd_pr__pfet_01v8    w=960   l=2    nf=16 ad=139.2  as=147.9  pd=964.5  ps=1025
* segment a1, 0.98 units
xgna1      iref    gn_a1   ea1     ea1b    vdd     vss     cp_switch
xkna1      gn_a1   ea1b    vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsna1      ns      gn_a1   vss     vss  sky130_fd_pr__nfet_01v8    w=39.2  l=2    nf=2  ad=5.684  as=11.37  pd=39.78  ps=79.56
xgpa1      pbias   gp_a1   ea1     ea1b    vdd     vss     cp_switch
xkpa1      gp_a1   ea1     vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xspa1      ps      gp_a1   vdd     vdd  sky130_fd_pr__pfet_01v8    w=235.2 l=2    nf=4  ad=34.1   as=51.16  pd=236.4  ps=354.5
* segment a2, 1.96 units
xgna2      iref    gn_a2   ea2     ea2b    vdd     vss     cp_switch
xkna2      gn_a2   ea2b    vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsna2      ns      gn_a2   vss     vss  sky130_fd_pr__nfet_01v8    w=78.4  l=2    nf=4  ad=11.37  as=17.05  pd=79.56  ps=119.3
xgpa2      pbias   gp_a2   ea2     ea2b    vdd     vss     cp_switch2
xkpa2      gp_a2   ea2     vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xspa2      ps      gp_a2   vdd     vdd  sky130_fd_pr__pfet_01v8    w=470.4 l=2    nf=8  ad=68.21  as=85.26  pd=472.7  ps=590.9
* segment a4, 3.92 units
xgna4      iref    gn_a4   ea4     ea4b    vdd     vss     cp_switch
xkna4      gn_a4   ea4b    vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsna4      ns      gn_a4   vss     vss  sky130_fd_pr__nfet_01v8    w=156.8 l=2    nf=8  ad=22.74  as=28.42  pd=159.1  ps=198.9
xgpa4      pbias   gp_a4   ea4     ea4b    vdd     vss     cp_switch4
xkpa4      gp_a4   ea4     vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xspa4      ps      gp_a4   vdd     vdd  sky130_fd_pr__pfet_01v8    w=940.8 l=2    nf=16 ad=136.4  as=153.5  pd=945.4  ps=1064
* segment b0, 8 units
xgnb0      iref    gn_b0   eb0     eb0b    vdd     vss     cp_switch2
xknb0      gn_b0   eb0b    vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsnb0      ns      gn_b0   vss     vss  sky130_fd_pr__nfet_01v8    w=320   l=2    nf=16 ad=46.4   as=52.2   pd=324.6  ps=365.2
xgpb0      pbias   gp_b0   eb0     eb0b    vdd     vss     cp_switch8
xkpb0      gp_b0   eb0     vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* split in two, because the kit's pfet bins end at 1000 um of total width
xspb0a     ps      gp_b0   vdd     vdd  sky130_fd_pr__pfet_01v8    w=960   l=2    nf=16 ad=139.2  as=147.9  pd=964.5  ps=1025
xspb0b     ps      gp_b0   vdd     vdd  sky130_fd_pr__pfet_01v8    w=960   l=2    nf=16 ad=139.2  as=147.9  pd=964.5  ps=1025
* segment b1, 0.98 units
xgnb1      iref    gn_b1   eb1     eb1b    vdd     vss     cp_switch
xknb1      gn_b1   eb1b    vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsnb1      ns      gn_b1   vss     vss  sky130_fd_pr__nfet_01v8    w=39.2  l=2    nf=2  ad=5.684  as=11.37  pd=39.78  ps=79.56
xgpb1      pbias   gp_b1   eb1     eb1b    vdd     vss     cp_switch
xkpb1      gp_b1   eb1     vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xspb1      ps      gp_b1   vdd     vdd  sky130_fd_pr__pfet_01v8    w=235.2 l=2    nf=4  ad=34.1   as=51.16  pd=236.4  ps=354.5
* segment b2, 1.96 units
xgnb2      iref    gn_b2   eb2     eb2b    vdd     vss     cp_switch
xknb2      gn_b2   eb2b    vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsnb2      ns      gn_b2   vss     vss  sky130_fd_pr__nfet_01v8    w=78.4  l=2    nf=4  ad=11.37  as=17.05  pd=79.56  ps=119.3
xgpb2      pbias   gp_b2   eb2     eb2b    vdd     vss     cp_switch2
xkpb2      gp_b2   eb2     vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xspb2      ps      gp_b2   vdd     vdd  sky130_fd_pr__pfet_01v8    w=470.4 l=2    nf=8  ad=68.21  as=85.26  pd=472.7  ps=590.9
* segment b4, 3.92 units
xgnb4      iref    gn_b4   eb4     eb4b    vdd     vss     cp_switch
xknb4      gn_b4   eb4b    vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xsnb4      ns      gn_b4   vss     vss  sky130_fd_pr__nfet_01v8    w=156.8 l=2    nf=8  ad=22.74  as=28.42  pd=159.1  ps=198.9
xgpb4      pbias   gp_b4   eb4     eb4b    vdd     vss     cp_switch4
xkpb4      gp_b4   eb4     vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xspb4      ps      gp_b4   vdd     vdd  sky130_fd_pr__pfet_01v8    w=940.8 l=2    nf=16 ad=136.4  as=153.5  pd=945.4  ps=1064

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Both sides steer their source between out and dum with a source-coupled
* pair, so that each keeps its current until its phases cross. An up switch
* with its source on out turned off early and lost about 40 ps of charge in
* every pulse.
* Every switch and charge-return device is drawn in 10 um fingers, drains on
* the inner strips, because the kit's models have no gate resistance and an
* 80 um finger would switch through about 1 ns of poly RC that the
* simulation cannot show. out and dum see the same junction area.
* lvt NMOS, saturates near the top of the range and cascodes the sink
xsdn       out     dn      ns      vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=0.15 nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
xsdd       dum     dnb     ns      vss  sky130_fd_pr__nfet_01v8_lvt w=80    l=0.15 nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
* lvt PMOS at l = 0.35 (the bin's minimum), keeps ps in headroom while the phases cross
xsup       out     upb     ps      vdd  sky130_fd_pr__pfet_01v8_lvt w=80    l=0.35 nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
xsud       dum     up      ps      vdd  sky130_fd_pr__pfet_01v8_lvt w=80    l=0.35 nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9

* Half-size devices with source and drain on out, driven by the opposite
* phase, take back the channel charge that each out switch releases. The
* copies on dum give both phases of a pair the same gate load.
* half of xsdn
xcdn       out     dnb     out     vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15 nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
* half of xsup
xcup       out     up      out     vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.35 nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
* half of xsdd
xcdd       dum     dn      dum     vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15 nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
* half of xsud
xcud       dum     upb     dum     vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.35 nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74

* ----------------------------------------------------------------------------
* Dummy-branch amplifier
* ----------------------------------------------------------------------------
* Holds dum at out in lock, and is off while forced. NMOS and PMOS input
* pairs share the output so that the input range covers both ends of the
* pump range.
* tail biases, off while forced
xgnl       nbias   nbl     forceb  force_i vdd     vss     cp_switch
xknl       nbl     force_i vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xgpl       pbias   pbl     forceb  force_i vdd     vss     cp_switch2
xkpl       pbl     forceb  vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* lvt pair for low-side headroom
xan1       an_d1   inp     an_t    vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  nf=1  ad=5.8    as=5.8    pd=40.58  ps=40.58
xan2       dum     sns     an_t    vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  nf=1  ad=5.8    as=5.8    pd=40.58  ps=40.58
* mirror load, long for gain
xal1       an_d1   an_d1   vdd     vdd  sky130_fd_pr__pfet_01v8    w=160   l=1    nf=2  ad=23.2   as=46.4   pd=160.6  ps=321.2
xal2       dum     an_d1   vdd     vdd  sky130_fd_pr__pfet_01v8    w=160   l=1    nf=2  ad=23.2   as=46.4   pd=160.6  ps=321.2
* two units of tail for gm
xat        an_t    nbl     vss     vss  sky130_fd_pr__nfet_01v8    w=80    l=2    nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7
* lvt pair for high-side headroom
xap1       ap_d1   inp     ap_t    vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5  nf=1  ad=11.6   as=11.6   pd=80.58  ps=80.58
xap2       dum     sns     ap_t    vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5  nf=1  ad=11.6   as=11.6   pd=80.58  ps=80.58
* mirror load, long for gain
xbl1       ap_d1   ap_d1   vss     vss  sky130_fd_pr__nfet_01v8    w=16    l=1    nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
xbl2       dum     ap_d1   vss     vss  sky130_fd_pr__nfet_01v8    w=16    l=1    nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58
* two units of tail for gm
xpt        ap_t    pbl     vdd     vdd  sky130_fd_pr__pfet_01v8    w=480   l=2    nf=8  ad=69.6   as=87     pd=482.3  ps=602.9
* 2 pF on the dummy node absorbs the unbalanced unit currents during
* one-sided pulses, which the amplifier cannot source at full Icp.
xcdum      dum     vss     sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ----------------------------------------------------------------------------
* Force amplifier
* ----------------------------------------------------------------------------
* Two stages give a DC gain of 450 or more over the forced range, where the
* single stage gave about 30 and a 3 % short offset, and the common-source
* output still reaches tap 0 less and tap 15 plus the offset (0.19 V to
* 1.58 V). The amplifier is biased only while forced and meets dum through
* its own switch, because the same amplifier in lock moved the zero-charge
* phase at 1.1 V from 10 ps to -39 ps. The second stage inverts, so sns
* drives the diode side of each input pair.
* lvt pair for low-side headroom
xfn1       fn_d1   sns     fn_t    vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
xfn2       fmid    tapsel  fn_t    vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
* mirror load, long for gain
xfl1       fn_d1   fn_d1   vdd     vdd  sky130_fd_pr__pfet_01v8    w=160   l=1    nf=16 ad=23.2   as=26.1   pd=164.6  ps=185.2
xfl2       fmid    fn_d1   vdd     vdd  sky130_fd_pr__pfet_01v8    w=160   l=1    nf=16 ad=23.2   as=26.1   pd=164.6  ps=185.2
* two units of tail for gm
xfnt       fn_t    nbf     vss     vss  sky130_fd_pr__nfet_01v8    w=80    l=2    nf=4  ad=11.6   as=17.4   pd=81.16  ps=121.7
* lvt pair for high-side headroom
xfp1       fp_d1   sns     fp_t    vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5  nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
xfp2       fmid    tapsel  fp_t    vdd  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5  nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
* mirror load, long for gain
xfb1       fp_d1   fp_d1   vss     vss  sky130_fd_pr__nfet_01v8    w=16    l=1    nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
xfb2       fmid    fp_d1   vss     vss  sky130_fd_pr__nfet_01v8    w=16    l=1    nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
* two units of tail for gm
xfpt       fp_t    pbf     vdd     vdd  sky130_fd_pr__pfet_01v8    w=480   l=2    nf=8  ad=69.6   as=87     pd=482.3  ps=602.9
* driver, wide for 0.1 V of Vds,sat
xfdrv      famp    fmid    vss     vss  sky130_fd_pr__nfet_01v8    w=40    l=0.5  nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
* two units of load, long for gain
xfld       famp    pbf     vdd     vdd  sky130_fd_pr__pfet_01v8    w=480   l=2    nf=8  ad=69.6   as=87     pd=482.3  ps=602.9
* 10 pF Miller capacitor and about 1 kohm nulling resistor
xrz        fmid    fz      vss  sky130_fd_pr__res_high_po w=1 l=2.5
xcc        fz      famp    sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* output switch
xfo        famp    dum     force_i forceb  vdd     vss     cp_switch_lvt

* Off-state clamps. With its tails off every inner node of the force
* amplifier and the offset generator would float in lock and standby, and
* the loop's operating point at ff_cold failed every stepping method. fmid
* is left to the mirrors, because either rail on it opens a path through
* one input pair, whose gates sit at the tap (18 uA in standby at tt).
xkfa       famp    forceb  vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xkfn       fn_d1   force_i vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xkfp       fp_d1   forceb  vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xkog       ocp_g   force_i vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xkoc       opc     force_i vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xkok       ock     forceb  vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xksg       snr_g   forceb  vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xkon       onc     forceb  vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Input select and force
* ----------------------------------------------------------------------------
xinl       out     inp     forceb  force_i vdd     vss     cp_switch
xinf       tapsel  inp     force_i forceb  vdd     vss     cp_switch
xfrc       dum     out     force_i forceb  vdd     vss     cp_switch_lvt
* R1 replica, 2.7 kohm at w = 1. The filter's R1 is 2 um wide, so the two
* share the sheet resistance but not the width and end terms, and R_rep / R1
* moves by about 1 % between corners.
xrrep      dum     sns     vss  sky130_fd_pr__res_high_po w=1 l=7.14
* Each offset current has a return copy on the amplifier output, so that
* the amplifier supplies only the NMOS to PMOS mismatch.
* unit sink for offp
xofn       ofn_d   snr_g   vss     vss  sky130_fd_pr__nfet_01v8    w=80    l=1    nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
xofnc      ofn_c   onc     ofn_d   vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=0.5  nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
xofns      sns     offp_i  ofn_c   vss  sky130_fd_pr__nfet_01v8    w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
* unit return for offp
xofr       ofr_d   pbias   vdd     vdd  sky130_fd_pr__pfet_01v8    w=240   l=2    nf=4  ad=34.8   as=52.2   pd=241.2  ps=361.7
xofrs      dum     offpb   ofr_d   vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* unit source for offn
xofp       ofp_d   ocp_g   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=120   l=1    nf=12 ad=17.4   as=20.3   pd=123.5  ps=144.1
xofpc      ofp_c   opc     ofp_d   vdd  sky130_fd_pr__pfet_01v8_lvt w=120   l=1    nf=12 ad=17.4   as=20.3   pd=123.5  ps=144.1
xofps      sns     offnb   ofp_c   vdd  sky130_fd_pr__pfet_01v8    w=16    l=0.15 nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
* unit return for offn
xonr       onr_d   nbias   vss     vss  sky130_fd_pr__nfet_01v8    w=40    l=2    nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16
xonrs      dum     offn_i  onr_d   vss  sky130_fd_pr__nfet_01v8    w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
* Offset current generator, biased only while forced. A unit copy whose
* drain is held at the diode's voltage carries exactly I_unit, and
* wide-swing cascode mirrors take it to sns, so that every copy works at its
* reference's Vds from tap 0 to tap 15. Plain copies of the 0.73 V diode
* were 2.2 % low at tap 0 (0.45 V of drain) and up to 1.8 % high at tap 15.
* generator bias gates
xgnf       nbias   nbf     force_i forceb  vdd     vss     cp_switch
xknf       nbf     forceb  vss     vss  sky130_fd_pr__nfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xgpf       pbias   pbf     force_i forceb  vdd     vss     cp_switch
xkpf       pbf     force_i vdd     vdd  sky130_fd_pr__pfet_01v8    w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* exact unit, same device as the diode
xocn       ocn_d   nbf     vss     vss  sky130_fd_pr__nfet_01v8    w=40    l=2    nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16
xocc       ocp_g   ock     ocn_d   vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
* cascode gate, a diode copy plus one cascode Vgs above ground
xokp       ock     pbf     vdd     vdd  sky130_fd_pr__pfet_01v8    w=240   l=2    nf=4  ad=34.8   as=52.2   pd=241.2  ps=361.7
xokc       ock     ock     okd     vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
xokd       okd     okd     vss     vss  sky130_fd_pr__nfet_01v8    w=40    l=2    nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16
* PMOS mirror, lvt and wide for a low gate voltage and 0.3 V of Vsd
xopr       opr_d   ocp_g   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=120   l=1    nf=12 ad=17.4   as=20.3   pd=123.5  ps=144.1
xoprc      ocp_g   opc     opr_d   vdd  sky130_fd_pr__pfet_01v8_lvt w=120   l=1    nf=12 ad=17.4   as=20.3   pd=123.5  ps=144.1
* PMOS cascode bias
xopb       opc     opc     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=10    l=1    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xopn       opc     nbf     vss     vss  sky130_fd_pr__nfet_01v8    w=40    l=2    nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16
* feed of the NMOS mirror
xopf       opf_d   ocp_g   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=120   l=1    nf=12 ad=17.4   as=20.3   pd=123.5  ps=144.1
xopfc      snr_g   opc     opf_d   vdd  sky130_fd_pr__pfet_01v8_lvt w=120   l=1    nf=12 ad=17.4   as=20.3   pd=123.5  ps=144.1
* NMOS mirror, wide for 0.2 V of Vds at tap 0
xsnrc      snr_g   onc     snr_s   vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=0.5  nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74
xsnr       snr_s   snr_g   vss     vss  sky130_fd_pr__nfet_01v8    w=80    l=1    nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
* NMOS cascode bias
xonb       onc     onc     vss     vss  sky130_fd_pr__nfet_01v8    w=10    l=1    nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xonp       onc     pbf     vdd     vdd  sky130_fd_pr__pfet_01v8    w=240   l=2    nf=4  ad=34.8   as=52.2   pd=241.2  ps=361.7

* ----------------------------------------------------------------------------
* Preset ladder
* ----------------------------------------------------------------------------
* 32 equal 11.25 kohm segments, taps at (8 + p) / 32 of vdd, about 5 uA in all
* header, under 0.2 % of the ladder
xlhead     lad32   ladder_offb vdd     vdd  sky130_fd_pr__pfet_01v8    w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
xrl0       lad1    vss     vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl1       lad2    lad1    vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl2       lad3    lad2    vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl3       lad4    lad3    vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl4       lad5    lad4    vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl5       lad6    lad5    vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl6       lad7    lad6    vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl7       lad8    lad7    vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl8       lad9    lad8    vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl9       lad10   lad9    vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl10      lad11   lad10   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl11      lad12   lad11   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl12      lad13   lad12   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl13      lad14   lad13   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl14      lad15   lad14   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl15      lad16   lad15   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl16      lad17   lad16   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl17      lad18   lad17   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl18      lad19   lad18   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl19      lad20   lad19   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl20      lad21   lad20   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl21      lad22   lad21   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl22      lad23   lad22   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl23      lad24   lad23   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl24      lad25   lad24   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl25      lad26   lad25   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl26      lad27   lad26   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl27      lad28   lad27   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl28      lad29   lad28   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl29      lad30   lad29   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl30      lad31   lad30   vss  sky130_fd_pr__res_high_po w=1 l=33.46
xrl31      lad32   lad31   vss  sky130_fd_pr__res_high_po w=1 l=33.46
* four-level selection tree, p0 first
xm00       lad8    m0_0    p0b     p0i     vdd     vss     cp_switch
xm01       lad9    m0_0    p0i     p0b     vdd     vss     cp_switch
xm02       lad10   m0_1    p0b     p0i     vdd     vss     cp_switch
xm03       lad11   m0_1    p0i     p0b     vdd     vss     cp_switch
xm04       lad12   m0_2    p0b     p0i     vdd     vss     cp_switch
xm05       lad13   m0_2    p0i     p0b     vdd     vss     cp_switch
xm06       lad14   m0_3    p0b     p0i     vdd     vss     cp_switch
xm07       lad15   m0_3    p0i     p0b     vdd     vss     cp_switch
xm08       lad16   m0_4    p0b     p0i     vdd     vss     cp_switch
xm09       lad17   m0_4    p0i     p0b     vdd     vss     cp_switch
xm010      lad18   m0_5    p0b     p0i     vdd     vss     cp_switch
xm011      lad19   m0_5    p0i     p0b     vdd     vss     cp_switch
xm012      lad20   m0_6    p0b     p0i     vdd     vss     cp_switch
xm013      lad21   m0_6    p0i     p0b     vdd     vss     cp_switch
xm014      lad22   m0_7    p0b     p0i     vdd     vss     cp_switch
xm015      lad23   m0_7    p0i     p0b     vdd     vss     cp_switch
xm10       m0_0    m1_0    p1b     p1i     vdd     vss     cp_switch
xm11       m0_1    m1_0    p1i     p1b     vdd     vss     cp_switch
xm12       m0_2    m1_1    p1b     p1i     vdd     vss     cp_switch
xm13       m0_3    m1_1    p1i     p1b     vdd     vss     cp_switch
xm14       m0_4    m1_2    p1b     p1i     vdd     vss     cp_switch
xm15       m0_5    m1_2    p1i     p1b     vdd     vss     cp_switch
xm16       m0_6    m1_3    p1b     p1i     vdd     vss     cp_switch
xm17       m0_7    m1_3    p1i     p1b     vdd     vss     cp_switch
xm20       m1_0    m2_0    p2b     p2i     vdd     vss     cp_switch
xm21       m1_1    m2_0    p2i     p2b     vdd     vss     cp_switch
xm22       m1_2    m2_1    p2b     p2i     vdd     vss     cp_switch
xm23       m1_3    m2_1    p2i     p2b     vdd     vss     cp_switch
xm30       m2_0    tapsel  p3b     p3i     vdd     vss     cp_switch
xm31       m2_1    tapsel  p3i     p3b     vdd     vss     cp_switch
* hold path through the ladder's own resistance
xhld       tapsel  out     hold_i  holdb   vdd     vss     cp_switch

.ends cp
