import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "blocks" / "cdac"))
import report  # noqa: E402
from groups import GROUPS, SIDES, bottom_net  # noqa: E402

SIZING = {"c_unit_ff": {"nom": 34.0}, "cp_ff": 130.0, "cp_ratio": 0.03}


def netlist(tmp_path, extra="", skip=None):
    lines = ["* test", ".subckt cdac"]
    for side, spec in SIDES.items():
        for name, count in GROUPS:
            net = bottom_net(side, name)
            if net == skip:
                continue
            lines += [f"X{net}_{index} {spec['top']} {net} sky130_fd_pr__cap_mim_m3_2 l=4 w=4" for index in range(count)]
            lines.append(f"C{net} {net} {spec['top']} {count * 1.3}f")
        lines.append(f"CP{side} {spec['top']} VSS 136f")
    lines += [extra, ".ends"]
    path = tmp_path / "cdac.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ratio_and_carry(tmp_path):
    text = report.report(netlist(tmp_path), SIZING)
    assert "| P | 128 | 4.518 | 136.0 |" in text
    assert "| P | +0.00 | +0.000 |" in text or "| P | -0.00 | -0.000 |" in text


def test_carry_sign_follows_the_msb(tmp_path):
    path = netlist(tmp_path, extra="Cextra BP6 CTOPP 0.5f")
    # 8 LSB x 0.5 fF over a 35.3 fF unit (34 fF plus 1.3 fF of wiring)
    assert "| P | +0.50 | +0.113 |" in report.report(path, SIZING)
    path = netlist(tmp_path, extra="Cextra BP5 CTOPP 0.5f")
    assert "| P | -0.50 |" in report.report(path, SIZING)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.report(tmp_path / "none.spice", SIZING)


def test_garbled_value(tmp_path):
    with pytest.raises(ValueError, match="unparsed capacitance"):
        report.report(netlist(tmp_path, extra="Cbad CTOPP VSS 1.2.3f"), SIZING)


def test_unparsed_line(tmp_path):
    with pytest.raises(ValueError, match="unparsed line"):
        report.report(netlist(tmp_path, extra="M1 a b c d nfet"), SIZING)


def test_missing_group(tmp_path):
    with pytest.raises(ValueError, match="BN3"):
        report.report(netlist(tmp_path, skip="BN3"), SIZING)
