import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oshen_tile.benches import BenchError, leakage

ROOT = Path(__file__).resolve().parents[1]
INTERFACE = ("ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 WE WLEN PRE_B SAE "
             "TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 "
             "TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 CAL VCAL VREF VDD VSS")
NS = 1e-9
NA = 1e-9


def write_table(path, columns, stop_ns=100, step_ns=2):
    """A wrdata table of every pin current; columns maps a column to a function of the time in ns."""
    names = ("time", *leakage.CURRENTS)
    rows = [" ".join(f"{name:<16}" for name in names)]
    for index in range(round(stop_ns / step_ns) + 1):
        ns = index * step_ns
        values = [ns * NS] + [columns[name](ns) if name in columns else 0.0 for name in leakage.CURRENTS]
        rows.append(" ".join(f"{value: .10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def supplied(current):
    """Current drawn in at VDD and returned at VSS, with the signs that ngspice gives them."""
    return {"i(vvdd)": lambda ns: -current, "i(vvss)": lambda ns: current}


def write_runs(folder, zero, one):
    for preload, columns in (("zero", zero), ("one", one)):
        write_table(folder / leakage.TABLES[preload], columns)
    return folder


# PIN CURRENTS
def test_current_that_enters_at_vdd_and_leaves_at_vss_counts_once(tmp_path):
    figures = leakage.figures(write_runs(tmp_path, supplied(40 * NA), supplied(20 * NA)))
    assert figures["i_hold_zero_na"] == pytest.approx(40.0)
    assert figures["i_hold_one_na"] == pytest.approx(20.0)


def test_current_through_vref_and_vcal_counts(tmp_path):
    zero = {**supplied(40 * NA), "i(vvref)": lambda ns: -3 * NA, "i(vvcal)": lambda ns: -2 * NA,
            "i(vvss)": lambda ns: 45 * NA}
    figures = leakage.figures(write_runs(tmp_path, zero, supplied(20 * NA)))
    assert figures["i_hold_zero_na"] == pytest.approx(45.0)


@pytest.mark.parametrize("zero, one", [(40.0, 25.0), (25.0, 40.0)])
def test_hold_current_is_the_greater_preload(tmp_path, zero, one):
    figures = leakage.figures(write_runs(tmp_path, supplied(zero * NA), supplied(one * NA)))
    assert figures == pytest.approx({"i_hold_zero_na": zero, "i_hold_one_na": one, "i_hold_na": 40.0})


def test_current_past_the_limit_is_printed_as_it_is(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, supplied(100.01 * NA), supplied(30 * NA))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["leakage"])
    leakage.main()
    assert capsys.readouterr().out.splitlines() == ["i_hold_zero_na = 100.010", "i_hold_one_na = 30.000",
                                                    "i_hold_na = 100.010"]


def test_tile_that_draws_nothing_fails(tmp_path):
    folder = write_runs(tmp_path, supplied(40 * NA), supplied(0.0))
    with pytest.raises(BenchError, match="all 1 preloaded: no current"):
        leakage.figures(folder)


# SETTLING
def drifting(drift):
    """40 nA at the end of the 100 ns window, rising straight by drift of that over its last 10 ns."""
    def current(ns):
        return 40 * NA * (1 - drift * min(100 - ns, 10) / 10)

    return {"i(vvdd)": lambda ns: -current(ns), "i(vvss)": current}


@pytest.mark.parametrize("preload", ["zero", "one"])
@pytest.mark.parametrize("drift, passes", [(0.0099, True), (0.0101, False)])
def test_current_just_past_one_percent_of_drift(tmp_path, preload, drift, passes):
    runs = {"zero": supplied(40 * NA), "one": supplied(40 * NA), preload: drifting(drift)}
    folder = write_runs(tmp_path, runs["zero"], runs["one"])
    if passes:
        assert leakage.figures(folder)["i_hold_na"] == pytest.approx(40.0)
    else:
        bit = leakage.PRELOADS[preload]
        with pytest.raises(BenchError, match=f"all {bit} preloaded: .* has not settled"):
            leakage.figures(folder)


def test_drift_before_the_last_tenth_passes(tmp_path):
    one = supplied(40 * NA)
    one["i(vvss)"] = lambda ns: 40 * NA * (1 + 0.5 * (ns < 89))
    assert leakage.figures(write_runs(tmp_path, supplied(40 * NA), one))["i_hold_one_na"] == pytest.approx(40.0)


def test_unsettled_run_exits_with_the_preload_and_no_figure(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, supplied(40 * NA), drifting(0.02))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["leakage"])
    with pytest.raises(SystemExit) as stop:
        leakage.main()
    assert "all 1 preloaded" in str(stop.value.code)
    assert capsys.readouterr().out == ""


