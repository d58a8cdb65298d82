# ----------------------------------------------------------------------------
# test_vco_design.py    tank model, averaging and waveform measurement
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from design import spice, tank
from design import vco_design as design

CASES = Path(__file__).parent / "cases"

# closed-form tank: i = -g1 v + g3 v^3 with parallel G, L and C
G1 = 6e-3
G3 = 2e-3
G = 2.5e-3
L = 2e-9
C = 1.2e-12


def cubic_law(g1=G1, g3=G3, reach=3.0, points=601):
    v = np.linspace(-reach, reach, points)
    return v, -g1 * v + g3 * v ** 3


def cubic_amplitude(g1=G1, g3=G3, conductance=G):
    return np.sqrt(4 * (g1 - conductance) / (3 * g3))


# ----------------------------------------------------------------------------
# Hopf point
# ----------------------------------------------------------------------------

def test_hopf_point_is_where_pair_slope_meets_tank():
    tails = np.linspace(0.1e-3, 4e-3, 40)
    slopes = -2.0 * tails            # -gm/2 growing linearly with tail, 2 S/A
    assert tank.hopf_current(tails, slopes, G) == pytest.approx(G / 2.0, rel=1e-6)


def test_hopf_point_order_of_sweep_does_not_matter():
    tails = np.linspace(0.1e-3, 4e-3, 40)
    slopes = -2.0 * tails
    forward = tank.hopf_current(tails, slopes, G)
    backward = tank.hopf_current(tails[::-1], slopes[::-1], G)
    assert forward == backward


def test_hopf_point_outside_sweep_raises():
    tails = np.linspace(0.1e-3, 1e-3, 10)
    with pytest.raises(tank.ModelError):
        tank.hopf_current(tails, -2.0 * tails, G)
    with pytest.raises(tank.ModelError):
        tank.hopf_current(tails, -2.0 * tails, 1e-5)


def test_slope_at_origin_of_cubic():
    v, i = cubic_law()
    assert tank.slope_at_origin(v, i) == pytest.approx(-G1, rel=1e-4)


# ----------------------------------------------------------------------------
# Averaging
# ----------------------------------------------------------------------------

def test_first_harmonic_of_cubic():
    v, i = cubic_law()
    amplitude = 1.3
    expected = -G1 * amplitude + 0.75 * G3 * amplitude ** 3
    assert tank.harmonic_current(v, i, amplitude) == pytest.approx(expected, rel=1e-4)
    assert tank.harmonic_current(v, i, amplitude, 3) == pytest.approx(
        0.25 * G3 * amplitude ** 3, rel=1e-3)


def test_averaged_amplitude_of_cubic():
    v, i = cubic_law()
    assert tank.averaged_amplitude(v, i, G) == pytest.approx(cubic_amplitude(), rel=1e-4)


def test_averaged_amplitude_below_hopf_is_zero():
    v, i = cubic_law()
    assert tank.averaged_amplitude(v, i, 1.2 * G1) == 0.0


def test_averaged_amplitude_against_integrated_tank():
    v_law, i_law = cubic_law()

    def field(t, state):
        v, current = state
        return [-(current + G * v - G1 * v + G3 * v ** 3) / C, v / L]

    period = 2 * np.pi * np.sqrt(L * C)
    solution = solve_ivp(field, (0, 400 * period), [0.05, 0.0], max_step=period / 100,
                         rtol=1e-8, atol=1e-12, dense_output=True)
    t = np.linspace(300 * period, 400 * period, 20001)
    freq, amplitude, _ = design.measure_oscillation(t, solution.sol(t)[0])
    assert tank.averaged_amplitude(v_law, i_law, G) == pytest.approx(amplitude, rel=0.02)
    assert freq == pytest.approx(1 / period, rel=0.01)


def test_linear_capacitance_frequency():
    v = np.linspace(-2, 2, 101)
    f = tank.averaged_frequency(L, v, np.full_like(v, C), 1.0)
    assert f == pytest.approx(1 / (2 * np.pi * np.sqrt(L * C)), rel=1e-9)


