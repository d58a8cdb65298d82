# ----------------------------------------------------------------------------
# test_lock.py    lock measurement on waveforms with known answers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from design import lock

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 10e-9
STEP = 4e-12
EDGE = 50e-12
NDIV = 32


def pulses(time, edges, width=PERIOD / 2):
    """Rail-to-rail pulse train with linear edges rising at each time in edges."""
    wave = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0, 1)
        wave += rise - fall
    return VDD * wave


def settling(start=50e-12, tau=4.0, edges=12):
    """Phase errors of a loop settling from start, decaying by e every tau cycles."""
    return start * np.exp(-np.arange(edges) / tau)


def drifting(frequency, start=50e-12, edges=12):
    """Phase errors of an oscillator running at frequency with no correction."""
    return start + np.arange(edges) * (NDIV / frequency - PERIOD)


def loop_run(errors=None, counts=None, kicks=None, gain=0.8, charge_pc=0.0,
             fb_edges=None, capacitance=160e-12, ripple=0.0, carrier=3.2e9, ndiv=NDIV):
    """Waveforms of a run with the reference rising at 6 ns + k x 10 ns.

    errors[k] is fb minus reference at edge k in s, and counts[k] the number
    of oscillator cycles from fb edge k to k + 1, so the oscillator's phase
    is piecewise linear between fb edges. kicks[k] is the charge in pC that
    lands on the control node shortly after edge k, by default gain x ICP x
    errors[k]; charge_pc is added as a ramp over the whole run, and a ripple
    at the carrier rides on the node.
    """
    n = 12 if counts is None else len(counts) + 1
    errors = settling(edges=n) if errors is None else np.asarray(errors, dtype=float)
    counts = [ndiv] * (n - 1) if counts is None else list(counts)
    time = np.arange(0, (n + 1) * PERIOD, STEP)
    ref_edges = 6e-9 + PERIOD * np.arange(n)
    if fb_edges is None:
        fb_edges = ref_edges + errors
    ref = pulses(time, ref_edges)
    fb = pulses(time, fb_edges, width=2e-9)

    # oscillator phase through the fb edges, extended at the first and last
    # rates, with rising crossings a quarter cycle ahead of the fb edges
    knots = ref_edges + errors
    total = np.concatenate(([0.0], np.cumsum(counts, dtype=float)))
    first_rate = counts[0] / (knots[1] - knots[0])
    last_rate = counts[-1] / (knots[-1] - knots[-2])
    knots = np.concatenate(([0.0], knots, [time[-1]]))
    phase = np.concatenate(([-first_rate * knots[1]], total,
                            [total[-1] + last_rate * (time[-1] - knots[-2])]))
    osc = 0.3 * np.sin(2 * np.pi * (np.interp(time, knots, phase) + 0.25))

    # charge kicks after the later of each edge pair, and a ramp
    if kicks is None:
        kicks = gain * lock.ICP * errors * 1e12
    control = 0.85 + charge_pc * 1e-12 / capacitance * time / time[-1]
    for edge, error, kick in zip(ref_edges, errors, kicks):
        landed = np.clip((time - edge - max(error, 0.0) - 100e-12) / 200e-12, 0, 1)
        control += kick * 1e-12 / capacitance * landed
    control += ripple * np.sin(2 * np.pi * carrier * time)
    return time, ref, fb, osc, [(capacitance, control)]


def measure(run, **options):
    time, ref, fb, osc, charges = run
    return lock.measure(time, ref, fb, osc, charges, VDD, **options)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_settling_run_passes_with_exact_figures():
    errors = settling()
    result = measure(loop_run())
    assert result.cycles == [32] * 10
    assert result.fb_edges == 10
    assert result.start_offset_ps == pytest.approx(50, abs=0.5)
    assert result.phase_error_ps == pytest.approx(list(errors[:11] * 1e12), abs=0.5)
    predicted = lock.ICP * np.sum(errors[:11]) * 1e12
    assert result.predicted_charge_pc == pytest.approx(predicted, rel=0.01)
    assert result.net_charge_pc == pytest.approx(0.8 * predicted, rel=0.01)
    assert result.charge_ratio == pytest.approx(0.8, abs=0.01)
    assert result.error_slope_ps < 0
    assert result.lock_ok == 1


def test_pump_current_is_an_argument():
    # the same charge against twice the current is 0.4 of the prediction
    result = measure(loop_run(), icp=2 * lock.ICP)
    assert result.charge_ratio == pytest.approx(0.4, abs=0.01)
    assert result.lock_ok == 0


@pytest.mark.parametrize("count", [31, 33])
def test_one_cycle_off_is_caught(count):
    counts = [32] * 11
    counts[4] = count
    result = measure(loop_run(counts=counts))
    assert sorted(set(result.cycles)) == sorted({32, count})
    assert result.lock_ok == 0


