# ----------------------------------------------------------------------------
# test_datasheet_readme.py    README results from a sign-off run
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys

import pytest

from design import datasheet
from test_datasheet import CASES, ROOT, make_run


def write(tmp_path, run=None):
    """Run make datasheet on the case run; return its exit, stderr and the two files' texts."""
    run = run or tmp_path / "build" / "signoff" / "wrap"
    out = tmp_path / "datasheet.rst"
    done = subprocess.run([sys.executable, "-m", "design.datasheet", "--run", str(run), "--out", str(out),
                           "--readme", str(tmp_path / "README.md")], cwd=ROOT, capture_output=True, text=True)
    readme = (tmp_path / "README.md").read_text()
    return done, readme, out.read_text() if out.exists() else None


def block(readme):
    return readme.split(datasheet.BEGIN)[1].split(datasheet.END)[0]


def table_row(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


# ----------------------------------------------------------------------------
# Known run
# ----------------------------------------------------------------------------
def test_block_gives_known_rows_worst_and_corner(tmp_path):
    make_run(tmp_path)
    done, readme, rst = write(tmp_path)
    assert done.returncode == 0, done.stderr
    assert rst is not None
    text = block(readme)
    assert "SIGNOFF FAIL" in text
    assert table_row(text, "output_low") == ["output_low", "at most 3.12 GHz", "3.02 GHz (2.86 at tt, 2.692 at ss_hot)",
                                             "ff_cold", "schematic, vco_core extracted", "vco"]
    assert table_row(text, "output_high")[2:4] == ["3.33 GHz (3.489 at tt, 3.64 at ff_cold)", "ss_hot"]
    assert table_row(text, "lock_corners")[2:4] == ["0 (1 at tt, 1 at ff_cold)", "ss_hot"]
    assert table_row(text, "jitter")[2:4] == ["not measured", "none"]
    assert table_row(text, "bandwidth")[4:] == ["model", "model"]
    assert "The rows lock_corners (missed on the schematic), jitter (not measured) are not met" in text


def test_specification_and_project_rows_are_apart(tmp_path):
    make_run(tmp_path)
    _, readme, _ = write(tmp_path)
    specification, project = block(readme).split("The project's own rows")
    assert "| output_low |" in specification and "| divider_speed |" not in specification
    assert "| divider_speed |" in project and "| output_low |" not in project


def test_corners_in_either_order_give_the_same_block(tmp_path):
    make_run(tmp_path)
    _, first, _ = write(tmp_path)
    values = tmp_path / "build" / "signoff" / "wrap" / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines()
    values.write_text("\n".join([header, *lines[::-1]]) + "\n")
    shutil.copy(CASES / "datasheet_readme.md", tmp_path / "README.md")
    done, second, _ = write(tmp_path)
    assert done.returncode == 0, done.stderr
    assert block(first) == block(second)


def test_text_outside_the_markers_is_kept(tmp_path):
    make_run(tmp_path)
    _, readme, _ = write(tmp_path)
    before = (CASES / "datasheet_readme.md").read_text()
    assert readme.split(datasheet.BEGIN)[0] == before.split(datasheet.BEGIN)[0]
    assert readme.split(datasheet.END)[1] == before.split(datasheet.END)[1]
    assert "old results" not in readme


def test_factor_of_two_in_a_bench_figure_shows(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("lock_vctrl_v = 0.83587", "lock_vctrl_v = 1.67174"))
    _, readme, _ = write(tmp_path)
    assert table_row(block(readme), "Control voltage at lock")[3:] == ["0.83587", "1.6717", "0.83587"]


# ----------------------------------------------------------------------------
# Inputs that must fail and write neither file
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("missing", ["spec/values.csv", "spec/model/ss_hot/command.log"])
def test_missing_input_writes_neither_file(tmp_path, missing):
    run = make_run(tmp_path)
    (run / missing).unlink()
    done, readme, rst = write(tmp_path)
    assert done.returncode == 1
    assert str(run / missing) in done.stderr
    assert rst is None
    assert readme == (CASES / "datasheet_readme.md").read_text()


@pytest.mark.parametrize("old, new", [
    (datasheet.END, ""),
    (datasheet.BEGIN, ""),
    (datasheet.END, datasheet.END + "\n" + datasheet.END),
])
def test_readme_without_one_pair_of_markers_fails(tmp_path, old, new):
    make_run(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(readme.read_text().replace(old, new, 1))
    before = readme.read_text()
    done, after, rst = write(tmp_path)
    assert done.returncode == 1
    assert "no single pair of result markers" in done.stderr
    assert rst is None and after == before


def test_garbled_bench_figure_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("band = 6", "band = six"))
    done, _, rst = write(tmp_path)
    assert done.returncode == 1 and "'six' is not a number" in done.stderr
    assert rst is None


# ----------------------------------------------------------------------------
# Noise and standby shares
# ----------------------------------------------------------------------------
def noise_run(tmp_path, command=None, bench=None):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(command or (CASES / "datasheet_noise_command.log").read_text())
    (folder / "bench.log").write_text(bench or (CASES / "datasheet_noise_bench.log").read_text())
    return tmp_path


def test_noise_shares_of_a_known_log(tmp_path):
    shares = datasheet.noise_shares(noise_run(tmp_path), ["tt"], [])["tt"]
    assert shares["oscillator (pair, coil, bank and tail mirror)"] == pytest.approx(0.54279)
    assert shares["pump and detector"] == pytest.approx(0.25527, abs=1e-5)
    assert shares["divider and buffer"] == pytest.approx(0.06502, abs=1e-5)
    assert shares["bias block and varactor taps"] == pytest.approx(0.42077, abs=1e-5)
    assert shares["total"] == pytest.approx(0.737377)


@pytest.mark.parametrize("old, new, message", [
    ("jitter_pump_ps = 0.252504", "jitter_pump_ps = 0.505008", "do not add up"),
    ("jitter_bias_ps = 0.417259\n", "", "no jitter_bias_ps"),
    ("jitter_rms_ps = 0.737377", "jitter_rms_ps = 0.73x", "not a number"),
])
def test_altered_noise_log_fails(tmp_path, old, new, message):
    text = (CASES / "datasheet_noise_command.log").read_text()
    assert old in text
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.noise_shares(noise_run(tmp_path, command=text.replace(old, new)), ["tt"], [])


@pytest.mark.parametrize("old, new, message", [
    ("0.2553 ps against 0.5 ps", "0.5106 ps against 0.5 ps", "pump and detector give 0.5106"),
    ("0.0650 ps against 0.2 ps", "0.0650 ps against 0.4 ps", "budget 0.4"),
    ("divider and buffer: 0.0650 ps against 0.2 ps\n", "", "no line for divider and buffer"),
])
def test_noise_bench_log_must_agree(tmp_path, old, new, message):
    text = (CASES / "datasheet_noise_bench.log").read_text()
    assert old in text
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.noise_shares(noise_run(tmp_path, bench=text.replace(old, new)), ["tt"], [])


def test_noise_total_must_be_the_jitter_rows(tmp_path):
    found = [datasheet.Result({"name": "jitter"}, None, None, None, "", "", "", "",
                              [datasheet.Value("jitter", "tt", "1.474754", 1.474754, "ps", "schematic")])]
    with pytest.raises(datasheet.DatasheetError, match="is not the jitter row's 1.474754"):
        datasheet.noise_shares(noise_run(tmp_path), ["tt"], found)


def standby_run(tmp_path, text=None):
    folder = tmp_path / "spec" / "standby" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text or (CASES / "datasheet_standby_command.log").read_text())
    return tmp_path


def test_standby_shares_of_a_known_log(tmp_path):
    shares, total, setup = datasheet.standby_shares(standby_run(tmp_path), "tt", [])
    assert shares["logic"] == (6.857, 8.0)
    assert shares["pump_and_preset_ladder"] == (5.003, 5.0)
    assert total == pytest.approx(23.8674)
    assert (setup["cells"], setup["moving"], setup["groups"], setup["band"]) == (5091, 6, 430, 7)


@pytest.mark.parametrize("old, new, message", [
    ("logic                        6.857 uA", "logic                       13.714 uA", "do not add up"),
    ("standby: analog_leakage", "standby: leakage", "shares"),
    ("current_ua = 23.8674\n", "", "no current_ua"),
    ("window 16 reference", "window sixteen reference", "no line with the cells"),
])
def test_altered_standby_log_fails(tmp_path, old, new, message):
    text = (CASES / "datasheet_standby_command.log").read_text()
    assert old in text
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.standby_shares(standby_run(tmp_path, text.replace(old, new)), "tt", [])
