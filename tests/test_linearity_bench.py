import subprocess
import sys
from pathlib import Path

import pytest

from blockfiles import load

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "blocks" / "sar_analog" / "sar_analog.spice"
UNIT = 10e-15
PARASITIC = 64e-15     # over 128 units of 10 fF, exactly 5 %
SEGMENT = 2500.0


bench = load("sar_analog", "linearity")
PORTS = bench.subckt_ports(SCHEMATIC.read_text())
COUNTS = {"6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "L": 1}


def ideal_cell(ports=PORTS, missing_unit=False, coupling=0.0, dead=()):
    """sar_analog from ideal capacitors, resistors and switches, with the real pin list."""
    lines = [f".subckt sar_analog {' '.join(ports)}", ".model swm sw vt=0.9 vh=0 ron=100 roff=1e15"]
    for side, top in (("P", "CTOPP"), ("N", "CTOPN")):
        if top not in ports:
            continue
        for group, count in COUNTS.items():
            net = f"B{side}{group}"
            units = count - (1 if missing_unit and side == "P" and group == "6" else 0)
            if net in ports:
                lines.append(f"c{side}{group} {top} {net} {units * UNIT:g}")
        lines.append(f"cp{side} {top} VSS {PARASITIC:g}")
    if coupling:
        lines.append(f"cx CTOPP CTOPN {coupling:g}")
    ends = {0: "VREFN", 32: "VREFP"}
    for tap in range(32):
        lines.append(f"rs{tap} {ends.get(tap, f'T{tap}')} {ends.get(tap + 1, f'T{tap + 1}')} {SEGMENT:g}")
    for side, output in (("P", "BPL"), ("N", "BNL")):
        for tap in range(1, 32):
            if (side, tap) in dead:
                continue
            if f"S{side}{tap}" in ports:
                lines.append(f"sn{side}{tap} {output} T{tap} S{side}{tap} VSS swm")
            if f"S{side}B{tap}" in ports:
                lines.append(f"sp{side}{tap} {output} T{tap} VDDA S{side}B{tap} swm")
    lines.append(".ends sar_analog")
    return "\n".join(lines) + "\n"


def run_cell(tmp_path, text):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    return bench.run(header, netlist, tmp_path, 1.8)


# WHOLE BENCH ON AN IDEAL CELL

def test_ideal_cell_gives_zero_dnl_and_five_percent(tmp_path):
    result = run_cell(tmp_path, ideal_cell())
    for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb"):
        assert abs(result[name]) < 1e-6
    assert result["rdac_step_min"] == pytest.approx(1, abs=1e-6)
    assert result["rdac_step_max"] == pytest.approx(1, abs=1e-6)
    assert result["parasitic_ratio"] == pytest.approx(PARASITIC / (128 * UNIT), rel=1e-6)


def test_coupling_between_the_top_plates_counts_twice(tmp_path):
    # 64 fF to ground and 32 fF between the plates shrink the full scale by (64 + 2 x 32) / 1280.
    result = run_cell(tmp_path, ideal_cell(coupling=32e-15))
    assert result["parasitic_ratio"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("side, tap", [("P", 16), ("N", 1), ("P", 31)])
def test_a_tap_switch_that_never_closes_stops_the_bench(tmp_path, side, tap):
    output = "BPL" if side == "P" else "BNL"
    with pytest.raises(bench.BenchError, match=f"tap {tap} does not reach {output}"):
        run_cell(tmp_path, ideal_cell(dead=[(side, tap)]))


def test_one_unit_missing_in_the_cell_gives_missing_codes(tmp_path):
    result = run_cell(tmp_path, ideal_cell(missing_unit=True))
    assert result["dnl_min_lsb"] == pytest.approx(-1.0, abs=1e-6)
    assert 2040 <= result["dnl_min_code"] <= 2055


# BAD NETLISTS AND LOGS

def without(name):
    return [port for port in PORTS if port != name]


@pytest.mark.parametrize("name", ["BP3", "BNL", "CTOPP", "CTOPN"])
def test_a_missing_pin_stops_the_bench(tmp_path, name):
    with pytest.raises(bench.BenchError, match=f"no pin {name}"):
        run_cell(tmp_path, ideal_cell(without(name)))


def test_a_missing_select_pin_stops_the_bench(tmp_path):
    with pytest.raises(bench.BenchError, match="no select pin for tap 5"):
        run_cell(tmp_path, ideal_cell(without("SP5")))


def test_no_cell_in_the_netlist_stops_the_bench():
    with pytest.raises(bench.BenchError, match="no subcircuit sar_analog"):
        bench.subckt_ports(".subckt cdac A B\n.ends\n")


def test_unparsed_result_line_fails():
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.parse("w_bp6_ctopp = 4.9e-01 V\n")


def test_result_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse("t_p3 = 1.0e-01\nt_p3 = 1.0e-01\n")


def test_ngspice_error_line_fails():
    with pytest.raises(bench.BenchError, match="ngspice"):
        bench.parse("Error: unknown subckt: xdut\n")


def test_a_value_ngspice_did_not_print_fails():
    values = bench.parse("w_bp6_ctopp = 4.9e-01\n")
    with pytest.raises(bench.BenchError, match="printed no"):
        bench.assemble(values, 1.8)


def test_command_prints_no_figure_on_a_bad_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(ideal_cell(without("BP0")))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    done = subprocess.run([sys.executable, str(ROOT / "blocks" / "sar_analog" / "linearity.py"),
                           "--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path),
                           "--vdd", "1.8"], capture_output=True, text=True, cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "no pin BP0" in done.stderr
    assert "=" not in done.stdout


def test_relative_paths_are_read_from_the_caller_folder(tmp_path, monkeypatch):
    (tmp_path / "cell.spice").write_text(ideal_cell())
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "run").mkdir()
    monkeypatch.chdir(tmp_path)
    result = bench.run("header.spice", "cell.spice", "run", 1.8)
    assert abs(result["dnl_min_lsb"]) < 1e-6