@pytest.mark.parametrize("order", [(31, 33), (33, 31)])
def test_worst_counts_in_both_orders(order):
    counts = [32] * 11
    counts[2], counts[7] = order
    result = measure(loop_run(counts=counts))
    assert result.cycles_min == 31 and result.cycles_max == 33


def test_ratio_other_than_32_is_counted():
    result = measure(loop_run(counts=[16] * 11), ndiv=16)
    assert result.cycles == [16] * 10 and result.lock_ok == 1
    assert measure(loop_run(counts=[16] * 11)).lock_ok == 0


def test_oscillator_edge_crossing_a_reference_edge_is_not_a_slip():
    # fb moves from 110 to 40 ps late, so the oscillator edge a quarter cycle
    # ahead of it crosses the reference edge; counting whole edges would give
    # one cycle of 33
    errors = 40e-12 + 70e-12 * np.exp(-np.arange(12) / 3.0)
    result = measure(loop_run(errors=errors))
    assert result.cycles == [32] * 10
    assert result.lock_ok == 1


# ----------------------------------------------------------------------------
# Loops that do not lock
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [3.2e9 - 40e6, 3.2e9 - 12.8e6])
def test_slow_oscillator_fails(frequency):
    # the divider works and the pump answers the growing error in full, so
    # only the counts between reference edges and the growing error show it
    errors = drifting(frequency)
    result = measure(loop_run(errors=errors))
    assert result.phase_error_ps[-1] == pytest.approx(errors[10] * 1e12, abs=0.5)
    assert all(edges == 1 for edges in result.fb_per_cycle)
    assert result.charge_ok
    assert result.cycles_min < 32
    assert not result.error_falls
    assert result.lock_ok == 0


def test_fast_oscillator_fails():
    errors = drifting(3.2e9 + 40e6, start=-50e-12)
    result = measure(loop_run(errors=errors))
    assert result.cycles_max > 32 and result.lock_ok == 0


def test_tuning_cut_fails():
    # the pump charges the filter, but the oscillator does not follow
    result = measure(loop_run(errors=np.full(12, 50e-12)))
    assert result.cycles == [32] * 10
    assert result.charge_ok
    assert result.error_slope_ps == pytest.approx(0, abs=0.05)
    assert not result.error_falls
    assert result.lock_ok == 0


def test_slow_fall_within_the_margin_fails():
    # a fall of 5 % over the run is within noise of a flat error
    errors = 50e-12 * (1 - 0.005 * np.arange(12))
    assert measure(loop_run(errors=errors)).lock_ok == 0
    errors = 50e-12 * (1 - 0.02 * np.arange(12))
    assert measure(loop_run(errors=errors)).lock_ok == 1


@pytest.mark.parametrize("gain, ok", [(0.4, 0), (0.6, 1), (-0.8, 0), (0.0, 0)])
def test_charge_must_be_half_the_prediction(gain, ok):
    result = measure(loop_run(gain=gain))
    assert result.charge_ratio == pytest.approx(gain, abs=0.01)
    assert result.lock_ok == ok


# ----------------------------------------------------------------------------
# Sign of the correction
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("start, gain, ok", [
    (50e-12, 0.8, 1),
    (-50e-12, 0.8, 1),
    (-50e-12, -0.8, 0),
    (50e-12, -0.8, 0),
])
def test_correction_must_oppose_the_start_offset(start, gain, ok):
    result = measure(loop_run(errors=settling(start), gain=gain))
    assert np.sign(result.start_offset_ps) == np.sign(start)
    assert abs(result.start_offset_ps) == pytest.approx(50, abs=0.5)
    assert np.sign(result.net_charge_pc) == np.sign(start * gain)
    assert result.lock_ok == ok


def test_negative_gain_flips_the_charge():
    result = measure(loop_run(gain=-0.8), gain_sign=-1)
    assert result.charge_ratio == pytest.approx(0.8, abs=0.01)
    assert result.lock_ok == 1
    assert measure(loop_run(gain=0.8), gain_sign=-1).lock_ok == 0


def test_carrier_ripple_on_the_control_node_is_averaged():
    # the ripple is at opposite phases at the two ends of the window, where
    # point samples would be 77 fC off
    result = measure(loop_run(kicks=np.zeros(12), charge_pc=0.1, capacitance=2e-12,
                              ripple=0.02, carrier=352.5 / 110e-9))
    assert result.net_charge_pc == pytest.approx(0.1 * 11 / 13, rel=0.02)


def test_charge_scales_with_capacitance():
    small = measure(loop_run(kicks=np.zeros(12), charge_pc=0.2,
                             capacitance=5.7e-12)).net_charge_pc
    assert small == pytest.approx(0.2 * 11 / 13, rel=0.02)


