.. ----------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
WRAP design failures
=====================

Each entry below is a design failure met while the blocks were built: a value of the architecture that did not work, a bench that showed a fault, or an attempt at a hard figure. Every figure names the bench that made it and comes from the schematic unless it says otherwise. Runs made before the simulator settings entry in section 1 used ngspice's default mode, so their absolute figures differ slightly from what signoff sees.

Simulator and top level
=======================

Own decks ran without the kit's simulator settings
--------------------------------------------------

Cause
   The kit's spinit sets ngbehavior=hsa and ng_nomodcheck, and signoff runs
   every deck that way through SPICE_USERINIT_DIR. The project's own runs
   had no .spiceinit, so ngspice binned a multi-finger device by its total
   width instead of its finger width. The bias then read icp 83 uA in an own
   run and 68 uA under signoff (trim_drift at tt), and a 1920 um pump device
   loaded in one mode only.

Fix
   design/spice.py writes the kit's settings into every run folder that
   signoff has not prepared, and tests/test_kit_spice.py checks it. The bias
   was re-centred in that mode (below).

Parallel runs lost the simulator settings
-----------------------------------------

Cause
   design/spice.py rewrote the run folder's .spiceinit before every run. Two
   runs started together in one folder, so one ngspice could read the file
   while the other run had just emptied it, and ran in ngspice's own mode
   without a message that failed the run. In the first tt run of
   `make pushing` the low supply step ran so, and the held pushing read
   -144.7 MHz/V where the same deck in the kit's mode gives -91.2 MHz/V (extracted core).

Fix
   The file is written only when it differs, through a spare file and a
   rename, and a run whose log says that no compatibility mode was selected
   fails. tests/test_kit_spice.py covers both.

Divider clocked from the loaded buffer output
---------------------------------------------

Cause
   div32 was characterised from ckb (benches/div32_reset), which rests high
   in standby so that every stage holds reset with no current. The first top
   level drove it from ck instead, which also carries clk_out.

Fix
   div32 runs from ckb, which rests high in standby, and clk_out alone loads
   ck. The loop bench at tt locked the same way after the change.


Oscillator core
===============

Kit varactor carries almost no capacitance in transient
-------------------------------------------------------

The first core used sky130_fd_pr__cap_var_lvt slices. Every tt transient of
the core stopped between 4 and 41 ns with ``out of range for cosh`` in the
varactor's charge source, followed by ``timestep too small``. The options
``klu``, ``itl4=100``, ``reltol=1e-4``, gear integration, a 2.5 ps step and a
kit-mirror iref did not help, while ``rshunt=1e9`` let the run finish. A deck
with one varactor (w=5, l=0.5) driven by a 10 mV sine at 3.2 GHz then showed
the fault. Its fundamental current gives 1.05 fF at 1.0 V of gate bias,
where the AC analysis of the same device gives 21.5 fF (and a Q of 2.3 to 5.6
at 3.2 GHz). The transient does not follow the model's charge expression,
so the device cannot tune a transient oscillator in ngspice.

Fix: each slice is an nfet_01v8_lvt inversion-mode varactor (w=32, l=0.5,
nf=8) with source and drain on vtune. Its transient capacitance agrees with
the device charge model (20.7 fF on and 5.2 fF off for w=5, l=0.5 at
3.2 GHz). The drawn block uses this device. cap_var_hvt has the same charge
expression and was not tried.

No fixed tank capacitance in the first sizing
---------------------------------------------

With the varactors replaced by fixed capacitors, the first tt transient ran
at 8.2 GHz with a 3.4 V differential peak. The pair, bank switches, coil
shunt and buffer load came to about 0.25 pF a side, while 2 nH needs 1.24 pF
across the tank at 3.2 GHz. Fix: a 0.79 pF cap_mim_m3_1 across the tank
(1.58 pF a side).

Off bank switches over-stressed
-------------------------------

The bank plates of an off switch were first pulled to vdd. The tank drives
each plate with its full single-ended amplitude, which reached 0.73 V at
ff_cold in band 0, so the plate would reach 2.6 V against a gate at 0 V.
This figure is the measured amplitude added to vdd, not a simulated node.
Holding the plates at the ladder tap t2 (1.08 V at tt) still gave 0.52 to
1.83 V on the plate in the ff_cold band 0 transient. Fix: the plates of an
off switch are held at t1 (0.81 V at tt), and the same transient then gives
0.24 to 1.54 V, so the gate oxide stays under 1.8 V and the junctions stay
reverse biased.

Varactor taps above vvar
------------------------

The first ladder ran from vvar to vss with taps at 1, 0.8 and 0.6 of vvar,
which needs vvar = 1.37 V. The bias cell delivers vvar = vdd/2 (0.9 V at tt)
from an NMOS follower, which cannot reach 1.37 V at 1.71 V. Fix: the ladder
runs from vdd to vss with vvar tied to its vdd/2 node, so the taps keep
0.756, 0.6 and 0.45 of vdd (1.36, 1.08 and 0.81 V at tt) and vvar carries
6 nA at tt. Every tap still reaches the varactors through 1.5 MOhm and
16 pF.

Gain and band width
-------------------

The budget asks for K_vco near 120 MHz/V at lock, 90 to 160 MHz/V over
corners and bands, and bands at least 120 MHz wide at mid range. The slope
of every curve falls above vtune = 1.1 V (to about 40 MHz/V at 1.3 V), and
raising the top tap (attempt 6) did not restore it, so the width and the
gain at lock trade against each other. The attempts are listed
in the following table (schematic, tt). Attempts 1 to 4 ran with a stand-in
buffer load before circuits/cml2cmos.sp existed, and attempts 5 and 6 ran
with cml2cmos and the 36 um pair. The final core (attempt 5 with the 72 um
pair) gives 111 to 159 MHz/V and 108 MHz at tt.

========  ===============================  ===========  ==============  ===========
Attempt   Varactor, taps (V)               Corner       K at 0.85 V     Width b8
========  ===============================  ===========  ==============  ===========
1         w=40, 0.75 / 1.05 / 1.35         tt, b0 only  up to 344       not run
2         w=24, 0.58 / 0.96 / 1.36         tt, b0 only  60 to 124       not run
3         w=32, 0.58 / 0.96 / 1.35         tt           90 to 145       95 MHz
4         w=36, 0.81 / 1.08 / 1.36         tt           124 to 179      119 MHz
5         w=32, 0.81 / 1.08 / 1.36         tt           112 to 163      110 MHz
6         w=32, 0.81 / 1.08 / 1.48         tt           104 to 159      107 MHz
========  ===============================  ===========  ==============  ===========

Attempts 1 and 2 were single-band decks that list the slope between each
pair of control levels instead of the bench's value at 0.85 V.

Attempt 5 is kept. In the final core the bands that reach 3.12 to 3.28 GHz
have K_vco of 122 to 152 MHz/V at vtune = 0.85 V over the three corners, and
the band that is nearest 3.2 GHz at 0.85 V has 128 to 139 MHz/V. The width of
that band is 108 to 113 MHz, about 3 band steps, so the 120 MHz target stays
unmet with a best of 119 MHz (attempt 4, which raised the gain at lock to
147 MHz/V at tt). The locked overlap row is met with at least 63.7 %. Over
all bands K_vco spans 93 to 186 MHz/V, because the gain scales with the cube
of the frequency. Bands 0 to 6 exceed 160 MHz/V at ff_cold, and none of them
reaches the output range at that corner.

Low edge at ff_cold
-------------------

Attempt 3 gave f_low = 3.105 GHz at ff_cold against a limit of at most
3.12 GHz, a margin of 15 MHz. Fix: the tap change of attempt 5 and a larger
fixed capacitance moved it to 3.054 GHz in the final core. The high edge at
ss_hot is 3.358 GHz against at least 3.28 GHz.

Tail margin at ss_hot
---------------------

With a 36 um pair the core in band 15 at ss_hot was started from a 20 mV
differential kick at several tail currents set through iref (30 ns
transients). The oscillation died at 1.71 mA, held about 0.09 V at 2.11 mA
and grew at 2.50 mA, so the critical tail was near 2.1 mA and the 4.06 mA
tail was only about 1.9 times that. This is a transient bracket, not the
bifurcation analysis. Fix: the pair is 72 um (nf=16), which raises gm/Id at
the critical point, and the fixed capacitor went from 0.82 to 0.79 pF to keep
the band plan. The same bracket then decays slowly at 1.32 mA and holds
0.21 V at 1.73 mA, so the 4.06 mA tail is 2.3 to 3.1 times the critical
current.

Supply steps started against the nominal common mode
----------------------------------------------------

Cause
   The first pushing bench kicked the tank with an initial condition of the
   nominal vdd plus and minus 50 mV in every run, also in the runs with the
   supply 30 mV off. The operating point then charged the varactors'
   coupling plates to the nominal common mode, and when the tank returned to
   its own supply the gates followed through the plates and settled back
   through their 50 kOhm resistors over about 40 ns. Read over 14 to 30 ns
   the steps gave -137 MHz/V at tt, and still -91 MHz/V at 150 ns
   (extracted core).