# BROKEN TABLES
@pytest.mark.parametrize("preload", ["zero", "one"])
def test_missing_table_fails(tmp_path, preload):
    write_runs(tmp_path, supplied(40 * NA), supplied(20 * NA))
    (tmp_path / leakage.TABLES[preload]).unlink()
    with pytest.raises(BenchError, match=f"{leakage.TABLES[preload]} is missing"):
        leakage.figures(tmp_path)


def test_table_without_a_pin_fails(tmp_path):
    path = write_runs(tmp_path, supplied(40 * NA), supplied(20 * NA)) / leakage.TABLES["zero"]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(BenchError, match="headed"):
        leakage.figures(tmp_path)


@pytest.mark.parametrize("field, match", [("garbled", "not 36 numbers"), ("nan", "not finite")])
def test_garbled_table_fails(tmp_path, field, match):
    path = write_runs(tmp_path, supplied(40 * NA), supplied(20 * NA)) / leakage.TABLES["one"]
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[5] = field
    path.write_text("\n".join([*lines[:-1], " ".join(fields)]) + "\n")
    with pytest.raises(BenchError, match=match):
        leakage.figures(tmp_path)


def test_header_only_table_fails(tmp_path):
    write_runs(tmp_path, supplied(40 * NA), supplied(20 * NA))
    (tmp_path / leakage.TABLES["zero"]).write_text(" ".join(("time", *leakage.CURRENTS)) + "\n")
    with pytest.raises(BenchError, match="too few"):
        leakage.figures(tmp_path)


# DECK
def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "leakage.sp").read_text() == leakage.deck()


def netlist():
    return leakage.deck().split(".control")[0].replace("\n+", "").splitlines()


def control():
    return leakage.deck().split(".control")[1].replace("\n+", "")


def test_tile_has_the_interface_in_order():
    assert leakage.PORTS == tuple(INTERFACE.split())
    (line,) = [line for line in netlist() if line.startswith("xtile ")]
    assert line.split()[1:] == [port.lower() for port in INTERFACE.split()] + ["tile_16x16"]


def test_every_input_and_supply_sits_at_its_hold_level():
    sources = {}
    for fields in (line.split() for line in netlist()):
        if fields and fields[0].startswith("v"):
            assert fields[0][1:] not in sources
            assert fields[1:3] == [fields[0][1:], "0"]
            sources[fields[0][1:]] = fields[3]
    levels = {port.lower(): "0" for port in INTERFACE.split() if not port.startswith("DOUT")}
    levels.update(vref="{vref}", vcal="{vref}", vdd="{vdd}")
    assert sources == levels
    assert ".param vref={vdd - 0.1}" in netlist()


def test_every_cell_is_preloaded():
    found = [line for line in netlist() if line.startswith(".ic")]
    assert found == [f".ic v(xtile.q_{row}_{column})={{preload * vdd}}" for row in range(16) for column in range(16)]
    assert ".param preload=0" in netlist()


def test_runs_hold_0_and_then_1_and_keep_only_the_pin_currents():
    runs = control().split("alterparam preload=1\nreset\n")
    assert len(runs) == 2
    for run, preload in zip(runs, ("zero", "one")):
        (saved,) = re.findall(r"^save (.*)$", run, re.M)
        (written,) = re.findall(rf"^wrdata {leakage.TABLES[preload]} (.*)$", run, re.M)
        assert tuple(saved.split()) == tuple(written.split()) == leakage.CURRENTS
        (tran,) = re.findall(r"^tran .*$", run, re.M)
        assert tran == f"tran {leakage.STEP} {leakage.STOP}"


# A PASSIVE TILE
def passive_tile():
    """A tile of resistors whose cells hold their preload on capacitors and draw 80 pA each while holding 1.

    VDD feeds 80 nA to VSS, and VREF 10 nA, so the tile draws 90 nA holding 0 and 110.48 nA holding 1.
    """
    lines = [f".subckt tile_16x16 {INTERFACE}", "rsupply VDD VSS 10meg", "rvref VREF VSS 70meg"]
    for row in range(16):
        for column in range(16):
            cell = f"{row}_{column}"
            lines += [f"cq{cell} Q_{cell} VSS 1p", f"rq{cell} Q_{cell} VSS 1t", f"g{cell} VDD VSS Q_{cell} VSS 100p"]
    return "\n".join(lines + [".ends tile_16x16"])


def test_deck_runs_on_a_passive_tile(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    title, body = leakage.deck().split("\n", 1)
    (tmp_path / "run.sp").write_text("\n".join([title, ".param vdd=0.8", passive_tile(), body]))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "non-existent" not in run.stdout + run.stderr
    figures = leakage.figures(tmp_path)
    assert figures["i_hold_zero_na"] == pytest.approx(90.0, rel=1e-3)
    assert figures["i_hold_one_na"] == pytest.approx(110.48, rel=1e-3)
    assert figures["i_hold_na"] == figures["i_hold_one_na"]
