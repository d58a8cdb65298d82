Pump reference drift
====================

I_unit x R1 rising 52% over temperature
---------------------------------------

The pump's unit current came from the beta multiplier, whose current rises
as mobility falls, and the filter's R1 rises with temperature as well. The
loop bandwidth follows Icp x R1 x K_vco and the pump trim is set once, so a
loop trimmed cold and then warmed (or woken hot with the kept codes) drifts
out of the 1.6 to 2.4 MHz window. No corner row shows it, because every row
calibrates at its own temperature. benches/trim_drift.py measures icp into a
copy of the pump's 40/2 diode and an R1 of the filter's own sizes at -40 C,
27 C and 125 C. With the beta multiplier it gave the following figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - icp at -40 / 27 / 125 C (uA)
     - iunit_r1_drift_pct
     - 2 MHz trimmed cold, seen hot (MHz)
   * - tt
     - 57.5 / 82.8 / 119.3
     - +52.4
     - 4.51
   * - ss_hot
     - 45.4 / 65.3 / 93.2
     - +51.0
     - 4.46
   * - ff_cold
     - 78.6 / 113.3 / 165.0
     - +54.1
     - 4.57

The last column scales 2 MHz by this product alone. K_vco falls when hot and
takes part of it back. The fix gives icp its own current-mode bandgap whose
branch current is vbe / R2 plus vt ln(8) / RP, with every resistor a
res_high_po 2 um wide like R1, so icp follows 1 / R1. ivco, ibuf and vvar
still come from the beta multiplier.

Standby budget
--------------

The old bias drew 14.55 uA in standby at tt against 15 uA, which left no room
for a second core. The beta core took 8.6 uA, the start-up pull-up 0.73 uA
(not the 0.5 uA its comment gave), the vvar amplifier 1.24 uA, the follower
3.06 uA (2.54 uA of it into the oscillator's ladder, 0.51 uA into its own
sink) and the divider 0.9 uA. The pull-up is now four 20 um devices in series
(about 0.2 uA), the sink three in series (0.17 uA) and the divider 2 Mohm over
2 Mohm (0.45 uA, 80 kHz with its 2 pF). vvar reads 0.889 V at tt as before.
The bandgap, its amplifier and its output copy add about 1.3 uA. benches/bias_dc.py gives
standby_ua = 14.48 at tt.

Bandgap amplifier out of range or unstable
------------------------------------------

Four amplifier and output arrangements were tried before the one kept. Each
was run with benches/trim_drift.py at tt and, from the second on, with
benches/bias_dc.py at tt.

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Result
   * - PMOS lvt pair driving pg, tail from pg
     - The pair's output cannot rise above its tail, 0.48 V at 125 C, while
       pg needs 0.82 V. icp fell from 27 uA to 6 uA at 125 C
       (iunit_r1_drift_pct = -75.8).
   * - Same pair into an NMOS stage and a pg diode, icp mirrored from pg
     - -3.0%, -3.0% and -3.3% at tt, ss_hot and ff_cold, but standby_ua =
       15.59 and ivco took 3.0 us to wake at -40 C.
   * - As above at lower current with a 270x output
     - standby_ua = 14.87 and -3.4% to -3.6%, but in the start-up transient
       at -40 C the loop ran a slow relaxation cycle (icp between 16 uA and
       230 uA), because the tail followed pg and the 5 pF output gate and
       0.16 uA pg diode made two slow poles.
   * - lvt NMOS pair driving pg, tail from the beta core, icp mirrored from pg
     - Stable, -3.6% at tt, but the amplifier slews the 5 pF gate at about
       50 mV/us. After wake icp overshot to 220 uA and was still more than 5%
       off after 5 us, so bias_dc failed.

The kept circuit uses the lvt NMOS pair with its tail from the beta core and
3 pF on pg as the dominant pole. pg drives only 1 um devices. A 0.2 uA copy
stays on into an NMOS diode (n_mid), and the switched 30x NMOS stage below it
drives a PMOS diode (p_mid) that carries the icp output gate. Neither switch
at wake touches pg.

Mirror ratios that drift with temperature
-----------------------------------------

With icp mirrored straight from pg, the 1 um branch device and the 5 um
output fingers had a ratio that rose about 20% from -40 C to 125 C, and R2
had been tuned against it. With the intermediate stage the core's own
current x R1 was found to fall 17%. The NMOS stage at L = 2 moved its ratio
from 35.3 to 30.4 over temperature, because its drain follows p_mid while
its diode does not. At L = 4 it moves 3%. Every mirror now pairs equal finger
widths, and R2 = 18000 um over RP = 1600 um was set for the flattest
icp x R1 through the whole chain.

Trap ringing in the wake check
------------------------------

After wake the sensed icp alternated between 81.8 uA and 73.9 uA from one
5 ns time point to the next, while every node voltage matched its value
before standby and the two-point mean was the DC value (77.8 uA at tt,
125 C). The settle check read this as a failed wake. It is the undamped
point-to-point error of trap integration in a branch current, not a circuit
oscillation. benches/bias_dc.py now judges start-up and wake on a 20 ns
running mean on a 5 ns grid, and holds icp to its own DC value as well as
ivco.

Result
------

benches/trim_drift.py with the kept circuit gave the following figures. The
crossings use the ss and ff models with 1.71 V and their corner's res and
cap skew. ss_hot already runs at 1.71 V, so its crossing repeats it.

.. list-table::
   :header-rows: 1

   * - Corner
     - icp at -40 / 27 / 125 C (uA)
     - I_unit x R1 at -40 / 27 / 125 C (mV)
     - iunit_r1_drift_pct
   * - tt
     - 84.6 / 83.0 / 77.9
     - 222.0 / 223.8 / 222.2
     - -0.8
   * - ss_hot (and ss at 1.71 V)
     - 82.3 / 78.7 / 72.0
     - 244.3 / 240.1 / 232.2
     - -3.3
   * - ff_cold
     - 90.1 / 90.4 / 86.8
     - 203.0 / 209.3 / 212.5
     - -3.0
   * - ff at 1.71 V
     - 88.8 / 89.3 / 85.8
     - 199.9 / 206.5 / 210.1
     - -3.2

A loop trimmed to 2 MHz at one end and run at the other moves by this
product to 1.90 to 2.10 MHz at the worst corner, before K_vco and detector
drift. benches/bias_dc.py passes at tt, ss_hot, ff_cold and at ss and ff
with 1.71 V, with start-up from the 100 us supply ramp at -40 C and 125 C
in each. standby_ua is 14.48 at tt. The icp wake settles to 5% in 100 ns to
455 ns (380 ns at tt and 125 C), slower than the 20 ns to 135 ns of ivco, so
the bias should be enabled at least 0.5 us before the pump. The two cancel
plates on n_mid and p_mid were sized for the worst of these, because the
charge they cancel changes with temperature.

Figures without the kit's spinit
--------------------------------

Every figure above came from runs without the kit's HSPICE-compatible
settings, in which multi-finger devices are binned by total width. In the
mode that sign-off uses, the same circuit gave ivco 147.6 uA, icp 68.2 uA,
ibuf 73.1 uA, standby_ua 18.2 and iunit_r1_drift_pct -2.39 at tt. The
re-centred circuit and its figures in that mode are in the entry on the bias
in HSPICE-compatible mode. Its drift reads -2.46% at tt, -1.60% at ss_hot and
-3.32% at ff_cold.