def test_fixed_capacitance_is_added():
    v = np.linspace(-2, 2, 101)
    f = tank.averaged_frequency(L, v, np.full_like(v, C / 2), 1.0, fixed=C / 2)
    assert f == pytest.approx(1 / (2 * np.pi * np.sqrt(L * C)), rel=1e-9)


def test_effective_capacitance_of_even_law():
    # C(v) = C0 + C2 v^2 averages to C0 + C2 A^2 / 4
    v = np.linspace(-2, 2, 2001)
    c0, c2, amplitude = 1e-12, 0.1e-12, 1.5
    expected = c0 + c2 * amplitude ** 2 / 4
    assert tank.effective_capacitance(v, c0 + c2 * v ** 2, amplitude) == pytest.approx(
        expected, rel=1e-4)


def test_effective_capacitance_of_odd_part_vanishes():
    v = np.linspace(-2, 2, 2001)
    c0 = 1e-12
    assert tank.effective_capacitance(v, c0 + 0.2e-12 * v, 1.5) == pytest.approx(c0, rel=1e-6)


def test_groszkowski_shift_of_hard_limiter():
    # a sharp limiter gives I3 = I1 / 3, so the shift is -(1/9)(3/16) / Q^2
    v = np.linspace(-3, 3, 60001)
    current = -2e-3 * np.tanh(v / 1e-3)
    amplitude = 1.0
    omega = 2 * np.pi * 3.2e9
    first = -tank.harmonic_current(v, current, amplitude)
    q_factor = omega * C * amplitude / first
    shift = tank.groszkowski_shift(v, current, amplitude, omega, C, orders=(3,))
    assert shift == pytest.approx(-(1 / 9) * (3 / 16) / q_factor ** 2, rel=0.01)
    assert shift < 0


def test_amplitude_beyond_sweep_raises():
    v, i = cubic_law(reach=0.5)
    with pytest.raises(tank.ModelError):
        tank.harmonic_current(v, i, 1.0)
    with pytest.raises(tank.ModelError):
        tank.averaged_amplitude(v, i, G)


def test_nan_in_sweep_raises():
    v, i = cubic_law()
    i[100] = np.nan
    with pytest.raises(tank.ModelError):
        tank.averaged_amplitude(v, i, G)


def test_too_few_points_raises():
    with pytest.raises(tank.ModelError):
        tank.check_curve([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], "law")


def test_repeated_points_raise():
    with pytest.raises(tank.ModelError):
        tank.check_curve([0, 1, 1, 2, 3], [0, 1, 2, 3, 4], "law")


# ----------------------------------------------------------------------------
# Coil
# ----------------------------------------------------------------------------

def test_coil_fit_of_exact_lc():
    freq = np.linspace(2.5e9, 4.5e9, 21)
    omega = 2 * np.pi * freq
    admittance = 2.5e-3 + 1j * (omega * 50e-15 - 1 / (omega * L))
    inductance, capacitance = tank.fit_coil(freq, admittance)
    assert inductance == pytest.approx(L, rel=1e-6)
    assert capacitance == pytest.approx(50e-15, rel=1e-4)


def test_coil_fit_of_capacitor_raises():
    freq = np.linspace(2.5e9, 4.5e9, 21)
    with pytest.raises(tank.ModelError):
        tank.fit_coil(freq, 1j * 2 * np.pi * freq * 1e-12)


def test_coil_from_saved_sweep():
    freq, data = spice.read_wrdata(CASES / "vco_design_coil.dat", ["yr", "yi"])
    inductance, capacitance = tank.fit_coil(freq, data["yr"] + 1j * data["yi"])
    assert inductance == pytest.approx(2e-9, rel=0.03)
    assert 10e-15 < capacitance < 40e-15


def test_interpolate_outside_sweep_raises():
    with pytest.raises(tank.ModelError):
        tank.interpolate([1e9, 2e9], [1.0, 2.0], 3e9)


# ----------------------------------------------------------------------------
# Waveform measurement
# ----------------------------------------------------------------------------

