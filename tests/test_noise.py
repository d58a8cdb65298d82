# ----------------------------------------------------------------------------
# test_noise.py    jitter budget arithmetic and the noise bench
# ----------------------------------------------------------------------------
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from design import model_measure, noise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
F0 = 3.2e9
FILTER = (2.7e3, 160e-12, 5.72e-12, 1.3e3, 1.76e-12)


def noise_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def uniform(count=32):
    return 2 * math.pi * np.arange(count) / count


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------
def test_sinusoid_isf_coefficients():
    x = uniform()
    c, rms = noise.isf_coefficients(x, np.cos(x))
    assert abs(c[0]) < 1e-12
    assert c[1] == pytest.approx(1.0, rel=1e-9)
    assert c[2] == pytest.approx(0.0, abs=1e-12)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_offset_isf_gives_c0_twice_the_mean():
    x = uniform()
    c, _ = noise.isf_coefficients(x, 0.3 + np.cos(2 * x))
    assert c[0] == pytest.approx(0.6, rel=1e-9)
    assert c[1] == pytest.approx(0.0, abs=1e-12)
    assert c[2] == pytest.approx(1.0, rel=1e-9)


def test_isf_from_uneven_shuffled_phases():
    rng = np.random.default_rng(7)
    x = np.sort(rng.uniform(0, 2 * math.pi, 48))
    order = rng.permutation(x.size)
    c, rms = noise.isf_coefficients(x[order], (0.2 + np.sin(x))[order])
    assert c[0] == pytest.approx(0.4, rel=0.03)
    assert c[1] == pytest.approx(1.0, rel=0.03)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=0.03)


def test_isf_series_rebuilds_the_samples():
    x = uniform()
    gamma = 0.1 + np.cos(x + 0.4) + 0.2 * np.sin(2 * x)
    at = noise.isf_series(x, gamma)
    assert np.allclose(at(x), gamma, atol=1e-9)
    assert float(at(np.array([0.5]))[0]) == pytest.approx(
        0.1 + math.cos(0.9) + 0.2 * math.sin(1.0), abs=1e-9)


def test_isf_from_kicks_scales_by_charge():
    gamma = noise.isf_from_kicks([0.01, -0.005], 20e-15, 2e-12)
    assert np.allclose(gamma, [1.0, -0.5])
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks([0.01], 0.0, 2e-12)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks([float("nan")], 20e-15, 2e-12)


def test_q_max_of_the_tank():
    # 2 nH at 3.2 GHz is 1.2368 pF; 1 V across it holds 1.2368 pC
    assert noise.q_max(3.2e9, 2e-9, 1.0) == pytest.approx(1.2368e-12, rel=1e-3)
    assert noise.q_max(3.2e9, 2e-9, 2.0) == pytest.approx(2.4736e-12, rel=1e-3)


# ----------------------------------------------------------------------------
# Oscillator phase noise
# ----------------------------------------------------------------------------
def test_white_phase_noise_formula():
    # Gamma_rms^2 S = 1e-24 A^2/Hz, q_max = 1 pC, 1 MHz: 1e-24 / (2e-24 (2 pi 1e6)^2)
    value = noise.oscillator_white(1e6, 1e-24, 1e-12)
    assert value == pytest.approx(0.5 / (2 * math.pi * 1e6) ** 2, rel=1e-9)
    assert noise.oscillator_white(2e6, 1e-24, 1e-12) == pytest.approx(value / 4, rel=1e-9)


def test_flicker_phase_noise_formula():
    at_ref = noise.oscillator_flicker(1e5, 4e-24, 1e-12)
    assert at_ref == pytest.approx(4e-24 / (8e-24 * (2 * math.pi * 1e5) ** 2), rel=1e-9)
    assert noise.oscillator_flicker(1e6, 4e-24, 1e-12) == pytest.approx(at_ref / 100, rel=1e-9)


def test_power_law_through_two_points():
    offsets = np.array([1e4, 1e5, 1e6])
    assert np.allclose(noise.power_law(offsets, ((1e4, 1e-20), (1e6, 1e-22))),
                       [1e-20, 1e-21, 1e-22])
    assert np.allclose(noise.power_law(offsets, ((1e6, 1e-22), (1e4, 1e-20))),
                       [1e-20, 1e-21, 1e-22])
    assert np.all(noise.power_law(offsets, ((1e4, 0.0), (1e6, 1e-22))) == 0)
    with pytest.raises(noise.NoiseError):
        noise.power_law(offsets, ((1e4, 1e-20), (1e4, 1e-22)))