Fix
   The kick sits on the run's own supply. The difference of the two steps
   then settles at -84.2 MHz/V and is within 0.5 % of that from 40 ns on, so
   benches/pushing.py reads the steps over 40 to 60 ns.

Measurement window too short
----------------------------

A 3 ns window after a 6 ns settling time held 8 rising crossings in the
lowest band, and the bench failed as it should. The window is now 4 ns after
5.5 ns of settling, which holds at least 10 cycles at 2.73 GHz.

High edge with the drawn core's wiring
--------------------------------------

The core had no wire loads inside, and its high edge at ss_hot (3.358 to
3.361 GHz on the schematic) is the one that wiring capacitance moves toward
its limit. Before the core was drawn, the wiring was estimated from the
kit's nominal extraction rules: each MIM bottom plate as met3 0.14 um beyond
its top plate over substrate (12.37 aF/um2 and 40.99 aF/um), a met4 trunk of
2 x 80 um a side, eleven met3 stubs of 1 x 8 um, 8 fF a side over the pair
and 5 fF between the trunks. That came to about 29 fF from each output to
ground, 5 fF between the outputs, 7 fF on each varactor gate and 2.3 to
8.1 fF on each bank plate node, and took 58 to 70 MHz off the high edge at
ss_hot. The first extraction of the drawn core held about 83 fF on each
output (20.5 fF of it to the other output and 10 fF to the tail), 23 to
27 fF on each varactor gate and up to 37 fF on a bank plate node, and took
137 to 166 MHz off. The bank plate nodes matter most at the high edge,
because with every switch off the plate node's capacitance sets the bank's
share of the tank.

The attempts are listed in the following table (vco bench, coil with its
temperature coefficient, own runs). The extracted rows use the layout script
of the same revision with the attempt's sizes, drawn and extracted by
``signoff extract signoff/vco_core.toml vco_core`` in a copy of the project.

=======  ==========  ==========  =========  =========  =========  =========
Attempt  Fixed cap   Bank plate  Core       f_high     f_low      Overlap,
         halves      length                 ss_hot     ff_cold    lock
=======  ==========  ==========  =========  =========  =========  =========
1        14.07 um    5.4 um      estimate   3.2878     3.0245     62.1 %
2        13.85 um    5.4 um      schematic  3.3866     3.0801     61.5 %
2        13.85 um    5.4 um      estimate   3.3285     3.0484     62.1 %
2        13.85 um    5.4 um      extracted  3.2498     3.0103     59.1 %
3        13.45 um    5.8 um      extracted  3.2984     not run    56.6 %
4        13.3 um     6.0 um      schematic  3.4965     3.0922     57.0 %
4        13.3 um     6.0 um      extracted  3.3303     3.0198     55.8 %
=======  ==========  ==========  =========  =========  =========  =========

Attempt 1 kept 0.79 pF across the tank in two halves and left the estimated
core 8 MHz over output_high's 3.28 GHz. Attempt 2 met the estimate with
48 MHz but missed output_high on the extracted core by 30 MHz. Attempt 3
came within 18 MHz of the limit, short of the 25 MHz wanted. The overlap
column is the least overlap over the lock window at ss_hot.

Fix (attempt 4): fixed capacitor halves of 13.3 um (0.71 pF across) raise
the whole plan, and bank plates 6.0 um long (65 fF a side for the first bit)
pull the bottom of band 15 back, so the extracted core keeps 50 MHz over
output_high at ss_hot and the schematic keeps 28 MHz under output_low at
ff_cold. The wiring estimate was dropped from the vco bench, which runs the
extracted core through ``--core``. A later layout with less wiring moves
the plan up again, so the extracted rows must be rerun on each revision of
the drawing.

Coil resistance at the res corner
---------------------------------

coil_pi's winding followed the met5 temperature coefficients through its own
resistor model but not the kit's res corner, which raises the met5 sheet
resistance at ss_hot. Fix: each winding half is the kit's
sky130_fd_pr__res_generic_m5, 10 um wide and 724.3 um long. An operating
point deck on the corner headers reads 2.010 ohm a half at tt and 27 C,
3.179 ohm at ss_hot and 1.205 ohm at ff_cold, which is 18 % over tt at
125 C and 21 % under tt at -40 C. The corner moves both the sheet resistance
(0.0275 to 0.032 ohm/sq at res high) and the line width. Note that ngspice
ignores the model's tref with a warning, so its coefficients apply about
27 C and not 30 C.

With the 5 um mirror diode (tail 40 times the reference) the tank analysis
gave a tail_over_hopf of 1.638 at ss_hot. That is a 3.94 mA tail against a
worst Hopf current of 2.403 mA (band 15 at 0.35 V, R_t = 168.6 ohm at
mid-tune). The earlier estimate of about 1.83 scaled the schematic core's
2.164 by the winding resistance alone. The run was made on the extracted
core, which lowers band 15 at mid-tune from 2.790 to 2.714 GHz and so
lowers R_t as well. The extracted core was not run with the old winding, so
the split between the two causes is not measured.

The mirror diode was then narrowed, with l = 0.3 um kept for flicker noise.
The attempts are listed in the following table (``signoff sim
signoff/wrap.toml vco_design``, extracted core, 100 uA into iref). The
ff_cold column is the averaged amplitude that stopped the run.

=======  ========  ===========  ===========  ==========  ==============  ==============  ==========
Attempt  Diode w   Tail ss_hot  Hopf worst   Tail over   kbm_frequency   kbm_frequency   Amplitude
                                             Hopf        ss_hot          tt              ff_cold
=======  ========  ===========  ===========  ==========  ==============  ==============  ==========
1        5 um      3.936 mA     2.403 mA     1.638       0.628 %         not run         not run
2        3.75 um   5.475 mA     2.406 mA     2.276       0.827 %         0.979 %         2.471 V
3        4.1 um    4.943 mA     2.405 mA     2.056       0.758 %         not run         2.398 V
4        4 um      5.07 mA      2.40 mA      2.114       0.764 %         1.062 %         measured
=======  ========  ===========  ===========  ==========  ==============  ==============  ==========

Attempt 2 meets the tail margin with room, and on the extracted core the vco
bench gives an f_high of 3.3123 GHz at ss_hot (3.3302 GHz before) and an
f_low of 3.0058 GHz at ff_cold, with a least overlap over the lock window of
55.2 % at ss_hot. The core bench gives a core_high of 3.3116 GHz at ss_hot.
The larger swing moves the averaged frequency away from the transient, so
kbm_frequency at tt (band 0, tail 5.53 mA, 1.64 V peak) sits 0.02 % under
its 1 % limit.

At ff_cold the res low corner raises R_t, and at attempts 2 and 3 the tank
analysis stopped because the averaged amplitude (2.471 V differential peak
at attempt 2) lay beyond the 2.337 V span of its capacitance law, so
tail_margin, kbm_frequency and kbm_amplitude had no value there. Attempt 4
keeps a 4 um diode (tail 50 times the reference) and sweeps the laws to
3.0 V at the same 13 V/ns slew. At ff_cold it then gives a tail margin of
15.6, kbm_frequency 0.455 % and kbm_amplitude 5.52 %, but at tt the larger
swing takes kbm_frequency to 1.062 % in four bands (0.979 % at attempt 2
with the narrower sweep, 1.059 % with the wider sweep at the faster slew),
so the averaging prediction loses accuracy as the swing grows. With attempt
4 the model bench's cold start at tt also stalled its time step at 468.55 us
of simulated time, in the CI run of that revision and again alone. The swing at ff_cold is about 1.2 V on
each output about vdd, and the voltage across the pair's gate oxide is not
checked. A tail that follows the tank loss, or an amplitude loop, would hold
the margin at ss_hot without that swing at ff_cold. Until it is built, the
winding keeps its own temperature model without the res corner and the
5 um diode (tail 40 times the reference), and the res corner stays open on
the pending list (coil_res_corner).

Averaged frequency on the extracted core
----------------------------------------

Cause
   On the extracted core with the 5 um diode, vco_design at tt gave a
   kbm_frequency of 1.347 % in five bands (``signoff sim signoff/wrap.toml
   vco_design --corner tt``), against 0.91 % on the schematic core. The
   averaged frequency was high in every band, most where the bank is off.
   A transient of band 0 at tt with the coil's current sensed showed that
   the core carries 1044 fF at the fundamental in oscillation, while the
   ramp law averaged at the same amplitude gives 1021 fF, and a sinusoidal
   drive with the common mode held gives 1023 fF. The difference is the
   outputs' common mode, which moves by 0.21 V at twice the frequency on
   the coil's centre tap while the ramp holds it. The single-ended varactor
   and bank capacitances turn that motion into fundamental current. The
   drawn wiring on the bank plates and the tail made the share larger.

