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
