# ----------------------------------------------------------------------------
# test_datasheet.py    datasheet from a sign-off run
# ----------------------------------------------------------------------------
import hashlib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from design import datasheet

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def config():
    return datasheet.read_config(CASES, "datasheet_wrap.toml")


def case_results():
    return {result.spec["name"]: result for result in
            datasheet.results(CASES / "datasheet_table.md", CASES / "datasheet_values.csv", config())}


def value(where, number):
    return datasheet.Value("row", where, str(number), number, "", "schematic")


# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------
def test_configuration_holds_the_included_rows_first():
    names = [spec["name"] for spec in config()["spec"]]
    assert names == ["output_low", "output_high", "bandwidth", "lock_typical", "lock_corners",
                     "jitter", "jitter_stretch", "divider_speed"]


@pytest.mark.parametrize("bounds, numbers, where", [
    ({"max": 3.12}, [2.86, 2.692, 3.02], "ff_cold"),
    ({"min": 3.28}, [3.489, 3.33, 3.64], "ss_hot"),
    ({"min": 1.6, "max": 2.4}, [2.037, 1.765, 2.049], "ss_hot"),
    ({"min": 1.6, "max": 2.4}, [1.7, 2.35, 2.0], "ss_hot"),
    ({"max": 3.12}, [3.2, 3.5, 3.0], "ss_hot"),
])
def test_worst_is_picked_in_either_order(bounds, numbers, where):
    spec = {"name": "row", **bounds}
    values = [value(corner, number) for corner, number in zip(["tt", "ss_hot", "ff_cold"], numbers)]
    assert datasheet.worst(spec, values).where == where
    assert datasheet.worst(spec, values[::-1]).where == where


def test_known_case_gives_least_greatest_and_worst_with_corner():
    found = case_results()
    low, high = found["output_low"], found["output_high"]
    assert (low.least.text, low.greatest.text, low.worst.text, low.worst.where) == \
        ("2.692", "3.02", "3.02", "ff_cold")
    assert (high.least.text, high.greatest.text, high.worst.text, high.worst.where) == \
        ("3.33", "3.64", "3.33", "ss_hot")
    assert found["bandwidth"].worst.where == "ss_hot"
    assert found["lock_corners"].worst.where == "ss_hot"
    assert found["lock_typical"].worst.where == "tt"


def test_source_follows_bench_and_netlist():
    found = case_results()
    assert found["output_low"].source == "schematic, vco_core extracted"
    assert found["bandwidth"].source == "model"
    assert found["divider_speed"].source == "extracted"


def sampled_values(tmp_path, where, netlist="schematic"):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    f'static_phase_error,"{where}",-37.05,ps,{netlist}\n'
                    "flow_setup,tt,0.7064,ns,configured\n")
    specs = [{"name": "static_phase_error", "figure": "pump_mismatch.static_phase_error_ps"},
             {"name": "flow_setup", "figure": "flow.setup_slack_ns"}]
    return datasheet.read_values(path, specs, {"tt", "ss_hot", "ff_cold"}), specs


def test_sampled_row_and_command_bench_values_read(tmp_path):
    values, specs = sampled_values(tmp_path, "tt, 3sigma of 30 samples")
    assert values["static_phase_error"][0].number == pytest.approx(-37.05)
    assert values["flow_setup"][0].netlist == "configured"
    assert datasheet.source(specs[1], values["flow_setup"], {"cell": [], "bench": []}) == \
        "routed logic"


def test_sampled_row_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        sampled_values(tmp_path, "sf_hot, 3sigma of 30 samples")


def test_rows_without_value_are_not_measured():
    found = case_results()
    assert found["jitter"].worst is None and found["jitter"].status == "not measured"
    assert found["jitter_stretch"].worst is None


def test_figures_are_shown_as_the_run_rounds_them():
    high = case_results()["output_high"]
    assert high.worst.number == pytest.approx(3.33004511)
    assert high.worst.text == "3.33"


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_garbled_values_line_fails():
    with pytest.raises(datasheet.DatasheetError, match="datasheet_values_garbled.csv:10: 3 fields"):
        datasheet.results(CASES / "datasheet_table.md", CASES / "datasheet_values_garbled.csv", config())