def test_frequency_and_amplitude_of_sine():
    t = np.linspace(0, 10e-9, 20001)
    wave = 0.8 * np.sin(2 * np.pi * 3.2e9 * t + 0.3) + 1.8
    freq, amplitude, settle = design.measure_oscillation(t, wave)
    assert freq == pytest.approx(3.2e9, rel=1e-4)
    assert amplitude == pytest.approx(0.8, rel=1e-3)
    assert settle < 0.1


def test_amplitude_is_the_fundamental():
    t = np.linspace(0, 10e-9, 40001)
    phase = 2 * np.pi * 3.0e9 * t
    wave = 1.0 * np.cos(phase) + 0.2 * np.cos(3 * phase)
    _, amplitude, _ = design.measure_oscillation(t, wave)
    assert amplitude == pytest.approx(1.0, rel=2e-3)


def test_growing_wave_is_not_settled():
    t = np.linspace(0, 10e-9, 20001)
    wave = (1 + 0.2 * t / 10e-9) * np.sin(2 * np.pi * 3.2e9 * t)
    _, _, settle = design.measure_oscillation(t, wave)
    assert settle > design.SETTLE_PCT


def test_too_few_cycles_raise():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(design.DesignError):
        design.measure_oscillation(t, np.sin(2 * np.pi * 3.2e9 * t))


def test_nan_in_waveform_raises():
    t = np.linspace(0, 10e-9, 20001)
    wave = np.sin(2 * np.pi * 3.2e9 * t)
    wave[500] = np.nan
    with pytest.raises(design.DesignError):
        design.measure_oscillation(t, wave)


def test_flat_waveform_raises():
    t = np.linspace(0, 10e-9, 2001)
    with pytest.raises(design.DesignError):
        design.measure_oscillation(t, np.zeros_like(t))


# ----------------------------------------------------------------------------
# Ramp capacitance
# ----------------------------------------------------------------------------

def ramp(c0=1e-12, c2=0.2e-12, g=5e-3, leg=1e-9, reach=2.0):
    t = np.linspace(0, 5 * leg, 5001)
    v = np.interp(t, [0, leg, 3 * leg, 5 * leg], [0, reach, -reach, reach])
    slope = np.gradient(v, t)
    i = (c0 + c2 * v ** 2) * slope - g * v
    return t, v, i, ((leg, 3 * leg), (3 * leg, 5 * leg))


def test_ramp_gives_capacitance_and_current():
    t, v, i, legs = ramp()
    grid, cap, current = design.ramp_capacitance(t, v, i, legs)
    assert np.interp(0.0, grid, cap) == pytest.approx(1e-12, rel=1e-3)
    assert np.interp(1.5, grid, cap) == pytest.approx(1e-12 + 0.2e-12 * 2.25, rel=1e-3)
    assert np.interp(1.0, grid, current) == pytest.approx(-5e-3, rel=1e-3)


def test_ramp_with_swapped_legs_raises():
    t, v, i, legs = ramp()
    with pytest.raises(design.DesignError):
        design.ramp_capacitance(t, v, i, legs[::-1])


def test_ramp_with_nan_raises():
    t, v, i, legs = ramp()
    i[2000] = np.nan
    with pytest.raises(design.DesignError):
        design.ramp_capacitance(t, v, i, legs)


# ----------------------------------------------------------------------------
# Drive admittance
# ----------------------------------------------------------------------------

F_DRIVE = 3.2e9


def drive(g=-2e-3, c=1.0e-12, third=0.0, amplitude=1.2, cycles=8, points=4000):
    t = np.linspace(0, cycles / F_DRIVE, points) + 1.7e-9
    phase = 2 * np.pi * F_DRIVE * t
    v = amplitude * np.sin(phase)
    i = g * v + c * amplitude * 2 * np.pi * F_DRIVE * np.cos(phase) + third * np.sin(3 * phase)
    return t, v, i


