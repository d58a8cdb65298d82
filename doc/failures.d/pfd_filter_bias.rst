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

The plan asks for a reset delay of about 150 ps. The first cut had three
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

The plan's loop corners take R at plus and minus 14%. The res_high_po body has
a positive temperature coefficient, so R1 reads 3.226 kohm at ss_hot (+19.5%)
and 2.252 kohm at ff_cold (-16.6%) in benches/filter_ac.sp. The zero moves to
276 kHz and 497 kHz. The second pole moves with it, because C1/C2 is fixed.
The phase margin computed from the three measured time constants, with the
crossover trimmed to 2 MHz, stays at 66 to 67 degrees (no loop simulation). The model must take R1 from this
bench and not from the plan's spread.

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
