# ----------------------------------------------------------------------------
# test_pfd_bias.py    detector, filter and bias measurements and netlists
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from design import bias_measure, pfd_measure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


# ----------------------------------------------------------------------------
# Synthetic detector waveforms
# ----------------------------------------------------------------------------

def pulse_train(t, starts, widths, edge=20 * PS, vdd=1.8):
    """Trapezoid pulses whose width at half swing is exactly widths."""
    v = np.zeros_like(t)
    for s, w in zip(starts, widths):
        rise = np.clip((t - (s - edge / 2)) / edge, 0, 1)
        fall = np.clip((t - (s + w - edge / 2)) / edge, 0, 1)
        v = np.maximum(v, vdd * (rise - fall))
    return v


@pytest.fixture
def grid():
    return np.arange(0, 40e-9, 1 * PS)


def test_crossings_find_rise_and_fall_in_order(grid):
    v = pulse_train(grid, [5e-9], [300 * PS])
    assert pfd_measure.crossings(grid, v, 0.9, "rise") == pytest.approx([5e-9], abs=0.1 * PS)
    assert pfd_measure.crossings(grid, v, 0.9, "fall") == pytest.approx([5.3e-9], abs=0.1 * PS)


def test_high_time_is_the_pulse_width(grid):
    v = pulse_train(grid, [5e-9, 15e-9], [300 * PS, 150 * PS])
    assert pfd_measure.high_time(grid, v, 0.9, 4e-9, 10e-9) == pytest.approx(300 * PS, abs=0.2 * PS)
    assert pfd_measure.high_time(grid, v, 0.9, 14e-9, 20e-9) == pytest.approx(150 * PS, abs=0.2 * PS)


def test_transfer_sign_follows_the_longer_output(grid):
    edges = [5e-9, 15e-9, 25e-9]
    up = pulse_train(grid, edges, [400 * PS, 250 * PS, 250 * PS])
    dn = pulse_train(grid, edges, [250 * PS, 250 * PS, 450 * PS])
    deltas = pfd_measure.transfer(grid, up, dn, 0.9, edges, 3e-9, 7e-9)
    assert deltas == pytest.approx([150 * PS, 0, -200 * PS], abs=0.3 * PS)
    swapped = pfd_measure.transfer(grid, dn, up, 0.9, edges, 3e-9, 7e-9)
    assert swapped == pytest.approx(-deltas, abs=0.3 * PS)


def test_gain_fit_returns_slope_and_offset():
    phases = np.array([-500, -100, -10, 0, 10, 100, 500]) * PS
    slope, offset = pfd_measure.fit_gain(phases, 0.5 * phases + 3 * PS, 500 * PS)
    assert slope == pytest.approx(0.5, rel=1e-6)
    assert offset == pytest.approx(3 * PS, rel=1e-6)


def test_dead_zone_zero_for_linear_transfer():
    phases = np.array([-50, -20, -5, -2, 0, 2, 5, 20, 50]) * PS
    assert pfd_measure.dead_zone(phases, phases + 1 * PS) == 0


def test_dead_zone_reports_the_widest_side_in_both_orders():
    phases = np.array([-50, -30, -10, -2, 0, 2, 10, 30, 50]) * PS
    flat = np.where((phases > -15 * PS) & (phases < 35 * PS), 0.0, phases)
    assert pfd_measure.dead_zone(phases, flat) == pytest.approx(30 * PS)
    assert pfd_measure.dead_zone(-phases, -flat) == pytest.approx(30 * PS)


def test_narrowest_pulse_in_both_orders(grid):
    wide = pfd_measure.pulse_widths(grid, pulse_train(grid, [5e-9], [300 * PS]), 0.9)
    narrow = pfd_measure.pulse_widths(grid, pulse_train(grid, [5e-9], [150 * PS]), 0.9)
    assert pfd_measure.narrowest(wide, narrow) == pytest.approx(150 * PS, abs=0.2 * PS)
    assert pfd_measure.narrowest(narrow, wide) == pytest.approx(150 * PS, abs=0.2 * PS)


def test_down_share_counts_dn_time(grid):
    up = pulse_train(grid, [5e-9], [200 * PS])
    dn = pulse_train(grid, [15e-9], [1800 * PS])
    assert pfd_measure.down_share(grid, up, dn, 0.9, 1e-9, 39e-9) == pytest.approx(0.9, abs=1e-3)


def test_average_of_a_ramp_and_a_pulse(grid):
    assert pfd_measure.average(grid, 2 * grid / grid[-1], 0, grid[-1]) == pytest.approx(1.0, rel=1e-9)
    v = pulse_train(grid, [5e-9], [1e-9])
    assert pfd_measure.average(grid, v, 0, 10e-9) == pytest.approx(0.18, rel=1e-3)
    with pytest.raises(pfd_measure.MeasureError):
        pfd_measure.average(grid, v, 0, 80e-9)