Fix
   vco_design drives the core and coil with a floating differential
   sinusoid at the averaged amplitude and frequency, takes the coil's own
   current out, and averages the frequency again with the core's
   first-harmonic capacitance from that drive (twice, the second at the
   first one's frequency). The same drive reproduces 1043.7 fF at band 0.
   kbm_frequency at tt is then 0.247 % (``signoff sim signoff/wrap.toml
   vco_design --corner tt``, extracted core), 0.086 % at ss_hot and
   0.278 % at ff_cold, with kbm_amplitude at most 12.2 %. The
   ramp-only prediction at 1.347 % is the failing case the row was seen to
   catch.

Planted pump replica fault at ff_cold
-------------------------------------

Cause
   The faults check of the CI run of a3a29d5 failed on rrep_half_length (R_rep
   at half length, so pump trim picks about twice the pump current). In the
   faulted copy bandwidth went from met to missed at tt (3.353 MHz) and
   ss_hot (3.201 MHz). At ff_cold, with the extracted core, the trim search
   left its range and calibration ended with cal_fail at band 11, so lock
   never rose. The model bench then stopped on "no rising edge" without a
   bandwidth, and signoff counts a run without a value as undecided.

Fix
   The logic had caught the fault: it stopped calibration with cal_fail set
   and never enabled the detector. The model bench now decides how a bounded
   cold start ended (model_measure.cold_outcome): locked, or failed with
   cal_fail high and the detector off at the end of the run. Any other ending
   is undecided and the bench fails. After a failed calibration the loop is
   open, its gain is zero at every frequency, and the bench prints bandwidth
   0 MHz with cal_fail 1; the rows that need a lock get no value. The
   faulted copy at ff_cold (signoff sim of the model bench, 2026-12-22) then
   ended with cal_fail 1, trim held at its reset code 0, band 11, and
   bandwidth 0 MHz, a miss. No row, gate or fault definition changed.

Oscillator tank model and averaging
===================================

Start-up by initial condition across the coil
---------------------------------------------

The first transients started the oscillator with an ``.ic`` of plus and minus
0.15 V on outp and outn. The operating point then holds that voltage across
the coil, which sets about 75 mA in each winding half. The run diverged within
a few nanoseconds and stopped in the varactor's charge expression ("out of
range for cosh"). This was seen on a draft core with cap_var_lvt varactors,
run before circuits/vco_core.sp existed. The transient now starts from the
symmetric operating point with a 2 mA, 100 ps current pulse between outp and
outn. It ends 20 ns before the measured window, whose settling check stays
under 0.7 % at every corner.

Time step too small in one transient
------------------------------------

On the same draft core one transient stopped at 14.55 ns with "timestep too
small" at node iref, in both runs of it. The runs passed with reltol = 1e-4,
with xmu = 0.45 and with a 2.5 ps maximum step. Every deck of the analysis
now runs at reltol = 1e-4 with trap integration.

Averaged frequency, attempt 1: slow capacitance ramp (miss)
-----------------------------------------------------------

C_t(v) was first taken from a falling and a rising ramp of the differential
voltage of plus and minus 2.6 V with 2 ns legs. At tt every one of the 21
cases missed the 1 % limit, with the averaged frequency between 1.2 % and
2.2 % below the transient. The ramp's capacitance at zero stood 33 to 46 fF
above the core's AC capacitance at the operating point, in every band.

The cause is the varactor bias. Each varactor gate is fed through 50 kOhm,
which with its 600 fF coupling capacitor recharges in about 37 ns, and the
10 ns ramp lets part of that charge move. The slow ramp then reads part of
the coupling capacitance as tank capacitance, which the oscillation at
3.2 GHz never sees. The bank's 40 kOhm pull-ups add to it in the bands with
switches off. On a later revision of the core the same slow ramp, rerun for bands 0 and
15 and for band 8 at 0.35 V, gave errors of -1.88 %, -0.99 % and -1.43 %,
and the ramp's capacitance at zero stood 31 to 46 fF above AC.

Fix: legs of 0.2 ns (a 1 ns ramp). The ramp's capacitance at zero then agrees
with AC within 1.5 fF, and at tt the worst error fell to 0.20 % with a global
fit of the coil.

Averaged frequency, attempt 2: local coil fit (met)
---------------------------------------------------

A single fit of omega C - 1/(omega L) over 2.2 to 4.8 GHz leaves a
susceptance error worth up to 0.1 % of frequency inside the bands and
0.25 % at the lower end, because the winding resistance of the pi model
does not follow that law. The coil is now fitted over plus and minus 12 %
of each band's frequency. On the same tt data the errors moved
from -0.01 to 0.20 % with the global fit to 0.05 to 0.28 % with the local
one. The local fit is kept because it reproduces the coil exactly, and the
earlier agreement was in part a cancellation.

Averaged amplitude is low by 4 to 10 %
--------------------------------------

At every corner the averaged amplitude is below the transient by 4 to 10 %
(worst 9.8 % at ff_cold in band 6, inside the 15 % limit). At tt the mean
tail current in the transient equals the DC tail within 1 %, so the bias
point is not the cause there. At ff_cold the mean tail rises by up to 16 %
in the bands of largest swing. The DC current law saturates at half the tail
current (2.1 mA at tt), while in oscillation the common source node swings
at twice the frequency and its capacitance adds current to the conducting
side. A law taken from the mean of the 0.2 ns ramps, where that node is
charged at the peak rate all the way, overshoots instead (1.411 V against
1.352 V in band 0 at tt on an earlier revision of the core, +4.4 %). The DC
law is kept, as a conservative estimate of the swing.

Tail margin at ss_hot, tank analysis
------------------------------------

An earlier run of the tank analysis at ss_hot, with an ideal 100 uA into
iref, gave a tail of 4.07 mA and a worst Hopf current of 2.01 mA (band 15,
all bank switches on, R_t = 262 ohm), a ratio of 2.03 against the
specification's 2, and 2.25 with the bias block's 111.8 uA. A tail of at
least 4.6 mA was then recommended to the core.

The last recorded run gives 3.18. That is vco_design at ss_hot in the CI run
whose results the README gives (tail_over_hopf 3.18, schematic, 100 uA into
iref). ``signoff sim signoff/wrap.toml vco_design --corner ss_hot`` on the
same schematic gives 3.183, with a tail of 3.98 mA and a worst Hopf current of
1.25 mA (band 15, R_t = 264 ohm). The tank loss is nearly the same as in the
earlier run, so the change lies in the pair's measured law, and the 2.03 is
no longer the design's figure. The coil's winding resistance is still fixed
over temperature, so this margin does not yet include the coil's loss at
125 C.

Coil loss at 125 C
------------------

coil_pi's winding resistance was 4.02 ohm at every temperature, while a
top-metal winding gains about a third by 125 C. Fix: the winding resistance
follows the kit's met5 coefficients (TC1 3.5e-3/K and TC2 -7.5e-7/K^2 about
30 C), 4.02 ohm at 27 C, 5.39 ohm at 125 C and 3.05 ohm at -40 C. At ss_hot
R_t in band 15 at mid-tune fell from 264 to 206 ohm. The tail was not
re-sized, because the final core still holds 2.31 with the bias block's
107.1 uA and 2.16 with 100 uA into iref (make vco-design at ss_hot, tail
4.25 mA, worst Hopf current 1.839 mA). The schematic's high edge at ss_hot
fell by 3 MHz (3.361 to 3.357 GHz).

Hopf current at mid-tune only
-----------------------------

vco_design took the Hopf current of each band at 0.47 of vdd alone. The
lowest tuning point gives the lowest frequency and so the lowest R_t of a
band, and at ss_hot band 15 at 0.35 V needs 1.839 mA against 1.772 mA at
mid-tune, 4 % more (make vco-design at ss_hot, final core). Fix: every band
is analysed at five tuning points from 0.35 to 1.35 V, the worst of the 80
Hopf currents sets tail_over_hopf, and a transient whose amplitude moves by
more than 1 % is run again to 120 ns and fails the bench if it still moves.


Drawn core layout
=================

Gate pads under the metal 1 minimum
-----------------------------------

The kit generator's single 0.29 x 0.23 um gate pad is smaller than the
0.083 um2 metal 1 minimum, which gave 53 errors in the KLayout deck and 159
in Magic. The script straps the top and bottom pads of every finger, except
on the 0.5 um varactor gates, whose pads are large enough alone.

Via 1 on narrow drain and source strips
---------------------------------------

Via 1 on the 0.23 um drain and source strips broke Magic's via enclosure
rules (816 errors). Metal 1 is widened to the via and 0.06 um past it along
each strip.

Output wiring of the first drawing
----------------------------------

With the generator's full top-plate contact on every MIM and the output bus
on metal 5 over the plates, outp extracted 229 fF and band 0 fell 6.5 % at
tt. Each top plate is now contacted along a 2 um outer strip (1.6 um broke
the MIM contact width rule), and the output bus is a metal 4 column built
from those contacts, which brought outp to about 90 fF. Magic counts the
top plate to bottom plate coupling of each MIM as wiring as well; it is in
parallel with the capacitor and moves the high edge by 0.5 MHz.

MIM width limit
---------------

