Loop, top level and lock bench
==============================

Swap record
-----------

The transistor deck was built from the behavioural loop by swapping one
block at a time. Every row is a run of benches/loop.py at tt unless a corner
is named, started with fb 50 ps late. The behavioural oscillator includes
the divider unless the divider is listed as transistors. The buffer
(cml2cmos) is transistors in every row. Rows that name neither signoff
nor the final files ran in ngspice's default mode, not with the kit
settings that signoff uses (see "Kit settings missing outside signoff"),
and most of them read the charge from point samples, before the averaging
described under "Carrier ripple in the charge". Their transistor figures
are indicative only, and the same holds for the tuning figures in the
entries below. The signoff rows and the final-file rows use the kit
settings and the averaged charge.

.. list-table::
   :header-rows: 1

   * - Transistor blocks
     - lock_ok
     - Net charge (pC)
     - Phase error after ten cycles (ps)
     - Note
   * - none
     - 1
     - 0.466
     - 6.2
     - all-behavioural loop
   * - loop_filter
     - 1
     - 0.466
     - 6.2
     -
   * - loop_filter, cp
     - no run
     -
     -
     - stopped on a model bin (kit settings, below)
   * - loop_filter, pfd
     - 1
     - 0.436
     - 7.5
     -
   * - loop_filter, bias
     - 1
     - 0.466
     - 6.2
     -
   * - loop_filter, pfd, bias, div32
     - 1
     - 0.688
     - -17.6
     - divider delay 359 ps from release
   * - all but cp and bias
     - 1
     - 0.613
     - -30.9
     - K_vco 54.7 MHz/V, lock voltage read off the fit (below)
   * - all but cp
     - 1
     - 0.732
     - -6.5
     - K_vco 130.2 MHz/V, band 7, 0.880 V
   * - all but cp, later files
     - 1
     - 0.733
     - -3.9
     - K_vco 130.9 MHz/V, band 7, 0.826 V, charge averaged
   * - all, pump copy with split devices
     - 1
     - 0.220
     - 51.4
     - default ngspice mode (below)
   * - all, pump copy, fb 50 ps early
     - 1
     - -0.411
     - 15.8
     - default ngspice mode, start -50.7 ps
   * - all, signoff sim at tt
     - 1
     - 0.613
     - 10.9
     - K_vco 116.9 MHz/V, band 6, 0.714 V, 21.3 mW, earlier pump
   * - all, signoff sim at ss_hot
     - 1
     - 0.0065
     - 24.9
     - K_vco 109.1 MHz/V, band 2, 0.849 V, 17.6 mW, earlier bias
   * - all, signoff sim at ff_cold
     - 1
     - 0.063
     - 76.9
     - K_vco 117.0 MHz/V, band 12, 0.923 V, 18.4 mW, earlier bias
   * - all but cp, ss_hot
     - 1
     - 0.795
     - -23.4
     - K_vco 126.6 MHz/V, band 2, 0.702 V
   * - all but cp, ff_cold
     - 1
     - 0.832
     - 9.4
     - K_vco 129.2 MHz/V, band 13, 0.978 V
   * - all, final files, tt
     - 1
     - 0.204
     - 42.7
     - K_vco 131.1 MHz/V, band 7, 0.814 V, 14.8 mW
   * - all, final files, ss_hot
     - 1
     - 0.456
     - -17.6
     - K_vco 130.1 MHz/V, band 2, 0.644 V, 13.9 mW
   * - all, final files, ff_cold
     - 0
     - -0.133
     - 67.8
     - K_vco 126.4 MHz/V, band 13, 1.021 V, 16.0 mW

OpenVAF analysis() does not separate the operating point
--------------------------------------------------------

The first phase integrator held its phase node at zero under
``analysis("static")`` and integrated otherwise. In ngspice 45 with OSDI,
``analysis("static")`` and ``analysis("ic")`` were false during the
operating point and ``analysis("tran")`` was true during both the operating
point and the transient, so the node started at 500 V in a test deck.
Fix: the model holds the node with a unit conductance while ``$abstime`` is
zero and integrates once it is positive. The test deck then read exactly
the integral of the frequency offset (5 V after 100 ns of 0.1 GHz).

Phase node held against the carrier
-----------------------------------

A phase node that counts every cycle reaches 16,000 V in a 5 us run, where
the solver's relative tolerance is worth several cycles. The node holds the
excess phase against f0, in cycles, and the carrier phase f0 x t is added in
closed form. In lock the node stays within a fraction of a cycle.

fb edge coincident with a counted oscillator edge
-------------------------------------------------

The model's fb first rose exactly where an output rising edge was counted,
so the cycle count between fb edges depended on interpolation error. The
model now delays fb by half an oscillator cycle (parameter ``lag``).

Static phase error of the behavioural loop
------------------------------------------

The all-behavioural loop at tt settles to -4.46 ps and stays there, while
the linear loop predicts -0.06 ps at 3 us. An open-loop deck of the
behavioural detector and pump gives zero net charge for two 50 ps pulse
edges at the same time, but fb in the loop is a tanh-shaped 32 ps edge, and
the smooth detector fires a few ps earlier on the faster edge. The offset is
a property of the model's input shaping and is well inside the 10 ps
target. It is kept in mind for the model's agreement with the transistors.

Behavioural oscillator left its bias port floating
--------------------------------------------------