# ----------------------------------------------------------------------------
# Zero-charge phase
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("zero", [-20e-12, 15e-12])
def test_zero_charge_phase_of_a_known_line(zero):
    errors = settling()
    kicks = 0.8 * lock.ICP * (errors - zero) * 1e12
    result = measure(loop_run(errors=errors, kicks=kicks))
    assert result.charge_per_cycle_pc == pytest.approx(list(kicks[:11]), abs=2e-4)
    phase, gain = result.zero_charge
    assert phase == pytest.approx(zero * 1e12, abs=0.3)
    assert gain == pytest.approx(0.8, abs=0.01)


def test_zero_charge_fit_known_numbers():
    zero, slope = lock.zero_charge([50, 30, 10, 0], [0.080, 0.056, 0.032, 0.020])
    assert zero == pytest.approx(-16.67, abs=0.01)
    assert slope == pytest.approx(0.0012, rel=1e-6)
    zero, slope = lock.zero_charge([0, 10, 30, 50], [-0.020, -0.032, -0.056, -0.080])
    assert zero == pytest.approx(-16.67, abs=0.01) and slope < 0


def test_zero_charge_fit_rejects_bad_input():
    with pytest.raises(lock.LockError):
        lock.zero_charge([50, 50, 50, 50], [0.1, 0.1, 0.1, 0.1])
    with pytest.raises(lock.LockError):
        lock.zero_charge([50, 30, 10], [0.1, 0.05])
    with pytest.raises(lock.LockError):
        lock.zero_charge([50, float("nan"), 10], [0.1, 0.05, 0.01])
    with pytest.raises(lock.LockError):
        lock.zero_charge([50, 30, 10], [0.0, 0.0, 0.0])


# ----------------------------------------------------------------------------
# Missing and extra fb edges
# ----------------------------------------------------------------------------
def test_missing_fb_edge_fails():
    edges = 6e-9 + PERIOD * np.arange(12) + settling()
    result = measure(loop_run(fb_edges=np.delete(edges, 6)))
    assert result.fb_per_cycle[6] == 0 and result.lock_ok == 0


def test_extra_fb_edge_fails():
    edges = 6e-9 + PERIOD * np.arange(12) + settling()
    extra = np.sort(np.append(edges, edges[3] + 3e-9))
    result = measure(loop_run(fb_edges=extra))
    assert result.fb_per_cycle[3] == 2 and result.lock_ok == 0


def test_no_fb_at_the_start_edge_raises():
    edges = 6e-9 + PERIOD * np.arange(12) + settling()
    with pytest.raises(lock.LockError):
        measure(loop_run(fb_edges=edges[1:]))


def test_stopped_oscillator_raises_or_fails():
    time, ref, fb, osc, charges = loop_run()
    stopped = np.where(time > 40e-9, 0.0, osc)
    with pytest.raises(lock.LockError):
        lock.measure(time, ref, fb, stopped, charges, VDD)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_nan_in_a_waveform_raises():
    time, ref, fb, osc, charges = loop_run()
    fb[1000] = np.nan
    with pytest.raises(lock.LockError):
        lock.measure(time, ref, fb, osc, charges, VDD)


def test_time_running_backwards_raises():
    time, ref, fb, osc, charges = loop_run()
    time = time.copy()
    time[500], time[501] = time[501], time[500]
    with pytest.raises(lock.LockError):
        lock.measure(time, ref, fb, osc, charges, VDD)


def test_short_run_raises():
    time, ref, fb, osc, charges = loop_run()
    keep = time < 80e-9
    with pytest.raises(lock.LockError):
        lock.measure(time[keep], ref[keep], fb[keep], osc[keep],
                     [(charges[0][0], charges[0][1][keep])], VDD)


def test_unequal_lengths_and_missing_nodes_raise():
    time, ref, fb, osc, charges = loop_run()
    with pytest.raises(lock.LockError):
        lock.measure(time, ref, fb[:-1], osc, charges, VDD)
    with pytest.raises(lock.LockError):
        lock.measure(time, ref, fb, osc, [], VDD)
    with pytest.raises(lock.LockError):
        lock.measure(time, ref, fb, osc, [(0.0, charges[0][1])], VDD)
    with pytest.raises(lock.LockError):
        lock.measure(time, ref, fb, osc, charges, VDD, icp=float("nan"))


def test_truncated_data_file_raises():
    with pytest.raises(lock.LockError):
        lock.load(CASES / "lock_truncated.dat", ["ref", "fb"])
    with pytest.raises(lock.LockError):
        lock.load(CASES / "no_such_run.dat", ["ref", "fb"])


def test_good_data_file_loads():
    time, columns = lock.load(CASES / "lock_short.dat", ["ref", "fb"])
    assert time.size == 4 and columns["fb"][2] == pytest.approx(1.8)