The generator refuses a MIM wider than 30 um, and its stacking option left
a floating metal 4 spine. The wide bank capacitors are drawn as units no
wider than 17.3 um with their bottom plates joined on metal 3, which LVS
merges.

Half-length drain and source strips
-----------------------------------

Shortening the switch drain and source metal to half of each finger gained
20 MHz at the high edge, but left the other half on local interconnect, about
3 ohm more a side on XSb3, which a capacitance-only extraction cannot see.
It was reverted. The straps run along the finger ends instead, which gains
6 MHz with no added resistance. The first try also swapped the anchor signs
and left the drains open, which LVS caught.

Spacing and shorts while drawing
--------------------------------

The fixed capacitor crossing lines sat 0.21 um from the other line's via 4
pad and left a 1.58 um metal 5 sliver; they are now 1.7 um apart with the
tab extended. A switch plate line 0.15 um inside the edge of a three-unit
plate broke the metal 3 rule and moved 0.55 um inside. Routing XRg3's far
end on metal 4 shared a column with XRb2's line and shorted f3 to the bank
inverters in LVS, so it was reverted.

Core bench bottom level not settled
-----------------------------------

The core bench held 0.35 V for 9.5 ns after a 1 V step, and the control's
mean was still 10 mV high, because the filter resistance and the varactor
channels give a time constant near 3 ns. The top level now comes first, from
the operating point, and the bottom level is held 28 ns.

Runs on a layout being redrawn
------------------------------

An ss_hot run found no oscillation while the layout was being redrawn in the
same tree, and two ``make layout`` runs removed each other's run folders.
Figures of the drawn core come from runs on a fixed revision of the script,
each in its own folder.

Divider and buffer
==================

Every figure below is from the schematic (kit transistors, junction areas,
estimated wire loads) in ngspice, with a 0.4 V differential peak sine
(0.2 V each side about vdd) through 200 Ohm each side, 50 fF of clk_out
load on ck and div32 on ckb. f_max is the highest input frequency at which
the first tspc_div2 divides by two and the second divides its output by two,
every cycle of a 32-cycle window, found by benches/div_first_stage.py.

Latch held the buffer against the input
---------------------------------------

Cause
   The first buffer had a latch at a quarter of the input inverters
   (p 1 um, n 0.5 um, both 0.15 um long). With 0.2 V at each input the
   input inverters could not flip it, so ck toggled on some input cycles
   only and the divider saw roughly a third of the clock.

Run
   div_first_stage at tt: f_max 3.225 GHz (attempt 1 of the f_max target).

Fix
   Latch cut to 0.42 um devices, later lengthened to 0.6 um.

ck driver too weak for clk_out at ss_hot
----------------------------------------

Cause
   A three-inverter chain with an 8/4 um driver could not pull 55 fF on ck
   rail to rail in 139 ps. At 3.6 GHz ck swung only 0.47 to 1.62 V, while the
   lightly loaded ckb was full swing.

Run
   div_first_stage at ss_hot: f_max 4.025 GHz with ck not full swing at
   3.6 GHz. After the chain was made four stages with a 16/8 um driver, ck
   was full swing but the input stage dropped edges above 3.6 GHz (ck at
   3.692 GHz for a 3.7 GHz input), so f_max was 3.6 GHz with no margin
   (attempt 2).

Fix
   Buffer first stage doubled to 8/4 um, coupling capacitors to 8 x 8 um
   (128 fF), latch lengthened to 0.6 um. In tspc_div2 the stacked input
   pull-up went from 1.5 to 2.5 um, the evaluate n devices from 1 to 1.5 um,
   the output pull-up from 1.5 to 2.5 um behind a 3 um reset device, and the
   q inverter from 1/0.5 to 1.5/0.75 um. f_max became 4.675 GHz at ss_hot,
   6.225 GHz at tt and 7.4 GHz at ff_cold (attempt 3).

Buffer stuck at ss and -40 C
----------------------------

Cause
   At ss, -40 C and 1.71 V (a crossing of the specification's ranges, not a
   sign-off corner) the gain of each inverter at 3.2 GHz fell to about 1.3.
   The rectified swing moved the mean of the third stage 0.3 V below its trip
   point, and ck stayed between 1.69 and 1.73 V, so div32 never counted.

Run
   div32_reset at ss, -40 C, 1.71 V: fb never rose after release.

Fix
   lvt n devices in every buffer inverter and in the latch, and a
   switched 19 kOhm feedback resistor around the second and third stages, so
   that each stage keeps its own mean at its trip point. With this the
   figures were as in the table below (attempt 4, the design kept).

The kept design gives the following first-stage figures.

========================  ========  ========  ========  ============
Figure                    tt        ss_hot    ff_cold   ss, -40 C
========================  ========  ========  ========  ============
f_max (GHz)               6.9       5.0       8.175     4.05
cml2cmos current (mA)     1.75      1.63      2.00      1.25
first stage (mA)          0.108     0.106     0.111     0.097
========================  ========  ========  ========  ============

At ss_hot the first stage is now the limit. The buffer stays full swing at
5.1 GHz, where the divider no longer divides.

Reset release next to a clock edge
----------------------------------

Cause
   The first reset bench released rst 3 ps after a ck rising edge. The reset
   devices turn off before rst reaches mid supply, so the chain took that edge
   as its first, and first_edge_cycles (counted from the mid-supply crossing
   of rst) read 31. The chain itself was right, because fb rose on the 32nd
   edge that it saw.

Run
   div32_reset at tt with the release at 5.1 ns. A sweep of the release over
   one ck period at tt read 31 for releases 3 to 27 ps after a ck edge and 32
   from 52 ps after an edge to 23 ps before the next. At ss_hot it read 31
   for releases 12 and 26 ps after an edge and 32 from 45 ps after.

Fix
   The bench releases rst 164 ps after a ck edge at tt (260 ps at ss_hot),
   away from that window. The design was not changed, because an
   asynchronous release always leaves a window of one clock edge.


Detector, loop filter and bias
==============================

Bias stuck at 3.5 uA at ss and -40 C
------------------------------------

The first start-up injector was an NMOS from the PMOS diode node (p2) to the
NMOS diode node (n1). At ss, -40 C and 1.71 V to 1.72 V it clamped p2 to n1
at about 0.64 V, which sits below the sense device's threshold, so the sense
never released the injector. The core held a second operating point and ivco
read 3.5 uA instead of 55 uA. The run was benches/bias_dc.py at ss_hot, in the
supply sweep at -40 C (ivco_min_ua = 3.52). The injector now pulls p2 to vss,
so the PMOS mirror turns fully on and n1 rises well past the sense threshold.
The same sweep gives ivco_min_ua = 54.5 with no hysteresis between an upward
and a downward supply sweep.

Kit model bin with a negative Pclm
----------------------------------

PMOS and NMOS of 0.42 um by 20 um (the start-up pull-up, and later the vvar
sink) fall in a bin of the ss models whose Pclm is negative, and ngspice stops
with a fatal parameter error. The benches at tt passed and only ss_hot showed
it. Both devices are now 0.6 um wide, outside that bin.

Reset delay of 150 ps
---------------------

The budget asks for a reset delay of about 150 ps. The first cut had three
inverters in the reset path and gave a 388 ps pulse in lock at tt. With one
inverter and upsized latch gates the loop from the later output to both
outputs falling still took 288 ps at tt. The flip-flop reset and the AND alone
exceed 150 ps, so no delay element is used. The final detector, with the reset
taps described below, gives pulses in lock of 337 ps at tt, 439 ps at ss_hot and 253 ps at
ff_cold (445 ps at ss and -40 C). The pump noise and
spur estimates must use these widths in place of 150 ps.

Gain near zero phase
--------------------

The AND of the two outputs loads each latch output with a gate whose Miller
capacitance depends on the other side's state, so the later flip-flop is
slower by up to 10 ps than the earlier. The transfer then steepens near zero.
Three attempts were recorded with benches/pfd_gain.py at tt, each giving the
slope over plus and minus 10 ps (gain_near_zero) against the slope over plus
and minus 500 ps (gain) and the pulse in lock:

.. list-table::
   :header-rows: 1

   * - Reset AND
     - gain_near_zero
     - gain
     - min_pulse_ps
   * - NAND2 on the latch outputs
     - 1.190
     - 1.028
     - 290
   * - NOR2 (1/2 um) on the isolating inverters
     - 1.043
     - 1.003
     - 399
   * - NOR2 (1.5/4 um) on dedicated 0.5/1 um taps
     - 1.069
     - 1.005
     - 337

The third is kept, because it trades 47 ps of pulse width for most of the
linearity. At ss_hot it gives 1.062 and at ff_cold 1.073. The remaining
steepening is under 1.6 ps at 50 ps of phase error, and the model must fit the
detector gain near zero rather than take it as 1.

Detector load of 10 fF a line
-----------------------------

