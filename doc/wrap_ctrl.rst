.. ----------------------------------------------------------------------------
.. wrap_ctrl.rst    required behaviour of the control logic
.. ----------------------------------------------------------------------------

=======================
WRAP control logic
=======================

The control logic (wrap_ctrl) is not built yet. This page holds the behaviour that it must have, so that the logic, its bench and the model are written against one description. The sequence itself follows the plan: bias, oscillator with the control node forced to the centre tap, band search, pump trim, loop closure and lock detection, with standby and wake.

1. Calibration state
====================

A calibration-valid flag is kept beside the band and trim codes. Reset clears it, the start of calibration clears it, and only a calibration that ends without a failure flag sets it. Standby keeps the flag with the codes.

Wake reads the flag. Where it is set, wake presets the control voltage from the kept tap and closes the loop as the plan describes. Where it is clear, wake runs the whole start-up sequence from the bias delay onwards, because the kept codes may belong to an unfinished band search or pump trim. An oscillator left four bands from its target is about 150 MHz away, which the pump's output range cannot reach.

The logic bench must enter standby in each calibration state (bias delay, each band search step, each trim step, lock) and check that the loop locks after wake with codes equal to those of an uninterrupted calibration.

2. Varactor bias settling
=========================

The varactor bias vvar is filtered below 10 kHz inside vco_core, a time constant of at least 16 us. Band search must not start before vvar is within 3 mV of its final value, because vvar moves the oscillator at the full K_vco and 3 mV at 120 MHz/V is half a count (0.78 MHz a count). The varactor taps hang on a ladder from the supply, and benches/vvar_settle.sp shows them within 3 mV of their final values 168 us after the supply comes up at tt and 218 us at ss_hot. After reset the sequencer therefore waits 32768 reference cycles (328 us) before it enables the oscillator and starts the search, in place of the plan's 64 cycles. The row vvar_settle holds the circuit to that wait. The ladder stays on in standby and the bias keeps vvar driven, so the filters stay charged and wake needs no settling time. The model must carry vvar's settling, so that a shorter wait shows in the cold-start row.