@pytest.mark.parametrize("case", ["nan", "length", "order", "window"])
def test_garbled_waveforms_fail(grid, case):
    v = pulse_train(grid, [5e-9], [300 * PS])
    t = grid
    if case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "length":
        v = v[:-5]
    elif case == "order":
        t = grid.copy()
        t[50], t[51] = t[51], t[50]
    with pytest.raises(pfd_measure.MeasureError):
        stop = 50e-9 if case == "window" else 10e-9
        pfd_measure.high_time(t, v, 0.9, 1e-9, stop)


def test_missing_pulses_and_phases_fail(grid):
    with pytest.raises(pfd_measure.MeasureError):
        pfd_measure.narrowest(np.array([]), np.array([200 * PS]))
    with pytest.raises(pfd_measure.MeasureError):
        pfd_measure.dead_zone(np.array([-10, 10]) * PS, np.array([-10, 10]) * PS)
    with pytest.raises(pfd_measure.MeasureError):
        pfd_measure.fit_gain(np.array([0, 1]) * PS, np.array([0, 1]) * PS, 500 * PS)
    with pytest.raises(pfd_measure.MeasureError):
        pfd_measure.down_share(grid, 0 * grid, 0 * grid, 0.9, 1e-9, 30e-9)


# ----------------------------------------------------------------------------
# Bias measurements
# ----------------------------------------------------------------------------

def test_print_file_is_read():
    values = bias_measure.read_print(CASES / "bias_op_print.txt", ["i(vsense_ivco)", "i(vdd)"])
    assert values["i(vsense_ivco)"] == pytest.approx(1.119933e-04)
    assert values["i(vdd)"] == pytest.approx(-2.72445e-04)


def test_garbled_or_missing_print_file_fails():
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.read_print(CASES / "bias_op_garbled.txt", ["i(vsense_icp)"])
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.read_print(CASES / "bias_op_garbled.txt", ["i(vdd)"])
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.read_print(CASES / "no_such_file.txt", ["i(vdd)"])


def test_spread_in_both_orders():
    cold, hot = [60e-6, 62e-6], [140e-6, 150e-6]
    assert bias_measure.spread([cold, hot]) == (60e-6, 150e-6)
    assert bias_measure.spread([hot, cold]) == (60e-6, 150e-6)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.spread([cold, [np.nan]])


def test_worst_supply_change_in_both_orders():
    flat = np.linspace(99e-6, 101e-6, 19)
    steep = np.linspace(95e-6, 105e-6, 19)
    assert bias_measure.worst_supply_change([flat, steep]) == pytest.approx(10.0, rel=1e-6)
    assert bias_measure.worst_supply_change([steep, flat]) == pytest.approx(10.0, rel=1e-6)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.worst_supply_change([np.zeros(5)])


def test_drift_keeps_the_sign_of_the_larger_change():
    assert bias_measure.drift_pct({-40: 0.9, 27: 1.0, 125: 1.2}) == pytest.approx(20.0)
    assert bias_measure.drift_pct({-40: 1.2, 27: 1.0, 125: 0.9}) == pytest.approx(20.0)
    assert bias_measure.drift_pct({-40: 0.7, 27: 1.0, 125: 1.2}) == pytest.approx(-30.0)
    assert bias_measure.drift_pct({125: 0.7, 27: 1.0, -40: 1.2}) == pytest.approx(-30.0)


def test_drift_is_relative_to_the_room_value():
    assert bias_measure.drift_pct({-40: 150e-3, 27: 200e-3, 125: 300e-3}) == pytest.approx(50.0)


def test_drift_without_room_value_or_with_a_bad_product_fails():
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.drift_pct({-40: 1.0, 125: 1.1})
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.drift_pct({27: 1.0})
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.drift_pct({-40: np.nan, 27: 1.0, 125: 1.1})
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.drift_pct({-40: -1.0, 27: 1.0, 125: 1.1})


def test_bias_icp_comes_from_a_resistor_like_r1():
    devices = {words[0]: words for words in cards("bias")}
    r1 = next(words for words in cards("loop_filter") if words[0] == "XR1")
    width = dict(w.split("=") for w in r1 if "=" in w)["w"]
    for name in ("XRP", "XR2A", "XR2B"):
        assert "sky130_fd_pr__res_high_po" in devices[name]
        assert dict(w.split("=") for w in devices[name] if "=" in w)["w"] == width
    assert devices["XMO_icp"][2] != "p2"
    assert devices["XMI1"][2] == "pg"


def test_window_mean_removes_point_to_point_ringing():
    t = np.arange(0, 1e-6, 5e-9)
    ringing = 78e-6 + 4e-6 * (-1) ** np.arange(t.size)
    times, mean = bias_measure.window_mean(t, ringing, 20e-9, 5e-9)
    assert np.allclose(mean, 78e-6, rtol=1e-9)
    assert times[0] == pytest.approx(15e-9)


