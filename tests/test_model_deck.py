# ----------------------------------------------------------------------------
# test_model_deck.py    model deck writer and the oscillator model
# ----------------------------------------------------------------------------
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import model_measure as measure, spice  # noqa: E402
from model import deck  # noqa: E402

FIT = json.loads((ROOT / "tests" / "cases" / "fit_test_tt.json").read_text())
VDD = FIT["vdd"]


# ----------------------------------------------------------------------------
# Stimulus and cards
# ----------------------------------------------------------------------------
def test_register_write_is_set_up_half_a_cycle_early():
    scenario = deck.Scenario(name="w", stop=1e-6, writes=[(10, 7, 0x789)])
    rows = deck.stimulus_rows(scenario)
    times = [time for time, _ in rows]
    write = rows[times.index(pytest.approx(deck.ref_edge(10) - deck.PERIOD / 2))][1]
    assert write["reg_we"] == 1
    assert [write[f"addr{bit}"] for bit in range(4)] == [1, 1, 1, 0]
    assert sum(write[f"wdata{bit}"] << bit for bit in range(16)) == 0x789
    after = rows[times.index(pytest.approx(deck.ref_edge(11) - deck.PERIOD / 2))][1]
    assert after["reg_we"] == 0


def test_reset_then_standby_window():
    scenario = deck.Scenario(name="s", stop=1e-6, reset_cycles=3, standby=[(12, 40)])
    rows = deck.stimulus_rows(scenario)

    def at(cycle):
        time = max(deck.ref_edge(cycle) - deck.PERIOD / 2, 0)
        return next(level for when, level in rows if abs(when - time) < 1e-15)

    assert at(0)["rst_n"] == 0
    assert at(3)["rst_n"] == 1
    assert at(12)["standby"] == 1
    assert at(40)["standby"] == 0


def test_bad_stimulus_fails():
    with pytest.raises(deck.DeckError):
        deck.stimulus_rows(deck.Scenario(name="x", stop=1e-6, writes=[(2, 0, 1)]))
    with pytest.raises(deck.DeckError):
        deck.stimulus_rows(deck.Scenario(name="x", stop=1e-6, writes=[(20, 16, 1)]))
    with pytest.raises(deck.DeckError):
        deck.stimulus_rows(deck.Scenario(name="x", stop=1e-6, standby=[(40, 12)]))


def test_card_carries_the_whole_table_and_the_taps():
    settled = deck.oscillator_card(FIT, taps_settled=True)
    cold = deck.oscillator_card(FIT, taps_settled=False)
    values = dict(item.split("=") for line in settled.splitlines()[1:] for item in line[2:].split())
    assert len([key for key in values if key.startswith("f") and "_" in key]) == 144
    assert float(values["f7_4"]) == FIT["bands"]["7"][4]
    assert float(values["tap_deficit"]) == 0
    assert f"tap_deficit={FIT['tap_deficit0']:.6g}" in cold


def test_card_rejects_a_short_fit():
    short = dict(FIT)
    short["bands"] = {key: row for key, row in FIT["bands"].items() if key != "15"}
    with pytest.raises(deck.DeckError):
        deck.oscillator_card(short)
    lacking = {key: value for key, value in FIT.items() if key != "pump_gain"}
    with pytest.raises(deck.DeckError):
        deck.oscillator_card(lacking)


def test_card_rejects_a_tap_deficit_in_volts():
    # a deficit given in volts of tap (1.8 V) is not a fraction of the settled taps
    with pytest.raises(deck.DeckError, match="fraction"):
        deck.oscillator_card(dict(FIT, tap_deficit0=1.8), taps_settled=False)


def test_logic_vectors_are_most_significant_first():
    assert deck.INPUTS[0] == "ref_d" and deck.INPUTS[1] == "fb_d"
    assert deck.INPUTS[-16:] == [f"wdata{bit}" for bit in range(15, -1, -1)]
    assert len(deck.INPUTS) == 25 and len(deck.OUTPUTS) == 26
    assert deck.OUTPUTS[:4] == ["band3", "band2", "band1", "band0"]
    assert deck.OUTPUTS[-1] == "loss" and deck.OUTPUTS[-5] == "div_rst"
    assert "[25:0] o" in deck.WRAPPER and ".div_rst(o[4])" in deck.WRAPPER


