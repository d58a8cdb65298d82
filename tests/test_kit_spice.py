# ----------------------------------------------------------------------------
# test_kit_spice.py    corner headers and the ngspice runner
# ----------------------------------------------------------------------------
import pytest

from design import kit, spice

RC_DECK = """* rc step
V1 in 0 pulse(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 1p 5n
meas tran t_half when v(out)=0.5 rise=1
{extra}
.endc
.end
"""


def test_slow_hot_header_takes_its_skews():
    text = kit.header_text(kit.corner_row("ss_hot"))
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


def test_process_and_temperature_select_the_named_corner():
    row = kit.corner_row(process="ff", temp=-40)
    assert row["name"] == "ff_cold" and row["vdd"] == 1.89 and row["res"] == "low"
    assert kit.corner_row(process="ss", temp=27)["temp"] == 27


def test_unknown_corner_and_kit_fail():
    with pytest.raises(kit.KitError):
        kit.corner_row("nokit")
    with pytest.raises(kit.KitError):
        kit.corner_row(process="nokit")


def test_missing_circuit_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.netlist_text(["no_such_block"])


def test_measure_of_rc_step(tmp_path):
    values, _ = spice.run(RC_DECK.format(extra=""), tmp_path, expect=["t_half"])
    # ln 2 x 1 ns; a factor of 2 in R or C lands far outside
    assert values["t_half"] == pytest.approx(0.693e-9, rel=0.02)


def test_failed_measure_is_an_error(tmp_path):
    deck = RC_DECK.format(extra="meas tran t_never when v(out)=2 rise=1")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, expect=["t_half", "t_never"])


def test_garbled_deck_is_an_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nX1 a b no_such_subckt\n.end\n", tmp_path)


def test_parse_measures_reads_names_and_values():
    text = "junk\nf_low_ghz = 3.05\n  kvco_b3 =  -1.2e+08 \nnot a = value\n"
    assert spice.parse_measures(text) == {"f_low_ghz": 3.05, "kvco_b3": -1.2e8}


def test_wrdata_column_count_is_checked(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 2\n1 2 3\n")
    time, columns = spice.read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [2, 3]
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, ["a"])
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_run_folder_gets_the_kit_settings(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    spice.run(RC_DECK.format(extra=""), tmp_path, expect=["t_half"])
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_emptied_init_is_written_again(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    (tmp_path / ".spiceinit").write_text("")
    spice.run(RC_DECK.format(extra=""), tmp_path, expect=["t_half"])
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_run_without_the_kit_mode_fails(tmp_path, monkeypatch):
    # an empty user folder leaves ngspice in its own mode
    empty = tmp_path / "init"
    empty.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(empty))
    with pytest.raises(spice.SpiceError, match="hsa"):
        spice.run(RC_DECK.format(extra=""), tmp_path / "run", expect=["t_half"])


def test_crossing_sets_passives_against_the_transistors():
    text = kit.header_text(kit.crossing_row("ss", 1.71, 125, res="low", cap="low"))
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "res_low__cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


@pytest.mark.parametrize("arguments", [("nokit", 1.8, 27), ("ss", 1.71, 125, "lowest"),
                                       ("ff", 1.89, -40, "high", "")])
def test_crossing_refuses_unknown_settings(arguments):
    with pytest.raises(kit.KitError):
        kit.crossing_row(*arguments)


def test_bench_corner_takes_a_named_corner_or_a_crossing(tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    args = kit.bench_arguments("test").parse_args(["ss_hot", str(tmp_path / "named")])
    _, _, row, workdir = kit.bench_corner(args, "test", ["pfd"])
    assert (row["process"], workdir) == ("ss", tmp_path / "named")
    args = kit.bench_arguments("test").parse_args(["ff", str(tmp_path / "crossing"),
                                                   "--vdd", "1.71", "--temp", "125"])
    _, _, row, _ = kit.bench_corner(args, "test", ["pfd"])
    assert (row["process"], row["vdd"], row["temp"]) == ("ff", 1.71, 125)
    assert kit.bench_target(args, "test")[:2] == (None, "ff")


def test_bench_corner_under_signoff_takes_its_folder(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    args = kit.bench_arguments("test").parse_args(["tt", str(tmp_path / "own")])
    got_header, got_netlist, row, workdir = kit.bench_corner(args, "test", ["pfd"])
    assert (got_header, got_netlist, workdir) == (header, netlist, tmp_path / "run")
    assert (row["name"], row["vdd"]) == ("ff_cold", 1.89)