@pytest.mark.parametrize("g,c", [(-2e-3, 1.0e-12), (3e-3, 0.5e-12)])
def test_drive_admittance_of_known_load(g, c):
    y = design.drive_admittance(*drive(g, c), F_DRIVE)
    assert y.real == pytest.approx(g, rel=1e-3)
    assert y.imag / (2 * np.pi * F_DRIVE) == pytest.approx(c, rel=1e-3)


def test_drive_admittance_sign_of_capacitance():
    assert design.drive_admittance(*drive(c=-1e-12), F_DRIVE).imag < 0


def test_drive_admittance_ignores_harmonics():
    y = design.drive_admittance(*drive(third=5e-3), F_DRIVE)
    assert y.imag / (2 * np.pi * F_DRIVE) == pytest.approx(1e-12, rel=1e-3)


def test_drive_admittance_of_garbled_drive_raises():
    t, v, i = drive()
    i[100] = np.nan
    with pytest.raises(design.DesignError):
        design.drive_admittance(t, v, i, F_DRIVE)
    with pytest.raises(design.DesignError):
        design.drive_admittance(*drive(cycles=2), F_DRIVE)
    with pytest.raises(design.DesignError):
        design.drive_admittance(t, np.zeros_like(v), i, F_DRIVE)


def test_average_of_closed_form_tank():
    v, i = cubic_law()
    case = design.Case(0, 0.846)
    design.average(case, lambda f: (G, 0.0, 0.0), lambda f: (L, 0.1e-12), v, i, 3e9,
                   lambda amplitude: C)
    assert case.amp_model == pytest.approx(cubic_amplitude(), rel=1e-3)
    assert case.f_average == pytest.approx(1 / (2 * np.pi * np.sqrt(L * 1.3e-12)), rel=1e-9)
    assert case.cap_effective == pytest.approx(C)
    assert case.f_model < case.f_average


def test_resonance_of_fixed_tank():
    admittance = lambda f: (G, 0.0, 1.0e-12)
    freq, capacitance = design.resonance(admittance, lambda f: (L, 0.2e-12), "x")
    assert freq == pytest.approx(1 / (2 * np.pi * np.sqrt(L * 1.2e-12)), rel=1e-9)
    assert capacitance == 1.0e-12


def test_resonance_follows_a_capacitance_that_moves_with_frequency():
    # 10 fF more per GHz: the fixed point lies below the fixed-tank answer
    admittance = lambda f: (G, 0.0, 1.0e-12 + 10e-15 * (f / 1e9 - 3.0))
    freq, capacitance = design.resonance(admittance, lambda f: (L, 0.2e-12), "x")
    assert freq == pytest.approx(1 / (2 * np.pi * np.sqrt(L * (capacitance + 0.2e-12))),
                                 rel=1e-9)
    assert capacitance == pytest.approx(1.0e-12 + 10e-15 * (freq / 1e9 - 3.0), rel=1e-12)


def test_resonance_without_capacitance_raises():
    with pytest.raises(design.DesignError):
        design.resonance(lambda f: (G, 0.0, -1e-12), lambda f: (L, 0.2e-12), "x")


# ----------------------------------------------------------------------------
# Worst band and limits
# ----------------------------------------------------------------------------

def result_of(hopf_values, vdd=1.8):
    """Every band and tuning point at 1 mA, with hopf_values at (band, vtune) keys."""
    cases = [design.Case(band, vtune, hopf=hopf_values.get((band, round(vtune, 3)), 1e-3))
             for band in range(design.BANDS) for vtune in design.tuning_points(vdd)]
    return {"corner": {"vdd": vdd}, "cases": cases}


@pytest.mark.parametrize("values", [(1.0e-3, 1.4e-3), (1.4e-3, 1.0e-3)])
def test_worst_hopf_is_the_largest(values):
    mid = round(design.VTUNE_MID * 1.8, 3)
    worst = design.worst_hopf(result_of({(0, mid): values[0], (15, mid): values[1]}))
    assert worst.hopf == 1.4e-3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hopf_away_from_mid_tune(order):
    # band 15 at the bottom of the tuning range, above every mid-tune case
    mid = round(design.VTUNE_MID * 1.8, 3)
    result = result_of({(15, mid): 1.25e-3, (15, 0.35): 1.6e-3, (3, 1.35): 1.3e-3})
    result["cases"] = result["cases"][::order]
    worst = design.worst_hopf(result)
    assert (worst.band, worst.vtune, worst.hopf) == (15, 0.35, 1.6e-3)


