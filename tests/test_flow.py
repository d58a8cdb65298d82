# ----------------------------------------------------------------------------
# test_flow.py    OpenROAD flow report readers
# ----------------------------------------------------------------------------
import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("wrap_flow", ROOT / "flow" / "wrap_flow.py")
wrap_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wrap_flow)
FlowError = wrap_flow.FlowError


def sections(text):
    """The corner report cut into its four sections, each with its title."""
    parts = re.split(r"^(?===== corner)", text, flags=re.M)
    return [part for part in parts if part.strip()]


def worked_run(tmp_path, corners_text=None):
    """A run folder with the report cases where the flow leaves its reports."""
    reports = tmp_path / "reports" / "sky130hd" / "wrap_ctrl" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "wrap_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    text = corners_text or (CASES / "flow_corners.rpt").read_text()
    (reports / "6_corners.rpt").write_text(text)
    return tmp_path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_route_drc_counts_each_violation():
    assert wrap_flow.route_drc(CASES / "flow_route_drc.rpt") == 3


def test_empty_route_drc_is_clean(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    assert wrap_flow.route_drc(path) == 0


def test_antennas_take_the_last_check():
    assert wrap_flow.antennas(CASES / "flow_route.log") == 1


def test_design_rules_read_each_count():
    assert wrap_flow.design_rules(CASES / "flow_finish.rpt") == {"slew": 2, "cap": 1, "fanout": 0}


def test_corner_slacks_take_the_worst_path_group():
    slacks = wrap_flow.corner_slacks(CASES / "flow_corners.rpt")
    assert slacks == {("slow", "max"): -8.0859, ("slow", "min"): 0.5601,
                      ("fast", "max"): 4.0228, ("fast", "min"): 0.1884}


def test_power_reads_the_total_row():
    assert wrap_flow.total_power(CASES / "flow_power.rpt") == pytest.approx(3.817233e-3, rel=1e-6)


def test_step_times_read_wall_and_cpu_in_flow_order():
    assert wrap_flow.step_times(CASES / "flow_steps") == [
        ("1_2_yosys", pytest.approx(16.35), pytest.approx(16.72)),
        ("5_1_grt", pytest.approx(3723.5), pytest.approx(7013.0)),
        ("5_2_route", pytest.approx(772.31), pytest.approx(1388.22)),
    ]


def test_figures_add_every_violation(tmp_path):
    result, _, _ = wrap_flow.figures(worked_run(tmp_path))
    assert result == {"violations": 3 + 1 + 2 + 1 + 0,
                      "setup_slack_ns": -8.0859, "hold_slack_ns": 0.1884}


def test_every_flow_script_that_shapes_the_netlist_is_a_source():
    # corners.tcl only reports, so a change to it needs no new routed netlist
    named = set(re.findall(r"\$\(FLOW_DIR\)/(\w[\w.]*)", wrap_flow.CONFIG.read_text()))
    sources = {path.name for path in wrap_flow.SOURCES}
    assert "fastroute.tcl" in named
    assert named - sources == {"corners.tcl"}


# ----------------------------------------------------------------------------
# Worst over both corners, in both orders
# ----------------------------------------------------------------------------
def test_worst_does_not_follow_the_report_order(tmp_path):
    text = "".join(reversed(sections((CASES / "flow_corners.rpt").read_text())))
    result, _, _ = wrap_flow.figures(worked_run(tmp_path, text))
    assert result["setup_slack_ns"] == -8.0859
    assert result["hold_slack_ns"] == 0.1884


def test_worst_follows_the_corner_that_holds_it(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text()
    swapped = (text.replace("corner slow", "corner other").replace("corner fast", "corner slow")
               .replace("corner other", "corner fast"))
    path = tmp_path / "6_corners.rpt"
    path.write_text(swapped)
    slacks = wrap_flow.corner_slacks(path)
    assert slacks[("fast", "max")] == -8.0859
    assert slacks[("slow", "min")] == 0.1884
    assert wrap_flow.worst(slacks, "max") == -8.0859
    assert wrap_flow.worst(slacks, "min") == 0.1884


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_finish.rpt", "6_corners.rpt"])
def test_a_missing_report_fails(tmp_path, name):
    run = worked_run(tmp_path)
    (run / "reports" / "sky130hd" / "wrap_ctrl" / "base" / name).unlink()
    with pytest.raises(FlowError, match="missing report"):
        wrap_flow.figures(run)


def test_a_missing_route_log_fails(tmp_path):
    run = worked_run(tmp_path)
    (run / "logs" / "sky130hd" / "wrap_ctrl" / "base" / "5_2_route.log").unlink()
    with pytest.raises(FlowError, match="missing report"):
        wrap_flow.figures(run)


def test_a_garbled_drc_box_fails():
    with pytest.raises(FlowError, match="readable boxes"):
        wrap_flow.route_drc(CASES / "flow_route_drc_garbled.rpt")


def test_drc_text_without_a_violation_fails(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("segmentation fault\n")
    with pytest.raises(FlowError):
        wrap_flow.route_drc(path)


def test_a_garbled_count_fails():
    with pytest.raises(FlowError, match="max cap"):
        wrap_flow.design_rules(CASES / "flow_finish_garbled.rpt")


def test_a_missing_antenna_check_fails(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError, match="no antenna check"):
        wrap_flow.antennas(path)


def test_a_garbled_antenna_count_fails(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found net violations.\n")
    with pytest.raises(FlowError, match="unreadable antenna"):
        wrap_flow.antennas(path)


def test_a_garbled_slack_fails(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text().replace("-8.0859   slack", "nan   slack")
    path = tmp_path / "6_corners.rpt"
    path.write_text(text)
    with pytest.raises(FlowError, match="slow max"):
        wrap_flow.corner_slacks(path)


def test_a_missing_corner_fails(tmp_path):
    path = tmp_path / "6_corners.rpt"
    path.write_text("".join(sections((CASES / "flow_corners.rpt").read_text())[:3]))
    with pytest.raises(FlowError, match="corner fast"):
        wrap_flow.corner_slacks(path)


def test_a_corner_without_paths_fails(tmp_path):
    text = sections((CASES / "flow_corners.rpt").read_text())
    text[1] = "==== corner slow path_delay min\nNo paths found.\n"
    path = tmp_path / "6_corners.rpt"
    path.write_text("".join(text))
    with pytest.raises(FlowError, match="slow min"):
        wrap_flow.corner_slacks(path)


def test_a_garbled_power_row_fails(tmp_path):
    text = (CASES / "flow_power.rpt").read_text()
    path = tmp_path / "power.rpt"
    path.write_text(re.sub(r"^Total .*$", "Total   -nan", text, flags=re.M))
    with pytest.raises(FlowError, match="Total"):
        wrap_flow.total_power(path)


def test_a_folder_without_step_logs_fails(tmp_path):
    with pytest.raises(FlowError, match="no step logs"):
        wrap_flow.step_times(tmp_path)


@pytest.mark.parametrize("line", [
    "",
    "Elapsed time: 0:16.35[h:]min:sec. CPU time: user nan sys 1.17 (102%). Peak memory: 1KB.",
    "Elapsed time: 0:16.35[h:]min:sec. CPU time: user 15.55 sys 1.17 (102%). Peak memory: 1KB.\n"
    "Elapsed time: 0:16.35[h:]min:sec. CPU time: user 15.55 sys 1.17 (102%). Peak memory: 1KB.",
])
def test_a_step_log_without_one_readable_time_fails(tmp_path, line):
    shutil.copytree(CASES / "flow_steps", tmp_path, dirs_exist_ok=True)
    (tmp_path / "3_3_place_gp.log").write_text("global_placement -density 0.6\n" + line + "\n")
    with pytest.raises(FlowError, match="3_3_place_gp.log"):
        wrap_flow.step_times(tmp_path)


def test_a_gate_lost_in_the_netlist_fails(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text("module wrap_ctrl ();\n sky130_fd_sc_hd__dlxtp_1 clock_gate (.D(a));\nendmodule\n")
    with pytest.raises(FlowError, match="clock gate"):
        wrap_flow.kept_gate(path)
    path.write_text("module wrap_ctrl ();\n sky130_fd_sc_hd__dlclkp_2 clock_gate (.GATE(a));\nendmodule\n")
    assert wrap_flow.kept_gate(path) == "sky130_fd_sc_hd__dlclkp_2"