The detector was first sized for the estimated 10 fF of pump input on each
line. The pump netlist on disk drives one 40 um NMOS and one 80 um PMOS switch
gate from each of up, upb, dn and dnb, about 0.25 pF a line. The drivers are
now 8/16 um behind an isolating inverter, and the bench loads every line with
kit transistors of the pump's switch sizes. The up/upb skew went from 25 ps to
0.7 ps at tt after trimming the pass gate against the inverter. It is 7 ps at
ss_hot, 10 ps to 18 ps at ff_cold and 21 ps at ss and -40 C, because the pass
gate and the inverter do not track over process. A weak cross-coupled pair
between the two phases was tried at tt and ss, -40 C and made the skew worse,
so it is not used.

The pump netlist itself cannot be instantiated yet, because one of its PMOS
devices (w = 1920, nf = 32) has no model bin and ngspice stops.

Varactor bias loaded by the oscillator's ladder
-----------------------------------------------

vvar was first a 450 kohm over 450 kohm divider of vdd. The oscillator's
varactor bias ladder is about 330 kohm to vss, which would have pulled vvar
from 0.9 V to about 0.54 V. The divider is now 1 Mohm over 1 Mohm, buffered by
an lvt NMOS amplifier and an NMOS follower that sources the ladder current.
At tt vvar reads 0.888 V into the ladder, and a 1 uA load step moves it by
10 mV and it recovers within 1 us with no ringing.

Varactor taps after the split
-----------------------------

Once the ladder left vco_core and the bias block's vvar driver was removed,
each 1.5 Mohm tap filter also sees the ladder's own resistance, so the taps'
time constant rose from 27.6 to 31.6 us and vvar_settle from 168 to 188 us
at tt (218 to 243 us at ss_hot), still under the 327 us wait. The tap nets
in wrap_top are named var_f1 to var_t1, because wrap_top already has a port
t1 (a preset tap code bit) that the varactor tap would have shorted.

Bias currents over temperature
------------------------------

The beta multiplier holds gm constant, so its current rises as mobility falls.
At 1.71 V to 1.89 V ivco spans 67.5 uA to 146 uA over -40 C to 125 C at tt,
54.5 uA to 117 uA at ss and 90.4 uA to 198 uA at ff. At the named corners the
spread is small (99.6 uA at tt, 112 uA at ss_hot, 94.4 uA at ff_cold) because
process and temperature partly cancel. The outputs are not trimmed. The
oscillator tail and the pump's unit current scale with these figures.

Filter resistors over temperature
---------------------------------

The loop budget takes R at plus and minus 14%. The res_high_po body has
a positive temperature coefficient, so R1 reads 3.226 kohm at ss_hot (+19.5%)
and 2.252 kohm at ff_cold (-16.6%) in benches/filter_ac.sp. The zero moves to
276 kHz and 497 kHz. The second pole moves with it, because C1/C2 is fixed.
The phase margin computed from the three measured time constants, with the
crossover trimmed to 2 MHz, stays at 66 to 67 degrees (no loop simulation). The model must take R1 from this
bench and not from the budget's spread.

Bias outputs slow after wake
----------------------------

The outputs are switched off at their drains in standby so that the mirror
gates stay on the core. When en rises the three drains fall by about 0.9 V and
kick the core's PMOS gate node down through the output gate-drain
capacitance. At tt ivco overshot to 136 uA, 35% high, and took 0.53 us (125 C)
to 0.79 us (-40 C) to come within 5% of its DC value, in the wake step of
benches/bias_dc.py. A 40 uA intermediate branch driving the output gates was
tried and gave 21% more current than the core ratio, 6.3% to 8.9% supply
sensitivity and no faster wake (170 ns to 280 ns, with a failed settle at
ss and -40 C), so it was dropped. The kept fix is a 40 fF plate from the core
node to an inverted copy of en, which cancels most of that charge, with the
1.9 pF filter plate on the core node removed so that the core recovers
faster. Wake to within 5% now takes 185 ns to 242 ns at tt, 13 ns to 223 ns at
ss_hot and 204 ns to 212 ns at ff_cold, over -40 C and 125 C. The bias should
therefore be enabled at least 0.25 us before the oscillator tail at wake.

Reset skew for the pump offset
------------------------------

With the new up switch pair the pump still needed an up pulse 7 ps to 21 ps
longer than dn for zero net charge (``benches/pump_offset.py``, all corners,
0.6 V to 1.1 V). The dn reset pull-up (XQBDpa) is now 3 um and qb_u carries
a 1/0.4 um gate load (XQBUc), which moves the zero-charge phase error by
about 11 ps at tt.
The switch drivers now see 120 um of lvt PMOS gate at l = 0.35 on up and
upb and 120 um of lvt NMOS gate on dn and dnb, and ``benches/pfd_gain.py``
loads each line that way. The skew moves with the corner (17 ps to 23 ps
for the 1/0.6 um load) and the pump's own offset does not follow, so no
single load centres every corner. A qb_u load of
1/0.6 um centred tt (-4.2 to 3.1 ps) and gave -14.2 ps at ss_hot and
-16.6 ps at ff_cold, so the smaller load is kept.


Charge pump
===========

Every figure below comes from ``benches/cp_codes.py`` on the schematic of
``circuits/cp.sp``, or from its pulse deck run on a variant of that netlist,
with a stand-in filter of kit devices at the budget's values because
``circuits/loop_filter.sp`` did not exist yet.

PMOS unit too weak for the up current
-------------------------------------

Cause
   The first PMOS unit (60/1) needed a source-gate voltage of 1.19 V at
   83 uA and left too little drain headroom. At tt the up current at code 8
   was 1.07 mA against 1.33 mA for dn.

Fix
   The PMOS unit is 240/2 (moderate inversion, Vsd,sat near 0.25 V). Up and
   dn now agree within 1.2 % at mid range at every corner.

Series enable switch in the bias copy
-------------------------------------

Cause
   The NMOS copy feeding the PMOS diode had a series enable switch. Its
   12 mV drop cut the copy from 83 uA to 61 uA at tt because the 20/1 unit
   sat near weak inversion.

Fix
   Every copy and segment is gate switched (transmission gate to the bias
   line, pull-down or pull-up when off), and the NMOS unit is 40/2.

Forced output loaded by the pump sources
----------------------------------------

Cause
   With the sources left on under force, their output conductance loaded
   the amplifier to a gain near 10, and the amplifier had to supply the whole
   offset current. At tt the forced output missed its tap by up to -33 mV and
   the offset was 0.107 V against I_unit x R_rep = 0.224 V.

Fix
   The sources are off while force is asserted, each offset current has a
   matched return copy on the amplifier output, and each input pair has two
   units of tail. At tt the offset is now 0.215 V and the forced output is
   within 12.1 mV of its tap.

Output range at ss_hot (three attempts)
---------------------------------------

The range is where up and dn each stay within 5 % of their own value at
0.8 V and within 5 % of each other, at code 8. The requirement is 0.35 to
1.35 V at ss_hot.

.. list-table:: Attempts at the output range
   :header-rows: 1

   * - Attempt
     - Circuit
     - Range at ss_hot
   * - 1
     - Sources at L = 1, transmission-gate switches on both sides
     - 0.417 to 1.278 V
   * - 2
     - Sources at L = 2
     - 0.322 to 1.346 V
   * - 3
     - dn switches are lone lvt NMOS, which saturate near the top and
       cascode the sink
     - 0.298 to 1.423 V

Attempt 3 meets the requirement, with 0.298 to 1.423 V at ss_hot and 0.267
to 1.508 V at tt.

Trim step on the 12.5 % limit
-----------------------------

Cause
   With exact unit segments the 8 to 9 unit step is nominally 12.5 %, and
   at ff_cold it measured 12.502 %.

Fix
   The binary segments are 0.98 of a unit, so that the first step is
   12.25 % nominal. Code 8 (16 units) is unchanged, and the span is 3.71 : 1
   at tt.

Charge imbalance of lock pulses (open)
--------------------------------------

Equal 150 ps up and dn pulses every 10 ns, from matched kit-inverter
buffers, should leave no net charge. The bench prints the net charge of one
cycle as an equivalent time at code 8 (``lock_offset_v80_ps``).

.. list-table:: Attempts at the lock-pulse charge balance (tt, 0.8 V)
   :header-rows: 1

   * - Attempt
     - Circuit
     - Net charge per cycle
   * - 1
     - up switch NMOS of standard Vt, no compensation
     - -64 fC (-48 ps)
   * - 2
     - up switch NMOS lvt and as wide as the dn switch, half-size
       compensation devices on out
     - -29 fC (-22 ps)
   * - 3
     - attempt 2 with a PMOS added to the dn switch, or with 10 pF instead of
       2 pF on the dummy node
     - -25 fC and -29 fC (no real change)

A fourth run added dummy gate load to dn and dnb only, and gave -13.8 fC
(-10.5 ps) at tt. Balancing all four phases to 120 um of lvt NMOS and 120 um
of PMOS gate each gave -32.4 fC instead. The balance is this sensitive to
the phase edges, so neither was kept. A fifth run replaced the up
transmission gates with a source-coupled PMOS pair, to match the NMOS dn
pair, and gave -107 fC (-82 ps) at tt and -154 fC at ss_hot, because the
PMOS sources leave saturation while the phases cross. It was not kept.

