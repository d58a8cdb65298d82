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

The plan asks for K_vco near 120 MHz/V at lock, 90 to 160 MHz/V over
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

Measurement window too short
----------------------------

A 3 ns window after a 6 ns settling time held 8 rising crossings in the
lowest band, and the bench failed as it should. The window is now 4 ns after
5.5 ns of settling, which holds at least 10 cycles at 2.73 GHz.
