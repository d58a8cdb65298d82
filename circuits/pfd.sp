* ----------------------------------------------------------------------------
* pfd.sp    static CMOS phase-frequency detector
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb en vdd vss

* ----------------------------------------------------------------------------
* Input buffers, one pattern for ref and fb
* ----------------------------------------------------------------------------
* The flip-flops take their edges from these. A buffer's delay still grows
* with its input's edge time, by about 0.13 ps a ps with a 2.5/1 um second
* stage against 0.23 for a 2.5/1 um first stage into a 5/2 um second, so a
* slower edge on one input reads as phase error. The first stage is
* therefore 5/2 um, switching near half of vdd at every corner. ref comes
* from a clkbuf_16 in the logic and fb from fb_buf, with edges of 23 and
* 47 ps (20 to 80 %) at tt.
XIRap     ref_m   ref     vdd     vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58
XIRan     ref_m   ref     vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIFap     fb_m    fb      vdd     vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58
XIFan     fb_m    fb      vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* second stage 5/2 um for the 10 um of flip-flop gate on each side
XIRbp     ref_i   ref_m   vdd     vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58
XIRbn     ref_i   ref_m   vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XIFbp     fb_i    fb_m    vdd     vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58
XIFbn     fb_i    fb_m    vss     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Reference flip-flop, up and upb
* ----------------------------------------------------------------------------
* Arming latch, set while the clock is low, 1 um NAND2 as nothing here is critical
XAUpa     arm_u   ref_i   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XAUpb     arm_u   armb_u  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XAUna     arm_u   ref_i   au_mid  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XAUnb     au_mid  armb_u  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XABUpa    armb_u  rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XABUpb    armb_u  arm_u   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XABUna    armb_u  rstb    abu_mid vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XABUnb    abu_mid arm_u   vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Set gate, 4 um NMOS stack for the clock edge, rstb input makes reset dominant.
* Twice the 2 um that speed needs, to drive the wider latch below.
XSUpa     setb_u  ref_i   vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSUpb     setb_u  arm_u   vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSUpc     setb_u  rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSUna     setb_u  ref_i   su_mid1 vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSUnb     su_mid1 arm_u   su_mid2 vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSUnc     su_mid2 rstb    vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* Output latch, 4.5 um set NAND and 3 um reset NAND. At 1.5 and 1 um the
* threshold mismatch of these eight devices set most of the static phase
* spread (sigma 6.6 ps of about 7 at ss_hot), so they are three times wider.
XQUpa     q_u     setb_u  vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XQUpb     q_u     qb_u    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XQUna     q_u     setb_u  qu_mid  vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XQUnb     qu_mid  qb_u    vss     vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XQBUpa    qb_u    rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XQBUpb    qb_u    q_u     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XQBUna    qb_u    rstb    qbu_mid vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XQBUnb    qbu_mid q_u     vss     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
* Gate load on qb_u, 5/0.4 um to centre the offset between tt and ss_hot. With
* fb's edge the same as ref's, dn outweighs up at zero phase without it.
XQBUc     vss     qb_u    vss     vss  sky130_fd_pr__nfet_01v8  w=5     l=0.4   ad=1.45   as=1.45   pd=10.58  ps=10.58