def test_worst_hopf_needs_every_point():
    result = result_of({})
    result["cases"] = [c for c in result["cases"] if not (c.band == 7 and c.vtune == 1.35)]
    with pytest.raises(design.DesignError):
        design.worst_hopf(result)


def test_cases_cover_every_band_and_tuning_point():
    chosen = design.cases(dummy_setup())
    points = design.tuning_points(1.8)
    assert len(chosen) == design.BANDS * design.TUNE_POINTS
    assert {(c.band, c.vtune) for c in chosen} == {(b, v) for b in range(16) for v in points}
    assert design.VTUNE_MID * 1.8 in points and 0.35 in points and 1.35 in points
    runs = [c for c in chosen if c.transient]
    assert len(runs) == design.BANDS + design.TUNE_POINTS - 1


def test_misses_are_marked_in_both_directions():
    case = design.Case(0, 0.846, f_model=3.2e9, f_sim=3.2e9, amp_model=1.0, amp_sim=1.0,
                       settle_pct=0.1)
    assert design.misses(case) == []
    case.f_model = 3.2e9 * 1.011
    assert "FREQ MISS" in design.misses(case)
    case.f_model = 3.2e9 * 0.989
    assert "FREQ MISS" in design.misses(case)
    case.f_model, case.amp_model = 3.2e9, 1.16
    assert design.misses(case) == ["AMP MISS"]
    case.amp_model = 0.84
    assert design.misses(case) == ["AMP MISS"]


def test_case_without_transient_is_a_miss():
    assert design.misses(design.Case(0, 0.846)) == ["no transient"]


@pytest.mark.parametrize("settle, marked", [(0.9, False), (1.1, True), (None, True)])
def test_unsettled_amplitude_is_a_miss(settle, marked):
    case = design.Case(0, 0.846, f_model=3.2e9, f_sim=3.2e9, amp_model=1.0, amp_sim=1.0,
                       settle_pct=settle)
    assert ("NOT SETTLED" in design.misses(case)) == marked


# ----------------------------------------------------------------------------
# Unsettled transients
# ----------------------------------------------------------------------------

def wave(growth, stop=20e-9):
    """Differential wave whose amplitude grows by `growth` over the window."""
    t = np.linspace(0, stop, 8001)
    return t, (0.8 + growth * t / stop) * np.sin(2 * np.pi * 3.2e9 * t)


def fake_runs(monkeypatch, growth_first, growth_long):
    ran = []

    def parallel(setup, jobs):
        ran.extend(name for _, name in jobs)

    def read(setup, name, columns):
        t, v = wave(growth_long if "_long" in name else growth_first)
        return t, {"vd": v, "tail": np.full_like(t, 4e-3)}

    monkeypatch.setattr(design, "_parallel", parallel)
    monkeypatch.setattr(design, "_read", read)
    return ran


def test_unsettled_transient_is_run_longer(monkeypatch):
    ran = fake_runs(monkeypatch, growth_first=0.1, growth_long=0.0)
    moving, still = design.Case(15, 0.35), design.Case(0, 0.35)
    design.transients(dummy_setup(), [moving], 1.8)
    assert ran == ["tran_b15_v0350", "tran_b15_v0350_long"]
    assert moving.settle_pct < design.SETTLE_PCT
    assert "NOT SETTLED" not in design.misses(moving)

    ran.clear()
    monkeypatch.setattr(design, "_read", lambda *args: (wave(0.0)[0], {
        "vd": wave(0.0)[1], "tail": np.full(8001, 4e-3)}))
    design.transients(dummy_setup(), [still], 1.8)
    assert ran == ["tran_b00_v0350"]


