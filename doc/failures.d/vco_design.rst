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

Tail margin at ss_hot is thin
-----------------------------

With an ideal 100 uA into iref the tail is 4.07 mA at ss_hot and the worst
Hopf current (band 15, all bank switches on, R_t = 262 ohm) is 2.01 mA, a
ratio of 2.03 against the specification's 2. With the bias block on the same
run its ivco is 111.8 uA and the tail 4.51 mA, a ratio of 2.25. The row is
met, but the bias spread and the extra loss of extraction are not covered
by a margin of 1.4 % at the design current. A tail of at least 4.6 mA at
ss_hot (2.3 times the Hopf current) is recommended to the core, either by a
45 to 1 mirror or by about 114 uA of ivco at that corner.