Runs with one side pulsing alone show the asymmetry. At tt and 0.8 V the up
side delivers 141.6 fC per 150 ps pulse (107 ps at 1.317 mA) and the dn side
199.6 fC (150 ps at 1.331 mA). The dn pair is source coupled, so it keeps
its current until its phases cross, while the up NMOS has its source on out
and turns off as soon as up falls below out plus its threshold.

Attempt 2 is kept. At ss_hot it gives -91 ps at 0.8 V, and at the range ends
it reaches +61 ps (0.35 V) and -101 ps (1.35 V) at tt. This alone exceeds the
15 ps budget for static phase error and the specification's 25 ps limit, so
the fault stays open. The cause is not yet isolated. Neither the dummy node
nor the symmetry of the switch types moved it, while the gate loads of the
phases did. The likely cause is the edge timing of the four phases together
with the break windows on the source nodes, whose capacitance is several pF.

Source device past the model bins
---------------------------------

Cause
   The 8-unit PMOS segments (xspa0, xspb0) were single instances of
   1920 um in 32 fingers. The kit's pfet_01v8 bins end at 1000 um of total
   width whatever the finger count, so any deck without HSPICE-compatible
   parsing stopped with "could not find a valid modelname". The code bench
   wrote its own .spiceinit with that mode and never saw it.

Run
   The loop swap decks at tt, with circuits/cp.sp in place of the
   behavioural pump.

Fix
   Each segment is two repeated instances of 960 um in 16 fingers, the same
   device.

Up switch with its source on out
--------------------------------

Cause
   The lock-pulse imbalance above came from the up switch. Its lvt NMOS has
   its source on out and turns off as soon as up falls below out plus a
   threshold, and its PMOS has its source on ps, about 30 mV above out, so
   it conducts only near the end of the upb ramp. With the detector in
   place (``benches/pump_offset.py``) zero net charge needed fb late by
   55 ps to 111 ps at 0.85 V and 1.1 V over the corners, and the gain was
   120 to 141 uA/rad against the ideal 212 uA/rad.

Fix
   The up side is a source-coupled lvt PMOS pair (80/0.35 um) on ps, driven
   by upb to out and by up to dum, like the dn pair on ns. Each half-size
   compensation device has a copy on dum, so that both phases of a pair
   carry the same gate load. The attempts and the results at every corner
   are in the offset record.

Note that the equal-pulse figures (``lock_offset_v*_ps``) of
``benches/cp_codes.py`` use 2/16 um inverter stand-ins for the detector.
Since the up phases now carry about 0.35 pF against 0.15 pF on the dn
phases, the stand-in edges differ by side and these figures (-63 ps at
0.8 V and tt) no longer predict the offset in lock. The figure that counts
is ``offset_worst_ps`` of ``benches/pump_offset.py``.


Detector and pump offset in lock
================================

Every figure below comes from ``benches/pump_offset.py`` on the schematics
of ``circuits/pfd.sp``, ``circuits/cp.sp`` and ``circuits/loop_filter.sp``.
The bench drives the detector from kit-inverter buffers at 100 MHz, with
20 fF on ref and on fb, and runs the pump at code 8 into the filter started
at the control voltage. The net charge of a cycle is taken from the filter
plates (C x V, cycle averaged) after one cycle of settling at each phase
error. The phase error is measured at the detector pins, so that a skew of
the input buffers does not enter the result. The offset is the phase error
of zero net charge (positive when fb must be late), and the gain is the
average current per radian of phase error, ideally 1.33 mA / 2 pi =
212 uA/rad.

Zero-charge offset of 55 ps to 111 ps
-------------------------------------

Cause
   With equal up and dn pulses the dn side delivered about 40 ps more charge
   than the up side. The up switch was an lvt NMOS with its source on out in
   parallel with a PMOS whose source (ps) sits only about 30 mV above out.
   The NMOS turned off as soon as up fell below out plus its threshold, and
   the PMOS conducted only near the end of the upb ramp, while the dn pair is
   source coupled and keeps its current until its phases cross. The slope
   was also low, because the added time of the wider pulse fell inside the
   slow switch transitions.

Fix
   The up side is a source-coupled lvt PMOS pair on ps, driven by upb (to
   out) and up (to dum), like the dn pair on ns. The half-size charge
   compensation devices have copies on dum, so that both phases of a pair
   carry the same gate load. Most of the remaining offset is taken up by a
   skew of the detector's reset, which ends up later than dn.

The following table gives the attempts, each run at tt and 0.85 V unless
noted.

.. list-table:: Attempts at the lock offset
   :header-rows: 1

   * - Attempt
     - Circuit
     - Offset (ps)
     - Gain (uA/rad)
   * - 0
     - Pump and detector as found
     - 58.6
     - 137
   * - 1
     - Up transmission gates replaced by an lvt PMOS pair of 160/0.35 um
     - 19.9
     - 172
   * - 2
     - Attempt 1 with dum-side compensation devices and gate-only loads that
       give all four phases the same PMOS and NMOS gate (about 0.8 pF a line)
     - -478
     - 106
   * - 3
     - lvt PMOS pair of 80/0.35 um with dum-side compensation devices
     - 17.0
     - 176
   * - 4
     - Attempt 3 with the dn latch reset pull-up (XQBDpa) at 3 um
     - 13.2
     - 176
   * - 5
     - Attempt 4 with a 4/0.5 um gate load on qb_u, which delays the end of up
     - -56.7
     - 196
   * - 6
     - The qb_u load at 1/0.4 um (kept)
     - 6.0
     - 175
   * - 7
     - The qb_u load at 1/0.6 um
     - 0.5
     - 175

In attempt 2 the drivers could not swing 0.8 pF within the reset time, so dn
peaked at 0.79 V and the pulses were runts. Attempt 3 held its offset
within 7 ps to 21 ps at every corner and control voltage, and attempts 4
to 7 shift it by a delay of the up reset. Attempt 7 centred tt (-4.2 to
3.1 ps) but gave -14.2 to -4.0 ps at ss_hot and -16.6 to -6.0 ps at ff_cold,
with 168 uA/rad at ff_cold. Attempt 6 is kept because its worst offset over
the corners is the smallest.

Results
-------

The following table compares the circuits as found with the kept circuit at
each corner. The before figures at tt are from a run with both clock
buffers loaded by 20 fF. A first run with 5 fF on ref gave -27.0, 47.1 and
49.2 ps, because the detector delay depends on the input edge rate.

.. list-table:: Lock offset and gain, before and after
   :header-rows: 1

   * - Corner
     - Offset at 0.6 / 0.85 / 1.1 V, before (ps)
     - Gain before (uA/rad)
     - Offset at 0.6 / 0.85 / 1.1 V, after (ps)
     - Gain after (uA/rad)
   * - tt
     - -8.5 / 58.6 / 78.6
     - 137
     - 2.8 / 6.0 / 9.2
     - 175
   * - ss_hot
     - -24.4 / 74.1 / 34.2
     - 141
     - -7.4 / -2.3 / 3.1
     - 176
   * - ff_cold
     - 0.2 / 55.1 / 110.8
     - 120
     - -10.5 / -2.5 / 1.4
     - 167

The target of plus and minus 5 ps is met at none of the corners. The
worst offsets are 9.2 ps at tt, -7.4 ps at ss_hot and -10.5 ps at ff_cold,
each at an end of the control range, so the offset still moves by 6 ps to
12 ps over 0.6 V to 1.1 V within a corner. The gain is 17 % below the ideal
at tt and ss_hot and 21 % below it at ff_cold (unmet by 1 %), because the
switch transitions of 100 ps to 150 ps still take part of the added pulse
time. The remaining spread over the control voltage comes from the pump,
and the next step is to hold dum at out through the pulse (it moved by
up to 70 mV in the first circuit) and to cut the several pF on ps and ns.


Static phase error with the divider's fb edge
---------------------------------------------

``benches/pump_mismatch.py`` finds the zero-charge phase in the same way at
0.85 V, with fb from the divider's last stage (clocked by a copy of stage
4's output buffer), ref from the two kit inverters of the loop bench, icp
from bias and the kit's device mismatch on. The static_phase_error row is
the mean plus and minus three sigma of 30 seeds.

Cause
   fb's edge from the TSPC output buffer (1.5/0.75 um into 20 fF and the
   detector) is far slower than ref's, and the detector's first gates see
   each edge at their own thresholds. With mismatch off the bench gives
   -22.4 ps at tt (``--nominal``), while the same deck with pump_offset's
   inverter drive on fb and ref gave +6.0 ps (a one-off variant, not
   committed) and pump_offset itself +5.6 ps. Over 30 seeds the mean is
   -19.1 ps at tt, -38.3 ps at ss_hot and -18.6 ps at ff_cold, and sigma is
   6.0, 7.2 and 4.4 ps, so the row misses at every corner (-59.8 ps at
   ss_hot). Sigma alone is 18 ps to 22 ps at three sigma at tt and ss_hot,
   over the 15 ps budget. The pump's source currents are not the cause of
   that spread: a DC run of bias and pump at code 8 and 0.85 V over 12
   seeds at tt gave up 1.6 % under dn on average with a sigma of 0.3 %,
   under 1 ps over a reset pulse of about 300 ps.