def test_transient_unsettled_after_the_long_run_fails(monkeypatch):
    fake_runs(monkeypatch, growth_first=0.1, growth_long=0.05)
    case = design.Case(15, 0.35)
    design.transients(dummy_setup(), [case], 1.8)
    assert case.settle_pct > design.SETTLE_PCT
    assert "NOT SETTLED" in design.misses(case)


def test_long_run_is_longer_and_keeps_the_window():
    short = design.deck_transient(dummy_setup(), 15, 0.35, 1.8, "x")
    long = design.deck_transient(dummy_setup(), 15, 0.35, 1.8, "x_long", design.TRAN_LONG)
    span = [[float(x) for x in deck.split("\ntran ")[1].split()[:3]] for deck in (short, long)]
    assert span[1][1] >= 2.5 * span[0][1]
    assert span[1][1] - span[1][2] == pytest.approx(span[0][1] - span[0][2])


def test_band_bits_are_binary():
    assert design.band_bits(0) == [0, 0, 0, 0]
    assert design.band_bits(1) == [1, 0, 0, 0]
    assert design.band_bits(8) == [0, 0, 0, 1]
    with pytest.raises(design.DesignError):
        design.band_bits(16)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def dummy_setup(bias=False):
    return design.Setup(header=Path("header.spice"), netlist=Path("cells.spice"),
                        row={"name": "tt", "vdd": 1.8}, workdir=Path("."),
                        jobs=1, buffer=True, divider=True, bias=bias)


def test_band_code_reaches_the_switches():
    deck = design.deck_transient(dummy_setup(), 5, 0.846, 1.8, "x")
    assert "Vb0 b0 0 {vdd}" in deck
    assert "Vb1 b1 0 0" in deck
    assert "Vb2 b2 0 {vdd}" in deck
    assert "Vb3 b3 0 0" in deck


def test_ramp_legs_match_the_drive():
    deck = design.deck_core(dummy_setup(), 0, 0.846, 1.8, "x")
    drive = deck.split("pwl(")[1].split(")")[0].split()
    times = [float(x) for x in drive[0::2]]
    (down_start, down_stop), (up_start, up_stop) = design.ramp_legs()
    assert times[1:] == pytest.approx([down_start, down_stop, up_stop])
    assert down_stop == up_start


def tran_step(deck):
    return float(deck.split("\ntran ")[1].split()[0])


def test_ramp_runs_only_when_asked():
    with_ramp = design.deck_core(dummy_setup(), 0, 0.846, 1.8, "x")
    without = design.deck_core(dummy_setup(), 0, 0.846, 1.8, "x", ramp=False)
    assert tran_step(with_ramp) == design.RAMP_STEP
    assert "wrdata ramp_x.dat" in with_ramp
    assert "\ntran " not in without and "ramp_x" not in without
    assert "wrdata core_x.dat" in without


def test_ramp_and_drive_steps_resolve_their_signals():
    # at least 50 samples a ramp leg and 100 a drive cycle at the top of the sweep
    ramp = design.deck_core(dummy_setup(), 0, 0.846, 1.8, "x")
    drive = design.deck_drive(dummy_setup(), 0, 0.846, 1.2, design.AC_STOP, "x")
    assert design.RAMP_LEG / tran_step(ramp) >= 50
    assert 1 / (design.AC_STOP * tran_step(drive)) >= 100


def test_drive_leaves_the_common_mode_on_the_coil():
    deck = design.deck_drive(dummy_setup(), 0, 0.846, 1.2, 3.3e9, "x")
    assert "Vdrive outp outn sin(0 1.2 3.3e+09)" in deck
    assert "Xcoil cp cn ct coil_pi" in deck
    assert "Vp outp" not in deck and "Vn outn" not in deck


def test_transient_uses_the_bias_block_when_present():
    assert "Xbias" in design.deck_transient(dummy_setup(bias=True), 0, 0.846, 1.8, "x")
    assert "Iref vdd iref" in design.deck_transient(dummy_setup(), 0, 0.846, 1.8, "x")


