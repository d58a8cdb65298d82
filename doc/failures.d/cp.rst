.. ---------------------------------------------------------------------------
.. cp.rst    charge pump design failures and fixes
.. ---------------------------------------------------------------------------

Charge pump
===========

Every figure below comes from ``benches/cp_codes.py`` on the schematic of
``circuits/cp.sp``, or from its pulse deck run on a variant of that netlist,
with a stand-in filter of kit devices at the plan's values because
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