def test_fixed_deck_has_no_logic(tmp_path):
    path = deck.write(FIT, deck.Scenario(name="fixed", stop=1e-6, logic=False), tmp_path,
                      osdi=tmp_path / "none.osdi")
    text = path.read_text()
    assert "d_cosim" not in text and "Nosc" in text and "cp_fitted" in text
    assert "convabsstep" not in text


# ----------------------------------------------------------------------------
# Oscillator model in ngspice
# ----------------------------------------------------------------------------
def run_fixed(tmp_path, fit=FIT, **settings):
    scenario = deck.Scenario(name="osc", logic=False,
                             save=["v(fb)", "v(perr)", "v(vtune)", "v(div_rst)"], **settings)
    path = deck.write(fit, scenario, tmp_path)
    spice.run(path.read_text(), tmp_path, "osc")
    return spice.read_wrdata(tmp_path / "osc.dat", ["fb", "perr", "vtune", "div_rst"])


def test_first_fb_edge_and_phase_error(tmp_path):
    # a pump of almost no gain keeps vtune at its start
    quiet = dict(FIT, pump_gain=1e-9)
    t, columns = run_fixed(tmp_path, fit=quiet, stop=60e-9, band=7, trim=0, tap=7, vctrl=0.85,
                           phase_error=1e-9, max_step=20e-12, release=2)
    release = deck.ref_edge(2) + deck.LOGIC_DELAY
    frequency = measure.tuning(FIT["levels"], FIT["bands"]["7"], 0.85)
    first = measure.rising_edge(t, columns["fb"], VDD, after=release)
    assert first - release == pytest.approx(32 / frequency + 1e-9, abs=10e-12)
    # at the first edge the detector reads the phase error, fb late positive
    at = np.interp(first, t, columns["perr"]) * 1e-9
    expected = first - (release + deck.PERIOD)
    assert at == pytest.approx(expected, abs=2e-12)
    assert 0.7e-9 < at < 1.2e-9


def test_cold_taps_raise_the_frequency_by_the_fitted_fraction(tmp_path):
    # taps 0.9 short of settled at -120 MHz a unit put band 7 108 MHz higher
    quiet = dict(FIT, pump_gain=1e-9)
    t, columns = run_fixed(tmp_path, fit=quiet, stop=60e-9, band=7, trim=0, tap=7, vctrl=0.85,
                           max_step=20e-12, release=2, taps_settled=False)
    release = deck.ref_edge(2) + deck.LOGIC_DELAY
    first = measure.rising_edge(t, columns["fb"], VDD, after=release)
    missing = FIT["tap_deficit0"] * np.exp(-0.5 * (release + first) / FIT["tap_tau"])
    settled = measure.tuning(FIT["levels"], FIT["bands"]["7"], 0.85)
    frequency = settled - FIT["tap_sensitivity"] * missing
    assert frequency - settled == pytest.approx(108e6, rel=0.01)
    assert first - release == pytest.approx(32 / frequency, abs=10e-12)


def test_fb_is_low_in_reset_and_with_the_oscillator_off(tmp_path):
    t, columns = run_fixed(tmp_path, stop=40e-9, band=7, trim=0, tap=7, vctrl=0.85,
                           max_step=50e-12, release=2)
    release = deck.ref_edge(2) + deck.LOGIC_DELAY
    before = t < release + 32 / 3.5e9
    assert np.max(columns["fb"][before]) < 0.05 * VDD


def test_loop_settles_to_the_zero_charge_phase(tmp_path):
    t, columns = run_fixed(tmp_path, stop=6e-6, band=7, trim=8, tap=7, vctrl=0.84375,
                           phase_error=1e-9)
    tail = t > 5e-6
    assert np.mean(columns["perr"][tail]) * 1e-9 == pytest.approx(FIT["zero_charge"], abs=0.5e-12)
    lock = np.mean(columns["vtune"][tail])
    assert measure.tuning(FIT["levels"], FIT["bands"]["7"], lock) == pytest.approx(3.2e9, rel=1e-5)