Fix
   Identical input buffers for ref and fb inside pfd are the mend for the
   mean and are not in this circuit yet (pfd_input_buffers in
   signoff/pending). The spread is then timing mismatch in the detector,
   its switch drivers or the pump's switches, which was not split further.
   The detector's latches and reset gates are 0.5 um to 2 um wide at
   minimum length and are the first candidates to grow. The row stays
   pending until the bench is rerun on both.

Slow reference edge in the offset bench (open)
----------------------------------------------

Cause
   pump_offset drives ref from two 1 um inverters into 20 fF, a 158 ps edge,
   where the loop bench's reference driver gives 36 ps. The detector's
   delay follows its input edge time, so the slow ref widens up and hides
   part of the offset. Run outside signoff at tt with ref from the loop's
   driver, fb from div32's last two stages and icp from bias, the present
   detector gave -33.7 ps at 0.85 V and -35.5 ps worst, outside the 15 ps
   of pump_lock_offset. Its charge a cycle then matched the loop's ten
   cycles within 3 fC over their common phase range.

Fix
   Not in the product yet. Identical two-stage input buffers in pfd (5/2 um
   into 2.5/1 um), a 1/0.4 um gate load on qb_d and the pump's switches in
   10 um fingers gave pump_offset 7.2, -14.3 and 6.7 ps worst at tt, ss_hot
   and ff_cold with the loop's ref driver, and held cp_codes and cp_wake at
   every corner. At tt the loop bench then read settle 24.3 ps against
   25 ps, because the settling run's fitted near-sine fb edge meets the
   buffers, and the model bench read 2.363 MHz, missing the stretch row.
   The loop and model benches were not run at ss_hot and ff_cold, so the
   change waits (pending rows pfd_input_buffers, pump_switch_fingers and
   pump_offset_reference_edge).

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

Varactor bias too low for the budgeted gain
-------------------------------------------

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


Pump wake and force
===================

Every figure below comes from ``benches/cp_wake.py`` or ``benches/cp_codes.py``
on the schematic of ``circuits/cp.sp``, run by ``signoff sim`` at the named
corner.

Probe pulses moved the pump output
----------------------------------

Cause
   The first wake deck drove up and dn with 1 ns pulses every 10 ns to read
   the currents. While the up side lagged, the output fell from 0.84 V to
   0.15 V (tt, code 8), so the currents were read far from the lock voltage.

Fix
   The pump is measured idle, as it is during the real wait with the detector
   disabled, and each side's current is read from its two steering switches.

Up side starved after en or force release
-----------------------------------------

Cause
   One 83 uA unit charged about 120 pF of source gate from vdd, and the
   segment gate switches (1/2 um) added about 130 ns of RC at ss_hot. The
   down side was as slow, because it draws from dum, which the amplifier
   cannot hold while the up side lags (0.80 us at tt code 8 after en). The
   worst wake was 1.14, 1.33 and 1.04 us at tt, ss_hot and ff_cold.

Fix
   The NMOS copy and the PMOS diode are eight units each (a four-unit diode
   gave 0.66 us at tt), and the gate switches grow with their segment. The
   worst wake is 0.50, 0.57 and 0.44 us, under the 720 ns of the pump_wake
   row (pump_wait of 96 cycles less 25 %). The pump draws 0.58 mA more while
   running (cp_codes supply_idle 1.72 to 2.30 mA at tt) and nothing more in
   standby.

Forced offset short of I_unit x R_rep
-------------------------------------

Cause
   The single-stage dummy-branch amplifier has a gain near 30, and its output
   swings by the 0.22 V offset, which left the offset about 3 % short. Plain
   unit copies for the offset currents lost another 1 to 2.4 % (NMOS copies
   at 0.45 V of drain at tap 0, PMOS copies from pbias at 0.64 V against
   0.73 V). The offset was 7.4 to 11.4 % short over the corners.

Fix
   Longer amplifier devices (inputs L = 1, loads L = 2) gave -5.9, -9.8 and
   -5.0 % and were dropped. One two-stage amplifier for both lock and force
   held the offset within 2.3 %, but it also held dum within 2 mV of out in
   lock, which moved the zero-charge phase at 1.1 V from 9.9 to -38.6 ps,
   because the old amplifier's -32 mV offset is part of the lock charge
   balance. The kept design has a separate two-stage force amplifier (gain
   above 450, Miller capacitor with a nulling resistor) with its own lvt
   output switch, and an offset current generator whose unit copy has its
   drain held at the diode's voltage, with wide-swing cascode mirrors. The
   lock amplifier is unchanged and off while forced. The offset is within
   0.71 % at taps 0, 7 and 15 and codes 0, 8 and 15 at every corner. A clamp
   on the force amplifier's first stage drew 116 uA at tt in standby and was
   removed.

Standard-threshold force switches
---------------------------------

Cause
   Both devices of the force transmission gate (4/0.15 and 8/0.15) sat near
   threshold around 1.07 V. The plus step took 2.99 us to reach 99 % at tt,
   and at ss, 1.71 V, -40 C the forced node crept from 0.84 to 0.93 V over
   7.5 us (doc/crossings.rst).

Fix
   lvt devices of 16/0.15 and 32/0.35 in 8 um fingers. The plus step settles
   in 1.16 us at tt. The cold crossing has not been rerun.

Detector started with dn high in the offset bench
-------------------------------------------------

Cause
   After the force amplifier was added, the operating point of the offset
   bench started the detector with dn high. The filter was pulled down before
   the first measured block, which read -65.4 fC against -49.8 fC at -40 ps,
   and the fitted gain rose from 180 to 205 uA/rad at tt. The model fit took
   that gain (0.975 of Icp / 2 pi) and the model's bandwidth read 2.57 MHz.

Fix
   The bench starts both flip-flops reset by initial condition. An enable
   ramp was tried first and stopped the ss_hot run at 0.6 V on a time step.
   The gain is 180.1 uA/rad at tt again.


Floating force amplifier in lock
--------------------------------

Cause
   With its tails off in lock and standby, every inner node of the new force
   amplifier and offset generator floated. The ff_cold loop's operating
   point then failed dynamic and true gmin stepping and source stepping, and
   its transient operating point ran for over 20 CPU-minutes, so the loop
   bench timed out at ff_cold (CI run of a8a6b53).

Fix
   Small clamps hold the mirror gates and cascode biases at their off rail
   while force is low, and the ff_cold probe converges by source stepping as
   it did before. A clamp on the amplifier's first-stage output (fmid) was
   tried and dropped, because either rail on it opens a path through one
   input pair, whose gates sit at the tap (18 uA in standby at tt against
   5.0 uA without it).


Fitted model
============

Figures below come from ``make model-fit`` and the model bench
(``signoff sim signoff/wrap.toml model``), model or schematic as named.

Single-point AC vectors
-----------------------

Cause
   In ngspice 45 ``ac lin 2 1e6 1e7`` gave one data row, and a single-point
   AC vector is a scalar, so indexing it failed in the filter fit.

Fix
   One ``ac lin 1 f f`` run for each frequency, read without an index.

Smooth behavioural detector lost charge
---------------------------------------

Cause
   The first model detector held each flip-flop on a 5 ps state node driven
   by B-sources. At time steps of 20 ps to 1 ns it lost 10 to 20 % of the
   charge, and one case read a 100 ps error as 2.28 ns of dn.

Fix
   The oscillator model computes the detector's phase error itself, and the
   pump delivers the mean charge a cycle from it with the fitted gain, zero-
   charge phase, range and wake. The reset pulse then shapes only the ripple
   and is not modelled.

Reference and fb edges set the time step
----------------------------------------

Cause
   An analog reference pulse with 1 ps edges cost about 60 time points a
   cycle, 20 fF on fb behind 50 ohm rang under trap (36 points a cycle), and
   an adc_bridge on fb arrived 45 to 77 ps late on average.

Fix
   The reference is a digital d_osc clock, fb has no wire capacitance in the
   model deck and is only counted by the logic. The cold start takes about
   5 points a cycle.

Logic thresholds divided by the supply
--------------------------------------

Cause
   Thresholds written as V / V(vdd) divided by zero at the first Newton
   iteration and gave nan.

Fix
   Thresholds are written as V - vdd / 2 with a slope.

Co-simulation stalls
--------------------

Cause
   Digital and analog nodes of the same name (div_rst, hold, cal_valid) gave
   unknown states and a hang at reset release. ngspice's Verilator shim
   tests output bits with a 32-bit shift, so bits above 30 read wrongly. A
   floor() inside a tracked node hung the ff_cold relock, and a continuous
   tracked node hung the ff_cold cold start. Where a logic output fell more
   than the co-simulation delay before the end of an analog step, the step
   was cut back, and ss_hot hung at 445.5 us.