# ----------------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------------
def test_proportional_loop_crossover_has_closed_form():
    fc, margin = lock.crossover(1.333e-3, 120e6, 32, (2.7e3, 1.0, 1e-18, 0.0, 1e-18))
    assert fc == pytest.approx(1.333e-3 * 2.7e3 * 120e6 / (2 * np.pi * 32), rel=1e-3)
    assert margin == pytest.approx(90, abs=0.5)


def test_plan_filter_crossover_and_margin():
    fc, margin = lock.crossover(1.333e-3, 120e6, 32, (2.7e3, 160e-12, 5.7e-12, 1.3e3, 1.7e-12))
    assert fc == pytest.approx(2.0e6, rel=0.05)
    assert 60 < margin < 68


PLAN_FILTER = (2.7e3, 160e-12, 5.7e-12, 1.3e3, 1.7e-12)


def test_error_response_starts_at_the_step_and_settles():
    times = np.linspace(0, 3e-6, 301)
    response = lock.error_response(times, 1.333e-3, 120e6, 32, PLAN_FILTER)
    assert response[0] == pytest.approx(1, abs=0.02)
    assert abs(response[-1]) < 0.01


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_fit_recovers_the_loop_gain(scale):
    times = np.arange(0, 2e-6, 10e-9)
    errors = 1000 * lock.error_response(times, 1.333e-3 * scale, 120e6, 32, PLAN_FILTER)
    gain, fc, _ = lock.fit_loop_gain(times, errors, 1.333e-3, 120e6, 32, PLAN_FILTER)
    assert gain == pytest.approx(scale, rel=0.01)
    assert fc == pytest.approx(lock.crossover(1.333e-3 * scale, 120e6, 32, PLAN_FILTER)[0],
                               rel=0.01)


def test_fit_without_a_step_raises():
    times = np.arange(0, 1e-6, 10e-9)
    with pytest.raises(lock.LockError):
        lock.fit_loop_gain(times, np.zeros_like(times), 1.333e-3, 120e6, 32, PLAN_FILTER)


# ----------------------------------------------------------------------------
# Settling run and step response
# ----------------------------------------------------------------------------
def test_edge_errors_known_answer():
    refs = 10e-9 * np.arange(5)
    fbs = refs + np.array([1e-9, 0.5e-9, -0.2e-9, 20e-12, 0.0])
    assert lock.edge_errors(refs, fbs, 10e-9) == pytest.approx([1000, 500, -200, 20, 0])


def test_edge_errors_need_one_fb_edge_each():
    refs = 10e-9 * np.arange(5)
    with pytest.raises(lock.LockError):
        lock.edge_errors(refs, refs[:-1], 10e-9)
    with pytest.raises(lock.LockError):
        lock.edge_errors(refs, np.sort(np.append(refs, 2e-9)), 10e-9)
    with pytest.raises(lock.LockError):
        lock.edge_errors([], refs, 10e-9)


@pytest.mark.parametrize("tail, worst", [([3, -8, 5], 8), ([-8, 3, 5], 8), ([5, 3, -2], 5)])
def test_settle_error_is_the_worst_before_the_step(tail, worst):
    errors = [1000, 400, 100] + [0] * 7 + tail + [-100, -60]
    assert lock.settle_error(errors, step_index=13, cycles=10) == worst


def test_settle_error_needs_the_cycles():
    with pytest.raises(lock.LockError):
        lock.settle_error([1, 2, 3], step_index=3, cycles=10)
    with pytest.raises(lock.LockError):
        lock.settle_error([float("nan")] * 12, step_index=12, cycles=10)


def test_step_response_removes_the_settled_phase():
    errors = np.concatenate((np.full(10, -30.0), -30 - 100 * np.exp(-np.arange(20) / 5)))
    response = lock.step_response(errors, step_index=10, after=20)
    assert response[0] == pytest.approx(-100) and response[-1] == pytest.approx(-100 * np.exp(-19 / 5))


def test_step_difference_known_answer():
    cycles = np.arange(100)
    fast = -100 * np.exp(-cycles / 20)
    slow = -100 * np.exp(-cycles / 30)
    expected = np.max(np.abs(fast - slow))
    assert lock.step_difference(fast, slow, 100) == pytest.approx(expected)
    assert lock.step_difference(slow, fast, 100) == pytest.approx(expected)
    assert lock.step_difference(fast, 2 * fast, 100) == pytest.approx(100)


def test_step_difference_rejects_bad_input():
    with pytest.raises(lock.LockError):
        lock.step_difference([1, 2], [1, 2, 3], 100)
    with pytest.raises(lock.LockError):
        lock.step_difference([1, float("nan")], [1, 2], 100)
    with pytest.raises(lock.LockError):
        lock.step_difference([1, 2], [1, 2], 0)
    with pytest.raises(lock.LockError):
        lock.step_response(np.zeros(15), step_index=10, after=10)
