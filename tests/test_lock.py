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


def pulses(time, edges, width=PERIOD / 2):
    """Rail-to-rail pulse train with linear edges rising at each time in edges."""
    wave = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0, 1)
        wave += rise - fall
    return VDD * wave


def loop_run(counts=(32,) * 11, offset=50e-12, charge_pc=0.5, fb_edges=None,
             capacitance=160e-12, ripple=0.0, carrier=3.2e9):
    """Waveforms of a run with the reference rising at 6 ns + k x 10 ns.

    counts[k] is the number of oscillator cycles ending at fb edge k + 1, and
    the control node ramps so that capacitance x dV over the whole run is
    charge_pc, with a ripple of the given amplitude at the carrier.
    """
    n = len(counts) + 1
    time = np.arange(0, (n + 1) * PERIOD, STEP)
    ref_edges = 6e-9 + PERIOD * np.arange(n)
    if fb_edges is None:
        fb_edges = ref_edges + offset
    ref = pulses(time, ref_edges)
    fb = pulses(time, fb_edges, width=2e-9)

    # oscillator phase, piecewise linear between fb edges, with crossings
    # a quarter cycle off the fb edges
    knots = np.concatenate(([0.0], ref_edges + offset, [time[-1]]))
    total = np.concatenate(([0.0], np.cumsum(counts)))
    phase = np.concatenate(([-counts[0] * (ref_edges[0] + offset) / PERIOD], total,
                            [total[-1] + counts[-1] * (time[-1] - knots[-2]) / PERIOD]))
    osc = 0.3 * np.sin(2 * np.pi * (np.interp(time, knots, phase) + 0.25))

    control = (0.85 + charge_pc * 1e-12 / capacitance * time / time[-1]
               + ripple * np.sin(2 * np.pi * carrier * time))
    return time, ref, fb, osc, [(capacitance, control)]


def measure(run, **options):
    time, ref, fb, osc, charges = run
    return lock.measure(time, ref, fb, osc, charges, VDD, **options)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_locked_run_passes_with_exact_figures():
    result = measure(loop_run())
    assert result.cycles == [32] * 10
    assert result.fb_edges == 10
    assert result.start_offset_ps == pytest.approx(50, abs=1)
    assert all(error == pytest.approx(50, abs=1) for error in result.phase_error_ps)
    # the window is eleven periods of a ramp over thirteen
    assert result.net_charge_pc == pytest.approx(0.5 * 11 / 13, rel=0.01)
    assert result.lock_ok == 1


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


# ----------------------------------------------------------------------------
# Sign of the correction
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset, charge, ok", [
    (50e-12, 0.5, 1),
    (-50e-12, -0.5, 1),
    (-50e-12, 0.5, 0),
    (50e-12, -0.5, 0),
])
def test_correction_must_oppose_the_start_offset(offset, charge, ok):
    result = measure(loop_run(offset=offset, charge_pc=charge))
    assert np.sign(result.start_offset_ps) == np.sign(offset)
    assert abs(result.start_offset_ps) == pytest.approx(50, abs=1)
    assert result.lock_ok == ok


def test_negative_gain_flips_the_charge():
    result = measure(loop_run(charge_pc=-0.5), gain_sign=-1)
    assert result.net_charge_pc == pytest.approx(0.5 * 11 / 13, rel=0.02)
    assert result.lock_ok == 1


def test_carrier_ripple_on_the_control_node_is_averaged():
    # the ripple is at opposite phases at the two ends of the window, where
    # point samples would be 77 fC off
    result = measure(loop_run(charge_pc=0.1, capacitance=2e-12, ripple=0.02,
                              carrier=352.5 / 110e-9))
    assert result.net_charge_pc == pytest.approx(0.1 * 11 / 13, rel=0.02)


def test_charge_scales_with_capacitance():
    small = measure(loop_run(charge_pc=0.2, capacitance=5.7e-12)).net_charge_pc
    assert small == pytest.approx(0.2 * 11 / 13, rel=0.02)


# ----------------------------------------------------------------------------
# Missing and extra fb edges
# ----------------------------------------------------------------------------
def test_missing_fb_edge_fails():
    edges = 6e-9 + PERIOD * np.arange(12) + 50e-12
    result = measure(loop_run(fb_edges=np.delete(edges, 6)))
    assert result.fb_per_cycle[6] == 0 and result.lock_ok == 0


def test_extra_fb_edge_fails():
    edges = 6e-9 + PERIOD * np.arange(12) + 50e-12
    extra = np.sort(np.append(edges, edges[3] + 3e-9))
    result = measure(loop_run(fb_edges=extra))
    assert result.fb_per_cycle[3] == 2 and result.lock_ok == 0


def test_no_fb_at_the_start_edge_raises():
    edges = 6e-9 + PERIOD * np.arange(12) + 50e-12
    with pytest.raises(lock.LockError):
        measure(loop_run(fb_edges=edges[1:]))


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
# Loop bench decks
# ----------------------------------------------------------------------------
def loop_bench():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "benches" / "loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(text):
    return {line.split()[0].lower() for line in text.splitlines()
            if line[:1] in ("X", "N", "x", "n")}


def test_transistor_top_is_unchanged():
    bench = loop_bench()
    text = bench.top_text(set())
    assert {"xvco", "xcoil", "xbuf", "xdiv", "xpfd", "xcp", "xlf", "xbias"} <= instances(text)


def test_behavioural_oscillator_replaces_core_and_coil():
    bench = loop_bench()
    names = instances(bench.top_text({"vco"}))
    assert "nvco" in names and "xdiv" in names
    assert "xvco" not in names and "xcoil" not in names
    names = instances(bench.top_text({"vco", "div"}))
    assert "xdiv" not in names and "nvco" in names


def test_code_bits_are_lsb_first():
    bench = loop_bench()
    assert bench.bits(8) == [0, 0, 0, 1]
    assert bench.bits(3) == [1, 1, 0, 0]