@pytest.mark.parametrize("old, new, message", [
    ("bandwidth,ss_hot,1.765", "bandwidth,ss_hot,1.7.65", "not a number"),
    ("bandwidth,ss_hot,1.765", "bandwidth,ss_hot,nan", "not finite"),
    ("bandwidth,ss_hot,1.765", "bandwith,ss_hot,1.765", "not in the configuration"),
    ("bandwidth,ss_hot,1.765", "bandwidth,sf_hot,1.765", "names no corner"),
    ("divider_speed,tt,6.0,GHz,layout", "divider_speed,tt,6.0,GHz,rc", "unknown netlist"),
    ("bandwidth,ss_hot,1.765", "bandwidth,ss_hot,1.865", "values.csv gives"),
    ("output_low,ss_hot,2.692,GHz,schematic\n", "", "values.csv gives least 2.86"),
])
def test_altered_values_fail(tmp_path, old, new, message):
    text = (CASES / "datasheet_values.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.results(CASES / "datasheet_table.md", path, config())


@pytest.mark.parametrize("old, new, message", [
    ("| 3.02 | GHz | ff_cold |", "| 3.02 | GHz | tt |", "values.csv gives"),
    ("| at most 3.12 |", "| at most 3.2 |", "limit"),
    ("at most 1.5 |  | ps |  |  |  | not measured |", "at most 1.5 | 1.1 | ps | tt | 1.1 | 1.1 | met |",
     "holds no value"),
    ("| Integrated jitter (test) |", "| Jitter (test) |", "matches no row"),
    ("| Highest input frequency of the first stage (test) | at least 3.6 | 4.95 | GHz | ss_hot | 4.95 | 7.1 "
     "| met on the schematic |\n",
     "", "missing from the run's table: divider_speed"),
    ("| 2.692 | 3.02 | met", "| 2.692 | met", "unreadable row"),
])
def test_altered_table_fails(tmp_path, old, new, message):
    text = (CASES / "datasheet_table.md").read_text()
    assert old in text
    path = tmp_path / "table.md"
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.results(path, CASES / "datasheet_values.csv", config())


@pytest.mark.parametrize("missing", ["spec/table.md", "spec/values.csv", "report.json"])
def test_missing_run_file_fails_and_writes_nothing(tmp_path, missing):
    run = make_run(tmp_path)
    (run / missing).unlink()
    out = tmp_path / "datasheet.rst"
    done = subprocess.run([sys.executable, "-m", "design.datasheet", "--run", str(run), "--out", str(out),
                           "--readme", str(tmp_path / "README.md")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert f"missing {run / missing}" in done.stderr
    assert not out.exists()


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text((ROOT / "signoff" / "pending").read_text() + "lonely_item\n")
    with pytest.raises(datasheet.DatasheetError, match="lonely_item has no reason"):
        datasheet.pending_rows(path)


def test_plot_without_caption_fails(tmp_path):
    (tmp_path / "doc" / "plots").mkdir(parents=True)
    (tmp_path / "doc" / "plots" / "noise.png").write_bytes(b"")
    with pytest.raises(datasheet.DatasheetError, match="noise.png has no caption"):
        datasheet.plot_rows(tmp_path)


def test_register_default_that_differs_from_the_rtl_fails(tmp_path):
    rtl = tmp_path / "wrap_regs.sv"
    rtl.write_text((ROOT / "rtl" / "wrap_regs.sv").read_text().replace("16'd96", "16'd97"))
    with pytest.raises(datasheet.DatasheetError, match="pump_wait at 2 with default 96"):
        datasheet.register_rows(rtl, ROOT / "doc" / "wrap_ctrl.rst")


# ----------------------------------------------------------------------------
# Project sources
# ----------------------------------------------------------------------------
def test_project_sources_read_whole():
    ports = datasheet.port_rows(ROOT / "circuits" / "wrap_top.sp")
    assert ports[0][0] == "ref" and ports[-1][0] == "vdd, vss"
    registers = datasheet.register_rows(ROOT / "rtl" / "wrap_regs.sv", ROOT / "doc" / "wrap_ctrl.rst")
    assert [row[1] for row in registers][:3] == ["control", "vvar_wait", "pump_wait"]
    pending = datasheet.pending_rows(ROOT / "signoff" / "pending")
    lines = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert len(pending) == len(lines) and all(group for group, _, _ in pending)


# ----------------------------------------------------------------------------
# Naming the run
# ----------------------------------------------------------------------------
def git(root, *args, date="2026-12-20T10:00:00+0000"):
    environment = {**os.environ, "GIT_COMMITTER_DATE": date, "GIT_AUTHOR_DATE": date}
    subprocess.run(["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@localhost",
                    *args], check=True, capture_output=True, env=environment)


def make_run(root, verdict="FAIL"):
    """A project with two commits, and a run made between them on the first."""
    (root / "circuits").mkdir(parents=True, exist_ok=True)
    (root / "signoff").mkdir(exist_ok=True)
    shutil.copy(CASES / "datasheet_wrap.toml", root / "signoff" / "wrap.toml")
    shutil.copy(CASES / "datasheet_limits.toml", root / "datasheet_limits.toml")
    (root / "signoff" / "pending").write_text(
        "# " + "-" * 76 + "\n# Rows measured and missed\n# " + "-" * 76 + "\n"
        "wrap:spec:jitter    the noise bench is not built in this case\n"
        "jitter_edge_sources the detector's edges are not in the figure in this case\n")
    (root / "circuits" / "cp.sp").write_text("* cp\n")
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "first")

    run = root / "build" / "signoff" / "wrap"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_table.md", run / "spec" / "table.md")
    shutil.copy(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    for corner in ("tt", "ss_hot", "ff_cold"):
        (run / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "datasheet_model_command.log", run / "spec" / "model" / corner / "command.log")
    shutil.copy(CASES / "datasheet_readme.md", root / "README.md")
    inputs = {"circuits/cp.sp": hashlib.sha256(b"* cp\n").hexdigest(), "build/layout/vco_core.gds": "0" * 64}
    report = {"name": "wrap", "verdict": verdict, "not_run": [], "inputs": inputs,
              "checks": {"spec": {"status": "error", "items": [
                             {"name": "output_low", "status": "pass", "text": "3.02 GHz"},
                             {"name": "jitter", "status": "error", "text": "no [[bench]] named noise"}]},
                         "faults": {"status": "fail", "items": [
                             {"name": "rrep_half_length", "status": "fail", "text": "not caught at ff_cold"}]}}}
    (run / "report.json").write_text(json.dumps(report))
    (run / ".signoff").touch()
    os.utime(run / ".signoff", (1797764400, 1797764400))          # 2026-12-20 11:00 UTC
    os.utime(run / "report.json", (1797768000, 1797768000))       # 12:00 UTC

    (root / "circuits" / "cp.sp").write_text("* cp, changed after the run\n")
    git(root, "commit", "-q", "-am", "second", date="2026-12-21T10:00:00+0000")
    return run




def test_run_is_named_by_the_commit_before_its_start(tmp_path):
    run = make_run(tmp_path)
    first = subprocess.run(["git", "-C", str(tmp_path), "rev-list", "--max-parents=0", "HEAD"],
                           capture_output=True, text=True, check=True).stdout.strip()
    named = datasheet.name_run(run, tmp_path)
    assert named["commit"] == first[:7]
    assert f"{named['finished']:%Y-%m-%d %H:%M}" == "2026-12-20 12:00"


def test_run_on_other_inputs_than_its_commit_fails(tmp_path):
    run = make_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["inputs"]["circuits/cp.sp"] = hashlib.sha256(b"* cp, edited\n").hexdigest()
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="differ from commit .*circuits/cp.sp"):
        datasheet.name_run(run, tmp_path)


# ----------------------------------------------------------------------------
# Whole datasheet
# ----------------------------------------------------------------------------
def test_datasheet_names_its_run_and_every_row(tmp_path, monkeypatch):
    run = make_run(tmp_path)
    monkeypatch.setattr(datasheet, "plot_rows", lambda root: [("lock.png", "Lock. Image of commit abc.")])
    out = tmp_path / "datasheet.rst"
    # the case's own pending list, so that the live one can change
    read = datasheet.pending_rows
    monkeypatch.setattr(datasheet, "pending_rows",
                        lambda path: read(tmp_path / "signoff" / "pending"))
    named = datasheet.build(run, out, readme=tmp_path / "README.md")
    text = out.read_text()
    head = text.splitlines()[:6]
    assert "Generated by make datasheet (design/datasheet.py)" in head[3]
    assert f"commit {named['commit']}" in head[4]
    for number, title in enumerate(["Description", "Block diagram", "Ports", "Registers",
                                    "Operating conditions", "Results", "Plots", "Open items"], start=1):
        assert f"\n{number}. {title}\n" in text
    assert "SIGNOFF FAIL" in text
    failed = text.split("   * - Check\n")[1].split("\n\n")[0]
    assert failed.count("   * - ") == 2
    assert "   * - spec\n     - jitter\n     - error\n     - no [[bench]] named noise\n     - yes" in failed
    assert "   * - faults\n     - rrep_half_length\n     - fail\n     - not caught at ff_cold\n     - no" in failed
    rows = text.split("   * - output_low: ")[1]
    assert rows.split("\n     - ")[1:8] == ["at most 3.12 GHz", "2.692 GHz", "3.02 GHz", "3.02 GHz",
                                            "ff_cold", "schematic, vco_core extracted", named["commit"]]
    assert "   * - jitter: Integrated jitter (test)\n     - at most 1.5 ps\n     - not measured" in text
    assert "     - not measured (stretch)" in text
    assert "jitter_edge_sources" in text


@pytest.mark.parametrize("check, item, expected", [
    ("spec", "jitter", True), ("spec", "bandwidth", False), ("faults", "rrep_half_length", True),
    ("faults", "other", False), ("lvs", "vco_core", True),
])
def test_failed_item_is_matched_to_its_pending_row(check, item, expected):
    keys = ["wrap:spec:jitter", "wrap:faults:rrep_*", "wrap*:lvs", "make_targets"]
    assert datasheet.listed("wrap", check, item, keys) is expected


def test_every_committed_plot_has_a_caption():
    rows = datasheet.plot_rows(ROOT)
    names = {path.name for path in (ROOT / "doc" / "plots").glob("*.png")}
    assert {name for name, _ in rows} == names


def test_a_plot_without_caption_fails(tmp_path):
    (tmp_path / "doc" / "plots").mkdir(parents=True)
    (tmp_path / "doc" / "plots" / "unnamed.png").write_bytes(b"")
    with pytest.raises(datasheet.DatasheetError, match="no caption"):
        datasheet.plot_rows(tmp_path)
