.. ---------------------------------------------------------------------------
.. offset.rst    detector and pump offset in lock
.. ---------------------------------------------------------------------------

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