def test_cyclostationary_weights():
    x = uniform(64)
    gamma = np.cos(x)
    flat = np.full(x.size, 1e-22)
    assert noise.white_weight(gamma, flat) == pytest.approx(0.5e-22, rel=1e-9)
    # a source that reaches the tank with the sign of cos x upconverts with
    # c0 = 2 mean |cos x| = 4 / pi; an unsigned one not at all
    signed = noise.flicker_weight(gamma, flat, np.sign(gamma))
    assert signed == pytest.approx((4 / math.pi) ** 2 * 1e-22, rel=1e-3)
    assert noise.flicker_weight(gamma, flat) == pytest.approx(0.0, abs=1e-30)
    with pytest.raises(noise.NoiseError):
        noise.white_weight(gamma, -flat)


def test_noise_where_gamma_is_small_counts_less():
    x = uniform(64)
    gamma = np.cos(x)
    at_peak = np.where(np.abs(np.cos(x)) > 0.9, 1e-22, 0.0)
    at_zero = np.where(np.abs(np.cos(x)) < 0.3, 1e-22, 0.0)
    assert noise.white_weight(gamma, at_peak) > 10 * noise.white_weight(gamma, at_zero)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
def test_open_loop_agrees_with_the_model_bench():
    icp, kvco = 1.12e-3, 125e6
    fc, margin = model_measure.open_loop(icp, kvco, *FILTER)
    gain = noise.open_loop(fc, icp, kvco, 32, FILTER)
    assert abs(gain) == pytest.approx(1.0, rel=1e-6)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(margin, abs=1e-6)


def test_transfer_functions_at_dc_and_far_above():
    shape = (1.12e-3, 125e6, 32, FILTER)
    assert abs(noise.low_pass(1e3, *shape)) == pytest.approx(1.0, abs=1e-3)
    assert abs(noise.low_pass(1e9, *shape)) < 1e-4
    assert abs(noise.high_pass(1e3, *shape)) < 1e-3
    assert abs(noise.high_pass(1e9, *shape)) == pytest.approx(1.0, abs=1e-4)
    offsets = np.logspace(3, 9, 61)
    total = noise.low_pass(offsets, *shape) + noise.high_pass(offsets, *shape)
    assert np.allclose(total, 1.0)


def test_pump_noise_inside_the_loop_is_n_times():
    icp, kvco = 1.12e-3, 125e6
    value = noise.pump_phase_noise(1e3, 1e-22, icp, kvco, 32, FILTER)
    assert value == pytest.approx(0.5 * 1e-22 * (2 * math.pi * 32 / icp) ** 2, rel=1e-3)
    doubled = noise.pump_phase_noise(1e3, 1e-22, 2 * icp, kvco, 32, FILTER)
    assert doubled == pytest.approx(value / 4, rel=1e-3)


def test_control_noise_far_above_the_loop_is_free_running():
    value = noise.control_phase_noise(1e9, 1e-16, 1.12e-3, 125e6, 32, FILTER)
    assert value == pytest.approx(125e6 ** 2 * 1e-16 / (2 * 1e18), rel=1e-3)
    assert noise.control_phase_noise(1e3, 1e-16, 1.12e-3, 125e6, 32, FILTER) < 1e-3 * \
        125e6 ** 2 * 1e-16 / (2 * 1e6)