# ----------------------------------------------------------------------------
# Garbled and missing runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["vco_design_pair_nan.dat", "vco_design_pair_short.dat"])
def test_garbled_pair_sweep_raises(name):
    v, data = spice.read_wrdata(CASES / name, ["id"])
    with pytest.raises(tank.ModelError):
        tank.averaged_amplitude(*tank.check_curve(v, data["id"], "pair current law",
                                                  min_points=50), G)


def test_missing_run_output_raises(tmp_path, monkeypatch):
    setup = dummy_setup()
    setup.workdir = tmp_path
    monkeypatch.setattr(design, "_run", lambda *args: None)
    monkeypatch.setattr(design, "_parallel", lambda *args: None)
    with pytest.raises(spice.SpiceError):
        design.analyse(setup)


def fake_laws(setup, name, columns):
    iref = np.linspace(2e-6, 200e-6, 100)
    if name == "tail.dat":
        return iref, {"tail": 40 * iref, "outp": np.full_like(iref, 1.7),
                      "outn": np.full_like(iref, 1.7)}
    if name == "coil.dat":
        freq = np.linspace(design.AC_START, design.AC_STOP, design.AC_POINTS)
        omega = 2 * np.pi * freq
        return freq, {"yr": np.full_like(freq, 2.5e-3),
                      "yi": omega * 10e-15 - 1 / (omega * L)}
    if name == "pair_law.dat":
        v = np.linspace(-design.SWEEP_V, design.SWEEP_V, 521)
        return v, {"id": -2e-3 * np.tanh(v / 0.2)}
    sign = 1 if name == "pair_plus.dat" else -1
    return iref, {"id": -sign * design.SLOPE_STEP * 100 * iref}


def test_only_transient_cases_run_the_ramp(monkeypatch):
    class Stop(Exception):
        pass

    decks = {}

    def parallel(setup, jobs):
        if any(name.startswith("core_") for _, name in jobs):
            decks.update({name: deck for deck, name in jobs})
            raise Stop

    monkeypatch.setattr(design, "_parallel", parallel)
    monkeypatch.setattr(design, "_run", lambda *args: None)
    monkeypatch.setattr(design, "_read", fake_laws)
    with pytest.raises(Stop):
        design.analyse(dummy_setup())
    chosen = design.cases(dummy_setup())
    text = "\n".join(decks.values())
    tags = [design.tag_of(c.band, c.vtune) for c in chosen]
    assert len(decks) == design.BANDS
    assert sorted(re.findall(r"wrdata core_(\S+)\.dat", text)) == sorted(tags)
    assert sorted(re.findall(r"wrdata ramp_(\S+)\.dat", text)) == sorted(
        design.tag_of(c.band, c.vtune) for c in chosen if c.transient)


def band_sections(deck):
    """(vtune, tag, ramp) of every analysis of a band deck, in run order."""
    vtune = float(re.search(r"^Vtune vtune 0 (\S+)$", deck, re.MULTILINE).group(1))
    found = []
    for line in deck.splitlines():
        if line.startswith("alter vtune dc = "):
            vtune = float(line.split("=")[1])
        elif line.startswith("wrdata core_"):
            found.append([vtune, line.split()[1][5:-4], False])
        elif line.startswith("wrdata ramp_"):
            assert found and found[-1][1] == line.split()[1][5:-4]
            found[-1][2] = True
    return [tuple(item) for item in found]


@pytest.mark.parametrize("order", [1, -1])
def test_band_deck_sets_vtune_before_each_analysis(order):
    points = [(0.35, "low", False), (0.846, "mid", True), (1.35, "high", False)][::order]
    deck = design.deck_band(dummy_setup(), 3, points, 1.8)
    assert band_sections(deck) == points
    assert deck.count("\nac lin ") == 3 and deck.count("\ntran ") == 1
    assert "Vb0 b0 0 {vdd}" in deck and "Vb1 b1 0 {vdd}" in deck and "Vb2 b2 0 0" in deck


def test_single_core_deck_is_a_band_deck_of_one_point():
    assert (design.deck_core(dummy_setup(), 2, 0.6, 1.8, "x", ramp=False)
            == design.deck_band(dummy_setup(), 2, [(0.6, "x", False)], 1.8))


