Bias off centre in HSPICE-compatible mode
=========================================

Multi-finger devices binned by finger width
-------------------------------------------

The bias was sized in ngspice runs without the kit's spinit settings. The
kit sets ngbehavior=hsa and ng_nomodcheck, and sign-off runs every deck that
way. In that mode a device with nf > 1 is binned by its finger width, not by
its total width, so every ratio between a multi-finger device and a
single-finger reference moved. benches/bias_dc.py and benches/trim_drift.py
at tt in this mode gave the following figures before the fix.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - Before the fix
   * - ivco_ua
     - 100
     - 147.6
   * - icp_ua
     - 83
     - 68.2
   * - ibuf_ua
     - 50
     - 73.1
   * - standby_ua
     - 15 at most
     - 18.2
   * - iunit_r1_drift_pct
     - within 5
     - -2.39

The beta-multiplier's XMN2 (w=4, nf=4) was binned as a 4 um device before
and as four 1 um devices now, the width of XMN1. Its threshold rose, and the
core current went from 4 uA to 5.96 uA a branch. ivco and ibuf are fixed
ratios of the core, so both rose by the same 48%, and the two core branches
and the tails mirrored from n1 added 4.4 uA to the standby current. In the
pump path XMI3 (w=30, nf=30) had been binned as a 30 um device against the
1 um XMI2. As 1 um fingers it now matches XMI2 exactly, so the ratio fell to
30.0 and icp fell by 18% with it. The pump reference branch itself (0.43 uA)
did not move.

Fix
---

XMN2 is now four single-finger copies of XMN1, which behave the same in
either mode, and XRS was lengthened from 101.5 um to 122.2 um to bring the
core back to 4 uA. XMI2 and XMI3 keep their 1 um fingers, since in this mode
they match exactly. The icp output XMO_icp went from 33 to 40 fingers of
5 um (13.3x XMI4, whose fingers are also 5 um), and the cancel plate on p_mid
was scaled by the same gate width, from 6 um to 6.6 um a side. The ivco and
ibuf outputs already used 4 um fingers like XMP2 and were left alone. ibuf
reads 1% low because its 12 fingers are 4.17 um wide, and it was kept.

A first attempt used 2 um fingers for XMI2 and XMI3. It gave the same icp
but doubled the gate on n_mid, which only 0.2 uA charges, and the icp wake
at tt went from 255 ns to 605 ns when cold and from 325 ns to 985 ns when
hot (1035 ns at ss_hot). It was dropped for that reason.

The icp load in benches/bias_dc.py was a 10/1 diode, while the pump's own
diode is 40/2 with two fingers. The bench now loads icp with that device,
as benches/trim_drift.py already did.

Result
------

benches/bias_dc.py and benches/trim_drift.py were run in HSPICE-compatible
mode at every named corner and at two crossings (ss at -40 C and 1.71 V, ff
at 125 C and 1.71 V, given with --temp and --vdd). The DC figures are at the
corner's own temperature, while start-up, wake and the supply sweeps cover
-40 C and 125 C in every run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 C
     - ff, 125 C, 1.71 V
   * - ivco_ua
     - 100.1
     - 107.1
     - 97.8
     - 64.1
     - 171.2
   * - icp_ua
     - 82.4
     - 74.4
     - 89.2
     - 78.9
     - 86.4
   * - ibuf_ua
     - 49.5
     - 53.0
     - 48.3
     - 31.6
     - 84.6
   * - vvar_v
     - 0.889
     - 0.845
     - 0.932
     - 0.840
     - 0.846
   * - standby_ua
     - 13.78
     - 13.54
     - 14.76
     - 9.86
     - 25.05
   * - iunit_r1_drift_pct
     - -2.46
     - -1.60
     - -3.32
     - -1.60
     - -3.53
   * - startup_cold_us / startup_hot_us
     - 86.3 / 88.5
     - 88.6 / 89.3
     - 85.0 / 88.8
     - 88.6 / 89.3
     - 89.9 / 93.5
   * - wake_icp_cold_ns / wake_icp_hot_ns
     - 255 / 325
     - 415 / 225
     - 155 / 410
     - 415 / 225
     - 140 / 445

Start-up is measured from the start of the 100 us supply ramp. The standby
figure holds vvar driven into the oscillator's ladder (2.5 uA at tt). At ff
and 125 C the core runs higher and one drain switch leaks 3.1 uA into its
output, so that crossing reads 25 uA. The standby limit applies at tt only. I_unit x R1
still rises with temperature at every corner (216.7, 222.1 and 226.5 mV at
-40 C, 27 C and 125 C at tt), so the worst drift is at the cold end. R2 and
RP were not retuned, because every corner is within 5%.