* Isolating inverter, 4/8 um, keeps the driver load off the latch. Twice
* the earlier size, as its mismatch alone gave 3 ps of sigma at ss_hot.
XBUp      buf_u   q_u     vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XBUn      buf_u   q_u     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* Switch drivers, 8/16 um for about 0.35 pF of pump gate a line. The 4.4/12 um
* inverter and the 4/7 um pass gate are twice the sizes trimmed for under
* 1 ps of skew at tt, for mismatch, and the last stages are unchanged.
XIU1p     drive_u buf_u   vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
XIU1n     drive_u buf_u   vss     vss  sky130_fd_pr__nfet_01v8  w=4.4   l=0.15  ad=1.276  as=1.276  pd=9.38   ps=9.38
XIU2p     upb     drive_u vdd     vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58
XIU2n     upb     drive_u vss     vss  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XTUn      pass_u  vdd     buf_u   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XTUp      pass_u  vss     buf_u   vdd  sky130_fd_pr__pfet_01v8  w=7     l=0.15  ad=2.03   as=2.03   pd=14.58  ps=14.58
XIU3p     up      pass_u  vdd     vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58
XIU3n     up      pass_u  vss     vss  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Feedback flip-flop, dn and dnb
* ----------------------------------------------------------------------------
* Arming latch, set while the clock is low, 1 um NAND2 as nothing here is critical
XADpa     arm_d   fb_i    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XADpb     arm_d   armb_d  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XADna     arm_d   fb_i    ad_mid  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XADnb     ad_mid  armb_d  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XABDpa    armb_d  rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XABDpb    armb_d  arm_d   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XABDna    armb_d  rstb    abd_mid vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XABDnb    abd_mid arm_d   vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Set gate, 4 um NMOS stack for the clock edge, rstb input makes reset dominant.
* Twice the 2 um that speed needs, to drive the wider latch below.
XSDpa     setb_d  fb_i    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSDpb     setb_d  arm_d   vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSDpc     setb_d  rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSDna     setb_d  fb_i    sd_mid1 vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSDnb     sd_mid1 arm_d   sd_mid2 vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XSDnc     sd_mid2 rstb    vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* Output latch, 4.5 um set NAND and 3 um reset NAND. At 1.5 and 1 um the
* threshold mismatch of these eight devices set most of the static phase
* spread (sigma 6.6 ps of about 7 at ss_hot), so they are three times wider.
XQDpa     q_d     setb_d  vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XQDpb     q_d     qb_d    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XQDna     q_d     setb_d  qd_mid  vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XQDnb     qd_mid  qb_d    vss     vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15  ad=1.305  as=1.305  pd=9.58   ps=9.58
XQBDpa    qb_d    rstb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XQBDpb    qb_d    q_d     vdd     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XQBDna    qb_d    rstb    qbd_mid vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XQBDnb    qbd_mid q_d     vss     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

* Isolating inverter, 4/8 um, keeps the driver load off the latch. Twice
* the earlier size, as its mismatch alone gave 3 ps of sigma at ss_hot.
XBDp      buf_d   q_d     vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XBDn      buf_d   q_d     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
* Switch drivers, 8/16 um for about 0.15 pF of pump gate a line. The 4.4/12 um
* inverter and the 4/7 um pass gate are twice the sizes trimmed for under
* 1 ps of skew at tt, for mismatch, and the last stages are unchanged.
XID1p     drive_d buf_d   vdd     vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
XID1n     drive_d buf_d   vss     vss  sky130_fd_pr__nfet_01v8  w=4.4   l=0.15  ad=1.276  as=1.276  pd=9.38   ps=9.38
XID2p     dnb     drive_d vdd     vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58
XID2n     dnb     drive_d vss     vss  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XTDn      pass_d  vdd     buf_d   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XTDp      pass_d  vss     buf_d   vdd  sky130_fd_pr__pfet_01v8  w=7     l=0.15  ad=2.03   as=2.03   pd=14.58  ps=14.58
XID3p     dn      pass_d  vdd     vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58
XID3n     dn      pass_d  vss     vss  sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* Reset taps, 0.75/1.5 um. The AND input's Miller load depends on the other
* side's state, and these keep it off the latch, which held the gain near
* zero phase within 7% of the gain at 500 ps at 0.5/1 um.
XRIUp     tap_u   q_u     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XRIUn     tap_u   q_u     vss     vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175 as=0.2175 pd=2.08   ps=2.08
XRIDp     tap_d   q_d     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XRIDn     tap_d   q_d     vss     vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175 as=0.2175 pd=2.08   ps=2.08
* AND of both outputs as a NOR of the taps, 6 um series PMOS for speed
XRApa     ra_mid  tap_u   vdd     vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
XRApb     reset   tap_d   ra_mid  vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
XRAna     reset   tap_u   vss     vss  sky130_fd_pr__nfet_01v8  w=2.25  l=0.15  ad=0.6525 as=0.6525 pd=5.08   ps=5.08
XRAnb     reset   tap_d   vss     vss  sky130_fd_pr__nfet_01v8  w=2.25  l=0.15  ad=0.6525 as=0.6525 pd=5.08   ps=5.08

* en low holds both flip-flops in reset, 4/8 um NOR drives six latch inputs.
* The loop from the later output to both outputs falling covers the pump
* switching with no added delay element.
XENp      enb     en      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XENn      enb     en      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XRBpa     rb_mid  reset   vdd     vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XRBpb     rstb    enb     rb_mid  vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XRBna     rstb    reset   vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XRBnb     rstb    enb     vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

.ends pfd