def drive_sections(deck):
    """(band, vtune, amplitude, freq, tag) of every drive of a deck, in run order."""
    bits = {bit: float(re.search(rf"^Vb{bit} b{bit} 0 (\S+)$", deck, re.MULTILINE)
                       .group(1).replace("{vdd}", "1.8")) for bit in range(4)}
    vtune = float(re.search(r"^Vtune vtune 0 (\S+)$", deck, re.MULTILINE).group(1))
    amplitude, freq = map(float, re.search(r"^Vdrive outp outn sin\(0 (\S+) (\S+)\)$",
                                           deck, re.MULTILINE).groups())
    found = []
    for line in deck.split(".control")[1].splitlines():
        if line.startswith("alter vb"):
            bits[int(line[8])] = float(line.split("=")[1])
        elif line.startswith("alter vtune dc = "):
            vtune = float(line.split("=")[1])
        elif line.startswith("alter @vdrive[sin] = "):
            _, amplitude, freq = map(float, line.split("[")[2].split("]")[0].split())
        elif line.startswith("wrdata drive_"):
            band = sum(1 << bit for bit, level in bits.items() if level > 0.9)
            found.append((band, vtune, amplitude, freq, line.split()[1][6:-4]))
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_drive_deck_sets_every_drive(order):
    drives = [(5, 0.846, 1.2, 3.3e9, "first"), (10, 0.35, 0.9, 3.1e9, "second"),
              (0, 1.35, 1.5, 3.6e9, "third")][::order]
    deck = design.deck_drives(dummy_setup(), drives)
    assert drive_sections(deck) == drives
    assert deck.count("\ntran ") == 3


def test_pair_parts_sweep_their_own_source():
    decks = {part: design.deck_pair(dummy_setup(), 1.7, part) for part in design.PAIR_PARTS}
    assert "\ndc Vctl -2.6 2.6 0.01\n" in decks["law"]
    assert "Vctl ctl 0 0.01" in decks["plus"] and "Vctl ctl 0 -0.01" in decks["minus"]
    for part, deck in decks.items():
        assert f"wrdata pair_{part}.dat id" in deck
        assert deck.count("wrdata ") == 1
    assert "\ndc Iref " in decks["plus"] and "\ndc Iref " in decks["minus"]


def test_klu_only_on_transient_decks():
    setup = dummy_setup()
    option = re.compile(r"^\.options .*\bklu\b", re.MULTILINE)
    assert option.search(design.deck_transient(setup, 0, 0.846, 1.8, "x"))
    assert option.search(design.deck_drive(setup, 0, 0.846, 1.2, 3.3e9, "x"))
    for deck in (design.deck_core(setup, 0, 0.846, 1.8, "x"), design.deck_coil(setup),
                 design.deck_tail(setup), design.deck_pair(setup, 1.7, "law")):
        assert not option.search(deck)


@pytest.mark.parametrize("temp, cold", [(-40, True), (27, False), (125, False)])
def test_dc_sweeps_skip_plain_newton_only_when_cold(temp, cold):
    setup = dummy_setup()
    setup.row["temp"] = temp
    option = re.compile(r"^\.options .*\bnoopiter\b", re.MULTILINE)
    for deck in (design.deck_tail(setup), design.deck_pair(setup, 1.7, "plus")):
        assert bool(option.search(deck)) == cold
    assert not option.search(design.deck_core(setup, 0, 0.846, 1.8, "x"))


def test_transient_decks_save_what_they_write():
    # every vector that the control section reads
    for deck in (design.deck_transient(dummy_setup(), 0, 0.846, 1.8, "x"),
                 design.deck_drive(dummy_setup(), 0, 0.846, 1.2, 3.3e9, "x")):
        saved = set(re.search(r"^\.save (.*)$", deck, re.MULTILINE).group(1).split())
        used = set(re.findall(r"[vi]\(\w+\)", deck.split(".control")[1]))
        assert used <= saved