def test_pump_duty():
    density = noise.pump_duty_density(1e-22, 1e-20, 0.5e-9, 10e-9)
    assert density == pytest.approx(0.05 * 1e-22 + 0.0025 * 1e-20, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.pump_duty_density(1e-22, 1e-20, 11e-9, 10e-9)


# ----------------------------------------------------------------------------
# Switching edges
# ----------------------------------------------------------------------------
def test_edge_crossing_of_a_ramp_gives_its_time_and_slew():
    t = np.linspace(0, 100e-12, 101)
    rising = 1.8 * np.clip((t - 20e-12) / 50e-12, 0, 1)
    crossing, slew = noise.edge_crossing(t, rising, 0.9, "rise", after=0.0)
    assert crossing == pytest.approx(45e-12, abs=1e-16)
    assert slew == pytest.approx(36e9, rel=1e-9)
    crossing, slew = noise.edge_crossing(t, 1.8 - rising, 0.45, "fall", before=100e-12)
    assert crossing == pytest.approx(57.5e-12, abs=1e-16)
    assert slew == pytest.approx(36e9, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.edge_crossing(t, rising, 0.9, "fall", after=0.0)
    with pytest.raises(noise.NoiseError):
        noise.edge_crossing(t, rising, 0.9, "rise", after=50e-12)


def test_edge_crossing_takes_the_first_after_and_the_last_before():
    t = np.linspace(0, 1e-9, 1001)
    clock = np.sin(2 * math.pi * 3.2e9 * t)
    first, _ = noise.edge_crossing(t, clock, 0.0, "rise", after=0.1e-9)
    last, _ = noise.edge_crossing(t, clock, 0.0, "rise", before=0.9e-9)
    assert first == pytest.approx(1 / 3.2e9, abs=1e-15)
    assert last == pytest.approx(2 / 3.2e9, abs=1e-15)


def test_edge_crossing_fails_on_garbled_input():
    t = np.linspace(0, 100e-12, 101)
    with pytest.raises(noise.NoiseError):
        noise.edge_crossing(t, np.full(t.size, float("nan")), 0.9, "rise", after=0.0)
    with pytest.raises(noise.NoiseError):
        noise.edge_crossing(t[::-1], t * 1e10, 0.5, "rise", after=0.0)
    with pytest.raises(noise.NoiseError):
        noise.edge_crossing(t, t * 1e10, 0.5, "up", after=0.0)
    with pytest.raises(noise.NoiseError):
        noise.edge_crossing(t, t * 1e10, 0.5, "rise")


def test_edge_sigma_of_a_known_density():
    # 2e-22 A^2/Hz for 10 ps is 1e-33 C^2, 31.6 aC; on 10 fF that is 3.16 mV,
    # and at 10 V/ns 0.316 ps
    times = np.linspace(0, 10e-12, 5)
    flat = np.full(times.size, 2e-22)
    sigma = noise.edge_sigma(times, flat, 10e-15, 1e10)
    assert sigma == pytest.approx(3.1623e-13, rel=1e-4)
    assert noise.edge_sigma(times, 4 * flat, 10e-15, 1e10) == pytest.approx(2 * sigma, rel=1e-9)
    assert noise.edge_sigma(times, flat, 20e-15, 1e10) == pytest.approx(sigma / 2, rel=1e-9)
    assert noise.edge_sigma(times, flat, 10e-15, 2e10) == pytest.approx(sigma / 2, rel=1e-9)
    # a density that grows along the edge counts by its mean
    ramp = np.linspace(0, 4e-22, 5)
    assert noise.edge_sigma(times, ramp, 10e-15, 1e10) == pytest.approx(sigma, rel=1e-9)


def test_edge_sigma_fails_on_garbled_input():
    times = np.linspace(0, 10e-12, 5)
    with pytest.raises(noise.NoiseError):
        noise.edge_sigma(times, np.full(5, -1e-22), 10e-15, 1e10)
    with pytest.raises(noise.NoiseError):
        noise.edge_sigma(times, np.full(4, 1e-22), 10e-15, 1e10)
    with pytest.raises(noise.NoiseError):
        noise.edge_sigma(times[::-1], np.full(5, 1e-22), 10e-15, 1e10)
    with pytest.raises(noise.NoiseError):
        noise.edge_sigma(times, np.full(5, 1e-22), 0.0, 1e10)


def test_edge_flicker_adds_coherently():
    # 1e-20 A^2/Hz is 0.1 nA/rtHz; over 10 ps into 10 fF at 10 V/ns, 1e-17 s/rtHz
    times = np.linspace(0, 10e-12, 5)
    flat = np.full(times.size, 1e-20)
    assert noise.edge_flicker(times, flat, 10e-15, 1e10) == pytest.approx(1e-34, rel=1e-9)
    # twice the window is four times the density, where white noise gives twice
    longer = np.linspace(0, 20e-12, 5)
    assert noise.edge_flicker(longer, flat, 10e-15, 1e10) == pytest.approx(4e-34, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.edge_flicker(times, np.full(5, float("nan")), 10e-15, 1e10)


def test_reference_edge_noise_integrates_to_its_sigma():
    # white on edges at 100 MHz, 10 kHz to 50 MHz unshaped: sqrt(2 x 49.99 / 100) ps
    offsets = noise.offsets()
    level = noise.edge_phase_noise(offsets, 1e-12, 100e6, F0)
    sigma = noise.rms_jitter(offsets, level, F0)
    assert sigma * 1e12 == pytest.approx(0.99990, rel=1e-3)
    assert noise.rms_jitter(offsets, noise.edge_phase_noise(offsets, 2e-12, 100e6, F0), F0) \
        == pytest.approx(2 * sigma, rel=1e-9)


def test_output_edge_noise_integrates_to_its_share():
    # white on every edge at 3.2 GHz: only 2 x 49.99 MHz / 3.2 GHz of it is in the band
    offsets = noise.offsets()
    level = noise.edge_phase_noise(offsets, 1e-12, F0, F0)
    assert noise.rms_jitter(offsets, level, F0) * 1e12 == pytest.approx(0.17675, rel=1e-3)


def test_slow_edge_noise_integrates_to_its_density():
    # S_tau = 1e-26 s^2 / f: sigma^2 = 1e-26 ln(50e6 / 10e3)
    offsets = noise.offsets()
    level = noise.edge_phase_noise(offsets, 0.0, 100e6, F0, 1e-26 / offsets)
    expected = math.sqrt(1e-26 * math.log(5000))
    assert noise.rms_jitter(offsets, level, F0) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.edge_phase_noise(offsets, -1e-12, 100e6, F0)
    with pytest.raises(noise.NoiseError):
        noise.edge_phase_noise(offsets, 1e-12, 100e6, F0, -1e-26 / offsets)


def test_worst_chain_in_both_orders():
    assert noise.worst_chain({"a": [3e-15, 4e-15], "b": [1e-15, 1e-15]}) == ("a", pytest.approx(5e-15))
    assert noise.worst_chain({"b": [1e-15, 1e-15], "a": [3e-15, 4e-15]}) == ("a", pytest.approx(5e-15))
    with pytest.raises(noise.NoiseError):
        noise.worst_chain({})
    with pytest.raises(noise.NoiseError):
        noise.worst_chain({"a": [float("nan")]})


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
def test_flat_phase_noise_integrates_to_known_jitter():
    # -120 dBc/Hz from 10 kHz to 50 MHz: sqrt(2e-12 x 49.99e6) = 10.0 mrad, 0.4972 ps
    offsets = noise.offsets()
    sigma = noise.rms_jitter(offsets, np.full(offsets.size, 1e-12), F0)
    assert sigma == pytest.approx(math.sqrt(2e-12 * (50e6 - 10e3)) / (2 * math.pi * F0), rel=0.01)
    assert sigma * 1e12 == pytest.approx(0.4972, rel=0.01)


def test_falling_phase_noise_integrates_to_known_jitter():
    offsets = noise.offsets()
    level = 1e-2 / offsets ** 2
    expected = math.sqrt(2 * 1e-2 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * F0)
    assert noise.rms_jitter(offsets, level, F0) == pytest.approx(expected, rel=0.01)
    assert noise.rms_jitter(offsets, 4 * level, F0) == pytest.approx(2 * expected, rel=0.01)


def test_integration_needs_the_whole_band():
    offsets = np.logspace(5, 8, 31)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(offsets, np.full(offsets.size, 1e-12), F0)
    offsets = noise.offsets()
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(offsets[::-1], np.full(offsets.size, 1e-12), F0)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(offsets, np.full(offsets.size, float("nan")), F0)


# ----------------------------------------------------------------------------
# Kicked transients
# ----------------------------------------------------------------------------
def kicked_crossings(shift_of_phase, period=1 / F0, kicks=32, spacing=8, start=15e-9):
    """Crossings of an ideal oscillator and of a copy whose phase steps by
    shift_of_phase(x) one cycle after each kick."""
    reference = np.arange(int((start + (kicks + 1) * spacing * period) / period)) * period
    centres = np.array([start + (k * spacing + k / kicks) * period for k in range(kicks)])
    phases = 2 * math.pi * np.mod(centres, period) / period
    advance = np.zeros_like(reference)
    for centre, x in zip(centres, phases):
        advance[reference > centre + period] += shift_of_phase(x)
    kicked = reference - advance / (2 * math.pi) * period
    return reference, kicked, centres, phases


def test_kick_shifts_recover_a_known_sensitivity():
    reference, kicked, centres, phases = kicked_crossings(lambda x: 0.01 * math.cos(x))
    found_phases, shifts = noise.kick_shifts(reference, kicked, centres, (4, 8))
    assert np.allclose(found_phases, phases, atol=1e-6)
    assert np.allclose(shifts, 0.01 * np.cos(phases), atol=1e-9)


def test_kick_shift_sign_is_positive_for_an_advance():
    reference, kicked, centres, _ = kicked_crossings(lambda x: 0.02)
    _, shifts = noise.kick_shifts(reference, kicked, centres, (4, 8))
    assert np.all(shifts > 0.019)
    _, shifts = noise.kick_shifts(kicked, reference, centres, (4, 8))
    assert np.all(shifts < -0.019)


def test_kick_shifts_fail_without_crossings():
    reference, kicked, centres, _ = kicked_crossings(lambda x: 0.01)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(reference[:100], kicked[:100], centres, (4, 8))
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(reference, kicked[:len(kicked) // 2], centres, (4, 8))


def test_rising_crossings_interpolate():
    t = np.linspace(0, 1e-9, 1001)
    crossings = noise.rising_crossings(t, np.sin(2 * math.pi * 3.2e9 * t - 0.3))
    expected = (0.3 / (2 * math.pi) + np.arange(4)) / 3.2e9
    assert np.allclose(crossings, expected[expected < 1e-9], atol=1e-15)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------
def test_noise_raw_is_read_by_generator():
    data = noise.read_noise_raw(CASES / "noise_pump_small.txt", [1e4, 1e6])
    devices = noise.device_densities(data)
    assert set(devices) == {"m.xcp.xmup.msky130_fd_pr__pfet_01v8", "r.xbias.xr1.rbody"}
    total, flicker = devices["m.xcp.xmup.msky130_fd_pr__pfet_01v8"]
    assert np.allclose(total, [25e-22, 3.162277660168380e-11 ** 2])
    assert np.allclose(flicker, [16e-22, 1e-22])
    total, flicker = devices["r.xbias.xr1.rbody"]
    assert np.allclose(total, [4e-22, 4e-22]) and np.allclose(flicker, 0)


def test_noise_raw_fails_when_garbled_missing_or_other():
    with pytest.raises(noise.NoiseError):
        noise.read_noise_raw(CASES / "noise_pump_garbled.txt")
    with pytest.raises(noise.NoiseError):
        noise.read_noise_raw(CASES / "noise_pump_missing.txt")
    with pytest.raises(noise.NoiseError):
        noise.read_noise_raw(CASES / "noise_pump_small.txt", [1e4, 1e7])


def test_noise_raw_fails_on_an_integrated_plot(tmp_path):
    text = (CASES / "noise_pump_small.txt").read_text()
    path = tmp_path / "integrated.raw"
    path.write_text(text.replace("Noise Spectral Density Curves", "Integrated Noise"))
    with pytest.raises(noise.NoiseError):
        noise.read_noise_raw(path)


def test_negative_noise_fails(tmp_path):
    text = (CASES / "noise_pump_small.txt").read_text()
    path = tmp_path / "negative.raw"
    path.write_text(text.replace("\t4.000000000000000e-11", "\t-4.000000000000000e-11"))
    with pytest.raises(noise.NoiseError):
        noise.read_noise_raw(path)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
DRAWN = """* vco_core, extracted
.subckt vco_core outp outn vtune f1 f2 f3 t1 b0 b1 b2 b3 iref en vdd vss
X0 vss gtail tail vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X2 outn yb1 sky130_fd_pr__cap_mim_m3_1 l=6 w=10.8
X4 tail outp outn vss sky130_fd_pr__nfet_01v8 ad=1.395 pd=9.62 as=0.7425 ps=4.83 w=4.5 l=0.15
X7 tail gtail vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.3
X9 iref iref vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
C1 gtail vss 1f
.ends
.subckt other a b
X1 a gtail b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_tail_devices_of_schematic_and_drawn_core(tmp_path):
    bench = noise_bench()
    assert bench.tail_devices(ROOT / "circuits" / "vco_core.sp") == {"xmref", "xmtail"}
    drawn = tmp_path / "vco_core.spice"
    drawn.write_text(DRAWN)
    assert bench.tail_devices(drawn) == {"x0", "x7", "x9"}
    with pytest.raises(bench.BenchError):
        bench.tail_devices(ROOT / "circuits" / "loop_filter.sp")


def test_groups_of_generators():
    bench = noise_bench()
    assert bench.group_of("m.xvco.xm1.msky130_fd_pr__nfet_01v8", {"xmtail"}) == ("oscillator", False)
    assert bench.group_of("m.xvco.xmtail.msky130_fd_pr__nfet_01v8", {"xmtail"}) == ("oscillator", True)
    assert bench.group_of("r.xvbias.xrf1.rbody") == ("vvar", False)
    assert bench.group_of("m.xbias.xm3.msky130_fd_pr__pfet_01v8")[0] == "bias"
    assert bench.group_of("m.xbuf.xmp1p.msky130_fd_pr__pfet_01v8")[0] == "buffer"
    with pytest.raises(bench.BenchError):
        bench.group_of("r.rstray")


# ----------------------------------------------------------------------------
# Recorded budget
# ----------------------------------------------------------------------------
EDGE_GROUPS = {"detector": "detector", "divider": "divider", "buffer_loop": "buffer",
               "buffer_output": "buffer"}


def louder(inputs, factor, groups=None):
    """The recorded inputs with every density of the groups times factor."""
    case = json.loads(json.dumps(inputs))
    for group, weights in case["oscillator"]["weights"].items():
        if groups is None or group in groups:
            case["oscillator"]["weights"][group] = [factor * w for w in weights]
    for group, densities in case["pump"].items():
        if groups is None or group in groups:
            case["pump"][group] = [[factor * v for v in row] for row in densities]
    for group, density in case["tail"].items():
        if groups is None or group in groups:
            case["tail"][group] = [factor * v for v in density]
    for group in ("filter", "taps"):
        if groups is None or {"filter": "filter", "taps": "vvar"}[group] in groups:
            case[group] = [factor * v for v in case[group]]
    for path, (sigma, low, high) in case["edges"].items():
        if groups is None or EDGE_GROUPS[path] in groups:
            case["edges"][path] = [math.sqrt(factor) * sigma, factor * low, factor * high]
    return case


def test_recorded_budget_gives_its_jitter():
    bench = noise_bench()
    inputs = json.loads((CASES / "noise_budget_tt.json").read_text())
    total, shares, _, _ = bench.jitter(inputs)
    assert total * 1e12 == pytest.approx(inputs["jitter_rms_ps"], rel=1e-6)
    assert total == pytest.approx(noise.root_sum_square([shares[g] for g in bench.GROUPS]),
                                  rel=1e-3)


def test_tail_gain_sets_the_tail_share():
    bench = noise_bench()
    inputs = json.loads((CASES / "noise_budget_tt.json").read_text())
    quiet = json.loads(json.dumps(inputs))
    quiet["tail_gain"] = 0.0
    _, shares, _, _ = bench.jitter(inputs)
    _, without, _, _ = bench.jitter(quiet)
    assert without["bias"] < shares["bias"]
    assert "bias through the tail" in shares
    assert without["bias through the tail"] < 1e-100
    doubled = json.loads(json.dumps(inputs))
    doubled["tail_gain"] = -2 * inputs["tail_gain"]
    _, twice, _, _ = bench.jitter(doubled)
    assert twice["bias through the tail"] == pytest.approx(2 * shares["bias through the tail"],
                                                           rel=1e-6)


def test_four_times_the_noise_fails_the_row():
    bench = noise_bench()
    inputs = json.loads((CASES / "noise_budget_tt.json").read_text())
    total, _, _, _ = bench.jitter(inputs)
    loud, _, _, _ = bench.jitter(louder(inputs, 16.0))
    assert loud == pytest.approx(4 * total, rel=1e-6)
    assert loud * 1e12 > 1.5
    quiet, _, _, _ = bench.jitter(louder(inputs, 1 / 16))
    assert quiet == pytest.approx(total / 4, rel=1e-6)
    assert quiet * 1e12 < 1.5


def test_one_louder_source_moves_its_own_share():
    bench = noise_bench()
    inputs = json.loads((CASES / "noise_budget_tt.json").read_text())
    _, shares, _, _ = bench.jitter(inputs)
    for group in ("pump", "oscillator", "vvar", "bias", "detector", "divider"):
        _, loud, _, _ = bench.jitter(louder(inputs, 4.0, {group}))
        assert loud[group] == pytest.approx(2 * shares[group], rel=1e-6)
        others = [name for name in bench.GROUPS if name != group]
        assert all(loud[name] == pytest.approx(shares[name], rel=1e-9) for name in others)


def test_garbled_budget_fails():
    bench = noise_bench()
    inputs = json.loads((CASES / "noise_budget_tt.json").read_text())
    inputs["filter"] = inputs["filter"][:-3]
    with pytest.raises(ValueError):
        bench.jitter(inputs)
    inputs = json.loads((CASES / "noise_budget_tt.json").read_text())
    inputs["loop"]["reset_pulse"] = 20e-9
    with pytest.raises(noise.NoiseError):
        bench.jitter(inputs)


def quiet_edges(inputs, **paths):
    """The recorded inputs with every edge path silent but those given."""
    case = json.loads(json.dumps(inputs))
    case["edges"] = {path: [0.0, 0.0, 0.0] for path in EDGE_GROUPS}
    case["edges"] |= {path: list(values) for path, values in paths.items()}
    return case


def test_edge_paths_reach_the_output_as_placed():
    bench = noise_bench()
    inputs = json.loads((CASES / "noise_budget_tt.json").read_text())
    _, output, _, _ = bench.jitter(quiet_edges(inputs, buffer_output=[1e-12, 0, 0]))
    assert output["buffer edges at the output"] * 1e12 == pytest.approx(0.17675, rel=1e-3)
    _, detector, _, _ = bench.jitter(quiet_edges(inputs, detector=[1e-12, 0, 0]))
    _, divider, _, _ = bench.jitter(quiet_edges(inputs, divider=[1e-12, 0, 0]))
    _, loop, _, _ = bench.jitter(quiet_edges(inputs, buffer_loop=[1e-12, 0, 0]))
    # through the loop's low-pass of about 2 MHz only some 4 % of the
    # 50 MHz band is left, which is 0.2 to 0.4 of the edge's sigma
    shaped = detector["detector edges through the loop"]
    assert 0.2e-12 < shaped < 0.4e-12
    assert divider["divider edges through the loop"] == pytest.approx(shaped, rel=1e-9)
    assert loop["buffer edges through the loop"] == pytest.approx(shaped, rel=1e-9)
    assert detector["detector"] == pytest.approx(shaped, rel=1e-9)


def test_edge_paths_take_the_louder_chain_in_both_orders():
    bench = noise_bench()
    quiet = [[1e-15] * 3, [1e-35] * 3, [1e-37] * 3]
    loud = [[4e-15] * 3, [2e-35] * 3, [2e-37] * 3]
    chains = {"up": quiet, "upb": loud, "dn": loud, "dnb": quiet, "fb": quiet, "ck": quiet,
              "ckb": loud}
    paths = bench.edge_paths(chains)
    swapped = bench.edge_paths(chains | {"up": loud, "upb": quiet, "dn": quiet, "dnb": loud})
    for result in (paths, swapped):
        assert result["detector"][0] == pytest.approx(math.sqrt(2 * 3 * 16e-30), rel=1e-9)
        assert result["detector"][1] == pytest.approx(2 * 6e-35, rel=1e-9)
        assert result["divider"][0] == pytest.approx(math.sqrt(3) * 1e-15, rel=1e-9)
        assert result["buffer_loop"][2] == pytest.approx(6e-37, rel=1e-9)
        assert result["buffer_output"][1] == pytest.approx(3e-35, rel=1e-9)


def test_missing_or_garbled_edges_fail():
    bench = noise_bench()
    inputs = json.loads((CASES / "noise_budget_tt.json").read_text())
    for garble in ({}, {"detector": [1e-13, 0.0]}, {"divider": [float("nan"), 0.0, 0.0]},
                   {"buffer_output": [-1e-13, 0.0, 0.0]}):
        case = json.loads(json.dumps(inputs))
        case["edges"] = case["edges"] | garble if garble else {}
        with pytest.raises(noise.NoiseError):
            bench.jitter(case)
    del inputs["edges"]
    with pytest.raises(noise.NoiseError):
        bench.jitter(inputs)


def test_edge_chains_name_nodes_of_their_cells(tmp_path):
    bench = noise_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                                 for cell in bench.EXPOSED))
    for cell, exposed in bench.EXPOSED.items():
        ports, body = bench.subckt_text(netlist, cell)
        text = " ".join(line.lower() for line in body if not line.startswith("*"))
        assert all(f" {node} " in f" {text} " for node in exposed), cell
        opened = bench.opened_cell(netlist, cell)[1]
        assert opened[0].split()[2:] == ports + exposed
    for chain in bench.EDGE_CHAINS.values():
        for cell, instance, node, edge in chain:
            ports = bench.subckt_text(netlist, cell)[0]
            assert node in ports or node in bench.EXPOSED[cell]
            assert edge in ("rise", "fall")
            assert set(bench.port_nets(cell, instance, ports)) == set(ports + bench.EXPOSED[cell])
    with pytest.raises(bench.BenchError):
        bench.subckt_text(netlist, "nokit_cell")
    with pytest.raises(bench.BenchError):
        bench.port_nets("pfd", "xpfd", ["ref", "clock"])


def test_held_edge_deck_holds_all_but_its_node(tmp_path):
    bench = noise_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "tspc_div2.sp").read_text())
    cells = {"tspc_div2": bench.opened_cell(netlist, "tspc_div2")}
    nets = bench.port_nets("tspc_div2", "xdiv.x2", cells["tspc_div2"][0])
    points = bench.EDGE_POINTS
    values = {net: np.linspace(0.1, 0.5, points) for net in nets.values() if net not in ("vdd", "0")}
    copies = [{"cell": "tspc_div2", "node": "d", "nets": nets, "values": values}]
    lines = bench.held_edge_deck("header.spice", netlist, cells, copies, "held").splitlines()
    assert "Rs0 c0_hold c0_d 1 noisy=0" in lines
    assert "Xc0 c0_ck c0_q c0_rst vdd 0 c0_y c0_d tspc_div2_open" in lines
    assert {line.split()[0] for line in lines if line.startswith("Vc0_")} == \
        {"Vc0_ck", "Vc0_q", "Vc0_rst", "Vc0_y"}
    assert sum(line.startswith("alter ") for line in lines) == 5 * points
    assert "alter vh0 dc = 0.500000" in lines
    assert sum(line.startswith("noise v(sum) vac") for line in lines) == 2 * points
    assert [index for index, line in enumerate(lines) if line == "op"] == \
        [max(index for index, line in enumerate(lines) if line.startswith("alter ")) + 1]
    assert f"print cur_{points - 1}_0" in lines


def test_transients_take_klu_and_noise_decks_do_not():
    bench = noise_bench()
    kicked = bench.kick_deck("header.spice", "cells.spice", 6, 0.83, 1.8, 20e-15,
                             "kicked.dat").splitlines()
    tail = bench.tail_deck("header.spice", "cells.spice", 6, 0.83, 1e-6, "tail.dat").splitlines()
    held = bench.held_deck("header.spice", "cells.spice", 6, 0.83, [(1.9, 1.7), (1.7, 1.9)],
                           "held")
    for deck, probes in ((kicked, "v(outp) v(outn)"), (tail, "v(outp) v(outn) i(vdd)")):
        assert "option method=trap klu" in deck
        assert deck.index(f"save {probes}") < next(k for k, line in enumerate(deck)
                                                   if line.startswith("tran "))
    assert "klu" not in held.lower()
    assert held.count("\nnoise v(outp,outn) vhp ") == 4
    assert held.index("option noopiter") < held.index("\nnoise ")


def test_tap_sensitivity_runs_take_klu(monkeypatch):
    bench = noise_bench()
    seen = {}

    def short_run(runs, name, extra, nodes):
        seen[name] = list(extra)
        return {"freq": 3.2e9, **{node: 0.9 for node in nodes}}

    monkeypatch.setattr(bench.model_fit, "short_run", short_run)
    monkeypatch.setattr(bench.model_fit, "tap_fit", lambda short: ((1.0, 2.0, 3.0), short))
    bench.tap_weights(None)
    assert set(seen) == {"base", "f1", "f2", "f3"}
    for name, extra in seen.items():
        # the stair deck carries KLU itself, once
        deck = bench.model_fit.vco.deck(bench.model_fit.MID_BAND, "header.spice", "cells.spice",
                                        "\n".join(extra), "tune.dat")
        assert deck.splitlines().count(".option klu") == 1
        assert sum(line.startswith("Ishift") for line in extra) == (name != "base")


def held_raws(folder, prefix, flicker=CASES / "noise_pump_small.txt"):
    """A bias point's two spectra: the small pump case as its flicker
    points, and the case's first point moved to f0 as its white one."""
    text = (CASES / "noise_pump_small.txt").read_text()
    head, values = text.split("Values:\n")
    first = values.split(" 1\t")[0].replace("1.000000000000000e+04", "3.200000000000000e+09")
    (folder / f"{prefix}_white.raw").write_text(
        head.replace("No. Points: 2", "No. Points: 1") + "Values:\n" + first)
    if flicker:
        (folder / f"{prefix}_flicker.raw").write_text(Path(flicker).read_text())


def test_held_spectra_take_white_at_f0_and_flicker_at_both_points(tmp_path):
    bench = noise_bench()
    held_raws(tmp_path, "held_03")
    lines = bench.noise_lines("v(outp,outn)", "vhp", "held_03")
    assert "noise v(outp,outn) vhp lin 1 3.2e+09 3.2e+09 1" in lines
    assert "noise v(outp,outn) vhp lin 2 10000 1e+06 1" in lines
    spectra = bench.held_spectra(tmp_path, "held_03")
    mos, resistor = "m.xcp.xmup.msky130_fd_pr__pfet_01v8", "r.xbias.xr1.rbody"
    assert spectra["white"][mos] == pytest.approx(25e-22, rel=1e-9)
    assert spectra["flicker_low"][mos] == pytest.approx(16e-22, rel=1e-9)
    assert spectra["flicker_high"][mos] == pytest.approx(1e-22, rel=1e-9)
    assert spectra["white"][resistor] == pytest.approx(4e-22, rel=1e-9)
    assert spectra["flicker_low"][resistor] == 0 and spectra["flicker_high"][resistor] == 0


def test_held_spectra_fail_when_missing_garbled_or_apart(tmp_path):
    bench = noise_bench()
    held_raws(tmp_path, "missing", flicker=None)
    with pytest.raises(noise.NoiseError):
        bench.held_spectra(tmp_path, "missing")
    held_raws(tmp_path, "garbled", flicker=CASES / "noise_pump_garbled.txt")
    with pytest.raises(noise.NoiseError):
        bench.held_spectra(tmp_path, "garbled")
    held_raws(tmp_path, "apart")
    raw = tmp_path / "apart_flicker.raw"
    raw.write_text(raw.read_text().replace("xr1.rbody", "xr2.rbody"))
    with pytest.raises(bench.BenchError):
        bench.held_spectra(tmp_path, "apart")


def test_edge_times_fail_without_edges():
    bench = noise_bench()
    t = np.linspace(0, 15e-9, 1501)
    waves = {net: np.full(t.size, 0.2) for chain in bench.EDGE_CHAINS.values()
             for cell, instance, node, _ in chain
             for net in bench.port_nets(cell, instance, [] if node in bench.EXPOSED[cell]
                                        else [node]).values()}
    waves |= {net: np.full(t.size, 0.2) for net in ("fb", "ck", "ckb", "up", "upb", "dn", "dnb")}
    with pytest.raises(noise.NoiseError):
        bench.edge_times(t, waves, 1.8)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def plot_module():
    spec = importlib.util.spec_from_file_location("plot_noise", ROOT / "design" / "plot_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_reads_phase_noise_and_fails_when_garbled(tmp_path):
    plot = plot_module()
    path = tmp_path / "phase_noise.csv"
    path.write_text("# estimate\noffset_hz,pump,total\n1e4,-110,-109\n1e5,-111,-110\n")
    offsets, sources = plot.read_phase_noise(path)
    assert np.allclose(offsets, [1e4, 1e5]) and np.allclose(sources["total"], [-109, -110])
    path.write_text("offset_hz,pump,total\n1e4,-110\n1e5,-111,-110\n")
    with pytest.raises(plot.PlotError):
        plot.read_phase_noise(path)
    with pytest.raises(plot.PlotError):
        plot.read_phase_noise(tmp_path / "missing.csv")
    (tmp_path / "budget.json").write_text("{\"corner\": \"tt\"}")
    with pytest.raises(plot.PlotError):
        plot.read_budget(tmp_path / "budget.json")