def test_window_mean_delays_a_step_by_half_the_window():
    t = np.arange(0, 1e-6, 5e-9)
    step = np.where(t >= 500e-9, 100e-6, 0.0)
    times, mean = bias_measure.window_mean(t, step, 20e-9, 5e-9)
    half = times[np.argmax(mean >= 50e-6)]
    assert half == pytest.approx(510e-9, abs=6e-9)


def test_window_mean_of_garbled_input_fails():
    t = np.arange(0, 1e-6, 5e-9)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.window_mean(t, np.ones(t.size - 1), 20e-9, 5e-9)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.window_mean(t[::-1], np.ones(t.size), 20e-9, 5e-9)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.window_mean(t, np.full(t.size, np.nan), 20e-9, 5e-9)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.window_mean(t, np.ones(t.size), 0, 5e-9)


def test_settle_time_of_a_known_exponential():
    t = np.linspace(0, 100e-6, 100001)
    tau = 10e-6
    current = 100e-6 * (1 - np.exp(-t / tau))
    # within 5% after tau*ln(20)
    settle = bias_measure.settle_time(t, current, 100e-6, 0.05)
    assert settle == pytest.approx(tau * np.log(20), abs=2e-9)


def test_core_that_never_starts_fails():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.settle_time(t, 1e-9 * np.ones_like(t), 100e-6, 0.05)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.settle_time(t, 1e-4 * np.ones_like(t), -1e-4, 0.05)


# ----------------------------------------------------------------------------
# Netlists: one subcircuit, fixed ports, kit devices only
# ----------------------------------------------------------------------------

PORTS = {"pfd": "ref fb up upb dn dnb en vdd vss",
         "loop_filter": "in out vss",
         "bias": "en ivco icp ibuf vdd vss",
         "varactor_bias": "f1 f2 f3 t1 vdd vss"}
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__pfet_01v8_lvt",
       "sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__cap_mim_m3_1",
       "sky130_fd_pr__pnp_05v5_W3p40L3p40"}


def cards(name):
    text = (ROOT / "circuits" / f"{name}.sp").read_text()
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_one_subcircuit_with_its_ports(name):
    lines = cards(name)
    heads = [words for words in lines if words[0].lower() == ".subckt"]
    assert len(heads) == 1
    assert heads[0][1] == name and " ".join(heads[0][2:]) == PORTS[name]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_only_kit_devices_with_junctions(name):
    devices = [words for words in cards(name) if not words[0].startswith(".")]
    assert devices
    for words in devices:
        assert words[0][0].upper() == "X", f"{words[0]} is not a kit instance"
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        assert model in KIT
        params = dict(w.split("=") for w in words if "=" in w)
        assert "m" not in params and "mult" not in params
        if "fet" in model:
            for key in ("ad", "as", "pd", "ps"):
                assert float(params[key]) > 0, f"{words[0]} has no {key}"
            assert float(params["l"]) >= 0.15


def test_bias_devices_are_long():
    for words in cards("bias"):
        if "fet" in " ".join(words):
            name = words[0]
            length = float(dict(w.split("=") for w in words if "=" in w)["l"])
            if not name.startswith(("XMS_", "XMEN")):
                assert length >= 0.3, f"{name} is shorter than twice the minimum"


def test_filter_values_follow_the_plan():
    values = {words[0]: dict(w.split("=") for w in words if "=" in w)
              for words in cards("loop_filter") if words[0].startswith("X")}
    area = sum((float(p["w"]) + 0.15) * (float(p["l"]) + 0.15)
               for name, p in values.items() if name.startswith("XC1"))
    assert 2e-15 * area * 1e12 == pytest.approx(160e-12 * 1e12, rel=0.01)
    assert {"XR1", "XR3", "XC2", "XC3"} <= set(values)


# ----------------------------------------------------------------------------
# Bench loads
# ----------------------------------------------------------------------------

def bias_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("bias_dc", ROOT / "benches" / "bias_dc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_single_finger_junctions():
    assert bias_bench().junctions(5.0, 1) == "ad=1.45 as=1.45 pd=10.58 ps=10.58"


def test_two_finger_junctions_share_the_drain():
    # the pump's own 40/2 diode in circuits/cp.sp
    assert bias_bench().junctions(40.0, 2) == "ad=5.8 as=11.6 pd=40.58 ps=81.16"


def test_icp_load_is_the_pump_diode():
    pump = [words for words in cards("cp") if words[0].lower() == "xmref"][0]
    params = dict(w.split("=") for w in pump if "=" in w)
    w, l, fingers = bias_bench().LOADS["icp"]
    assert (w, l, fingers) == (float(params["w"]), float(params["l"]), int(params["nf"]))