def test_reference_step_moves_the_phase_error(tmp_path):
    # a reference 100 ps later reads as fb 100 ps early
    quiet = dict(FIT, pump_gain=1e-9)
    t, columns = run_fixed(tmp_path, fit=quiet, stop=0.45e-6, band=7, trim=8, tap=7, vctrl=0.85,
                           ref_step=100e-12, step_cycle=40, max_step=50e-12)
    step = deck.ref_edge(40) + deck.LOGIC_DELAY
    phase = lambda time: np.interp(time, t, columns["perr"]) * 1e-9  # noqa: E731
    # the free-running oscillator drifts, so the step is read against the
    # slope over the 4 ns before it
    drift = (phase(step - 1e-9) - phase(step - 5e-9)) / 4e-9
    jump = phase(step + 1e-9) - phase(step - 1e-9) - drift * 2e-9
    assert jump == pytest.approx(-100e-12, abs=0.5e-12)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return deck.build_logic(tmp_path_factory.mktemp("logic"))


def test_logic_takes_override_codes_and_wakes(tmp_path, library):
    # codes 5, 9 and 11 differ in every bit position that a swapped vector
    # would move
    word = 5 | 9 << 4 | 11 << 8
    scenario = deck.Scenario(
        name="logic", stop=deck.ref_edge(200), writes=[(8, 7, word), (9, 0, 3)],
        standby=[(14, 40)], vctrl=VDD * 19 / 32, phase_error=0.5e-9,
        save=["v(en_pfd)", "v(hold)", "v(div_rst)"]
        + [f"v({name}{bit})" for name in ("band", "trim", "tap") for bit in range(4)])
    path = deck.write(FIT, scenario, tmp_path, library=library)
    spice.run(path.read_text(), tmp_path, "logic")
    names = [name[2:-1] for name in scenario.save]
    t, columns = spice.read_wrdata(tmp_path / "logic.dat", names)
    wake = deck.ref_edge(40) - deck.PERIOD / 2
    enable = measure.rising_edge(t, columns["en_pfd"], VDD, after=wake)
    assert measure.level_at(t, columns["hold"], wake - 10e-9, VDD) == 1
    assert measure.level_at(t, columns["div_rst"], enable - 5e-9, VDD) == 1
    assert measure.level_at(t, columns["div_rst"], enable + 5e-9, VDD) == 0
    codes = {name: measure.code_at(t, [columns[f"{name}{bit}"] for bit in range(4)],
                                   enable + 10e-9, VDD) for name in ("band", "trim", "tap")}
    assert codes == {"band": 5, "trim": 9, "tap": 11}
    # about pump_wait (100 cycles) between wake and the detector
    assert 0.9e-6 < enable - wake < 1.2e-6


def iterations_a_point(log):
    iterations = re.search(r"^Transient iterations\s*=\s*(\d+)", log, re.MULTILINE)
    points = re.search(r"^Accepted timepoints\s*=\s*(\d+)", log, re.MULTILINE)
    assert iterations and points, "no iteration count in the log"
    return int(iterations.group(1)) / int(points.group(1))


def test_fb_edges_take_no_extra_iterations(tmp_path, library):
    # With the input step limit left at 0.1 V this run takes about 6.7
    # iterations a time point, and about 2.3 without it.
    scenario = deck.Scenario(name="edges", stop=deck.ref_edge(400),
                             writes=[(8, 7, 5 | 9 << 4 | 11 << 8), (9, 0, 3)],
                             standby=[(14, 20)], vctrl=VDD * 19 / 32, save=["v(fb)"])
    path = deck.write(FIT, scenario, tmp_path, library=library)
    text = path.read_text()
    assert f".options convabsstep={deck.INPUT_STEP:g}" in text and deck.INPUT_STEP > VDD
    _, log = spice.run(text.replace("rusage totcputime", "rusage all"), tmp_path, "edges")
    t, columns = spice.read_wrdata(tmp_path / "edges.dat", ["fb"])
    rises = np.count_nonzero(np.diff((columns["fb"] > VDD / 2).astype(int)) == 1)
    assert rises > 200
    assert iterations_a_point(log) < 3.5


def test_iteration_count_needs_the_log():
    with pytest.raises(AssertionError):
        iterations_a_point("Accepted timepoints = 100\n")


def test_logic_deck_keeps_its_step_below_the_logic_delay(tmp_path):
    scenario = deck.Scenario(name="slow", stop=1e-6, max_step=deck.COSIM_DELAY)
    with pytest.raises(deck.DeckError):
        deck.write(FIT, scenario, tmp_path, osdi=tmp_path / "none.osdi",
                   library=tmp_path / "none.so")