Fix
   Digital nodes carry the suffix _d. The output vector is 26 bits, and
   reg_rdata and ref_pfd stay inside the wrapper. The whole-cycle offset
   comes from the held release time, with no extra node. wrap_ctrl's outputs
   arrive 4.5 ns after the clock, above every time step, and the deck writer
   refuses a larger step. wrdata writes 15 digits, because the default
   repeated time stamps after 0.33 ms.

Bandwidth high with the placeholder trim target
-----------------------------------------------

Cause
   trim_target (2574) assumed a dynamic gain of 0.8. Trim also measures the
   secant slope over the forced span (130.6 MHz/V at tt) where the loop runs
   at the local slope at lock (144.5 MHz/V), about 10 % higher. The model
   bench gave 2.565 MHz at tt with the offset bench's biased gain.

Fix
   trim_target is 2406, from the gain of 0.856 fitted at tt
   (doc/wrap_ctrl.rst). The model bench gives 2.047 MHz at tt and 1.880 MHz
   at ff_cold.


Lock measurement and settling run
=================================

Figures below come from ``benches/loop.py`` under ``signoff sim`` at tt.

Whole oscillator edges between reference edges
----------------------------------------------

Cause
   Counting oscillator rising edges between reference edges gave 33 in a
   settling run whenever an oscillator edge crossed a reference edge.

Fix
   Cycles are counted as whole turns of oscillator phase from the start
   edge (tests/test_lock.py).

Settling run pumped the filter to 0.05 V
----------------------------------------

Cause
   The fitted fb runs from the start of the deck, so the release cycle's fb
   edge came after the detector was enabled.

Fix
   The detector is enabled half a cycle after that edge.

fb timing at the default tolerance
----------------------------------

Cause
   At ngspice's default tolerance the solver stepped 0.5 ns through the fb
   driver's edge, and fb moved by -40 to +230 ps from cycle to cycle. Lower
   chgtol did not help, and reltol 3e-4 still left 20 ps.

Fix
   reltol 1e-4, as signoff uses, holds fb within 3 ps. The model's fb has a
   near-sine edge into 1 pF. The model's detector pins are tied low in the
   settling run, because its state doubled the Newton iterations next to
   the transistor pump.

Reference edges on a 10 ps grid
-------------------------------

Cause
   The settling run wrote the reference source's corners with six
   significant digits. Past 1 us that puts them on a 10 ps grid, so the
   reference edges jumped by up to 10 ps from cycle to cycle. The pump bench,
   which reads the control voltage's ripple, showed it first. In the loop
   bench this false jitter sat in the settled phase and in the step, as the
   two-cycle ripple of about 5 ps seen at ss_hot.

Fix
   The corners are written to 1 fs, by one function that the loop and pump
   benches share, and the pump bench's test reads the corners back past
   1 us. At tt (signoff sim of the loop bench, extracted core) settle fell
   from 6.6 ps to 1.88 ps and model_agreement from 9.8 % to 3.45 %, with
   lock_ok 1 and locked power unchanged at 15.83 mW.


Control logic
=============

Figures below come from the logic bench (``benches/logic.py``, model with
wrap_ctrl in d_cosim), the Icarus reset test and the Icarus and Verilator
sequence bench in ``rtl/tb``.

Register writes dropped in co-simulation
----------------------------------------

Cause
   reg_rdata followed reg_addr without a register, so an input change moved
   an output at once. d_cosim then cut the analog step back and dropped the
   queued inputs, and register writes were lost.

Fix
   Read data is registered. Apart from ref_pfd, which is the gated reference
   itself, no input reaches an output without a flip-flop.

First lock window three edges short
-----------------------------------

Cause
   The first lock window after the divider's release opened while the count
   synchroniser still carried the stopped fb count, so it read three edges
   short and the first window always failed.

Fix
   The first lock window opens four cycles after release. It opens five
   since the sequencer registers the window difference (sequencer arithmetic
   at the slow corner, below).

Multipliers in the trim searches
--------------------------------

Cause
   The first cut compared level x difference against trim_target with 32-bit
   multipliers, which were the longest paths of the logic.

Fix
   The nearest-code searches step one code a cycle through an accumulator.

Model time step at the second release after wake
------------------------------------------------

Cause
   In 4 of 15 standby cases the model's time step fell below 1 ps at the
   divider's second release after wake, and which cases stalled depended on
   exact timing.

Fix
   The model deck delays wrap_ctrl's outputs by 4.5 ns, and a run that stalls
   is run once more at a 2 ns time step. The second logic bench run at tt
   needed that second run in three of 29 cases and ended with no failure.

Asynchronous reset with a stopped clock in simulation
-----------------------------------------------------

Cause
   With rst_n low from time 0 and fb not running, the fb counter's flip-flops
   never left X in RTL simulation, so band ended X in the first sequence run.
   Icarus 13 also failed on a case statement over a string in a testbench.

Fix
   The testbenches drive rst_n high and then low, and the string case is an
   if chain. The hardware is not affected.

Settling window too short at ss_hot
-----------------------------------

Cause
   The settling run compared 200 reference cycles before the step. At
   ss_hot both the run and the model were still on the slow tail of the
   R1 C1 zero, the run's mean phase moving 0.08 ps a cycle, so the last ten
   cycles read 25.5 ps against the 25 ps of the settle row.

Fix
   The run compares 350 cycles before the step. signoff sim at ss_hot then
   gave 19.7 ps, with a model agreement of 9.7 %. The longer run took the
   ss_hot loop bench to 28 minutes beside the other benches, so its time-out
   is 60 minutes.


Logic flow
==========

Sequencer arithmetic at the slow corner
---------------------------------------

Cause
   The first run of the flow bench (``signoff sim signoff/wrap.toml flow``,
   ORFS on sky130hd, ss at 1.60 V and 100 C and ff at 1.95 V and -40 C, 5 %
   derate) routed wrap_ctrl with no violation and 0.188 ns of hold slack,
   but a worst setup slack of -8.086 ns at the slow corner. Every miss is in
   the sequencer, which decides in one 10 ns cycle. The neighbour decision
   subtracts the two counts, scales and compares them and subtracts again
   into residual (20.7 ns of arrival against 12.7 ns). The window compare
   behind step_done reaches the state, the codes and the enables 6.3 ns
   late, and the trim accumulator 3.2 ns late. On the typical view the same
   netlist meets setup by 0.59 ns.

Fix
   Every decision of the sequencer now reads registers alone. step_done is
   compared one cycle ahead and registered, the window difference is
   registered on every edge with the start count taken one edge late, the
   neighbour decision runs over four cycles and the tap and trim searches as
   a 20-cycle pipeline with their fixed term and step in registers. The rules
   are unchanged. A first split that still let the state select the search
   operands in front of the adders had 0.06 ns left after global routing, so
   that run was stopped. The flow bench at commit bd7bb2c then gave 0.747 ns
   of setup slack at the slow corner (4.472 at fast), 0.194 ns of hold slack
   and no violation, with 580 flip-flops against 471 and 271 repair buffers
   against 1608. Lock now comes one cycle later, and calibration 11 cycles
   later, than before. On the same commit the logic bench passed all 29
   cases, and the model bench at tt still calibrated to band 6, trim 8 and
   tap 7 with 2.037 MHz of bandwidth and 64.0 deg of phase margin.

Free reference clock tree in standby
------------------------------------

Cause
   The standby bench (``signoff sim signoff/wrap.toml standby --corner tt``,
   schematic plus routed logic netlist) gave 196.7 uA against 50 uA. The
   analog blocks draw 17.0 uA and the resting logic 0.07 uA, but the cells
   that the free reference still drives draw 179.6 uA. Clock tree synthesis
   balanced the four synchroniser flops on the free reference against the
   gated tree, so ref_clk passes a chain of fourteen clkbuf_16 delay cells
   and a tree of clkbuf_16 before those flops (20 clkbuf_16 in all), and
   every one of them toggles at 100 MHz while the clock gate is closed. The
   netlist of the split sequencer (commit 315c6d6) had the same fault, with
   19 clkbuf_16 on the free reference and 188.4 uA.

Fix
   flow/config.mk gives clock tree synthesis -no_insertion_delay through
   CTS_ARGS, so it builds no delay chain to match the free flops to the
   gated tree. The free reference then drives three clkbuf_16, with a
   clkinv_1 dummy load on one leaf, ahead of the flops and the clock gate.
   The flow run (build/flow/run, slow and fast) holds setup 0.706 ns at
   slow, hold 0.187 ns at fast and 0 violations, and the standby bench at tt
   (run folder build/standby_cts) gives 48.43 uA with 31.42 uA in the logic.
   The logic still exceeds its 8 uA share and the bench has no wire
   capacitance, so the 1.6 uA margin is thin. A tree of clkbuf_4 and
   clkbuf_8 was started and stopped in detailed routing, so it is not
   measured.