In swap decks with the behavioural oscillator, the bias's ivco output had
no load, the operating point failed with a singular matrix at xtop.ivco,
and the transient started with vtune at 0 V. The phase error then grew by
300 ps a cycle. Fix: the swap deck loads ivco with 5 kohm to vss in place of
the core's diode.

Kit settings missing outside signoff
------------------------------------

Swapping in circuits/cp.sp stopped ngspice with ``could not find a valid
modelname`` on xspa0 and xspb0 (sky130_fd_pr__pfet_01v8, w=1920, l=2,
nf=32). Single-device decks at tt loaded w=1000 and failed at w=1050
whatever the finger count. The same deck loads once ``set
ngbehavior=hsa`` is in .spiceinit, which is how signoff runs ngspice
(together with ng_nomodcheck, norefvalue and numdgt=10). In the default
mode the kit's bins are chosen by total width, so every multi-finger device
is modelled differently there, and the missing bin is no fault of the pump. Fix: outside
signoff the bench writes the same settings into its run folder. The swap
rows above that name no signoff run were made before this fix.

Varactor bias too low for the plan's gain
-----------------------------------------

With circuits/bias.sp as first saved, vvar sat at 0.549 V at tt and the
core tuned at 7.2 MHz/V in band 9 (3.1945 to 3.1967 GHz from 0.696 to
0.996 V), so no band reached 3.2 GHz and the tuning run stopped. With the
behavioural bias (vvar at vdd/2) the same core gave 54.7 MHz/V. Later
versions of the bias and core gave 47.7 MHz/V at tt and 136.8 MHz/V at
ss_hot. The bench now stops with the band's range in its message when the
target is more than 0.3 V from the centre tap.

Circuit file saved between the two passes
-----------------------------------------

The lock bench runs the deck twice, first to find the first fb edge and
then with the reference placed 50 ps ahead of it. At ss_hot the oscillator
ran at 3.2006 GHz in the first pass and 3.1701 GHz in the second, so the
phase error grew from 27 ps to 547 ps. Both passes were identical except
for the reference, and a rerun of the first pass gave 3.1704 GHz. The core
had been saved in between. Fix: the bench copies every circuit into its run
folder before the tuning run, and every deck of the run includes the copies.

Quadratic fit read outside its points
-------------------------------------

The lock voltage from the three-point tuning fit was 0.587 V in a band
measured from 0.696 to 0.996 V. The oscillator was then about 3 MHz off, and
the phase error fell by 10 ps a reference cycle from the frequency error
alone. Fix: the bench measures the fitted voltage and takes secant steps
until the frequency is within 0.3 MHz of 3.2 GHz.

Carrier ripple in the charge
----------------------------

With the transistor core, vtune carries a carrier ripple of 5 mV at tt and
25 mV at ss_hot from the varactor current, which is up to 50 fC on the 2 pF
of the vtune node. Charge from point samples at the ends of the window was
then off by a quarter of a typical correction (0.2 to 0.8 pC). Fix: each
node voltage is averaged over four whole oscillator cycles at both ends of
the window. A test case with the ripple at opposite phases at the two ends
reads 0.008 pC from point samples and 0.0845 pC (0.0846 pC expected) with
the averaging.

Detector and pump offset on transistors
---------------------------------------

The loop corrects the 49 ps start on transistors only where the detector
and pump have little offset. The step of the pump output at each reference
edge (cycle-averaged, from 0.4 ns before to 1.0 ns after the edge) gives
the pump's charge against the phase error of that edge. With the circuits
as saved for the final runs, the three corners gave the figures in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_ok
     - Net charge (pC)
     - Phase error, start to tenth cycle (ps)
     - Step at the start (mV)
     - Zero-charge lag (ps)
   * - tt
     - 1
     - 0.204
     - 49.2 to 42.7
     - 2.48
     - about 28
   * - ss_hot
     - 1
     - 0.456
     - 49.1 to -17.6
     - 7.52
     - about -18
   * - ff_cold
     - 0
     - -0.133
     - 49.4 to 67.8
     - -2.21
     - about 71

A pump of 1.33 mA with no offset would step the 5.7 pF node by about
0.2 mV/ps of lag in that window, so 9.8 mV at the start. The slope seen is
about 0.1 mV/ps at every corner, and the zero-charge lag moves by 90 ps
over the corners, well past the specification's 25 ps of static phase
error. At ff_cold fb is late and the pump still takes charge out, so
lock_ok is 0 there. The oscillator also ran 0.6 MHz slower after release
than before it at ff_cold (3.20015 GHz before, 3.19932 GHz at 80 ns).

Earlier versions gave the same pattern. A signoff sim with an earlier pump
gave lock_ok 1 at tt (49.3 ps to 10.9 ps, +0.613 pC, 21.3 mW), and with
the final pump and an earlier bias at ss_hot (+0.0065 pC) and ff_cold
(49.3 ps to 76.9 ps, +0.063 pC, zero-charge lag about 57 ps). Runs in ngspice's default mode
with a copy of the pump whose 1920 um devices were split also corrected an
early fb (-50.7 ps to +15.8 ps) much better than a late one (49.2 ps to
51.4 ps).

Note that lock_ok only checks the sign of the charge, so a run whose phase
error does not move can still pass. The detector and pump benches at every
corner are where the offset must be found, because with the behavioural
pump and the transistor detector the same deck corrected at every corner
(table above).
