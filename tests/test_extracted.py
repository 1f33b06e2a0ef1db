import pytest

from domino import extracted


def netlist(tmp_path, lines):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(["* extracted", ".subckt cell A B VSS"] + lines + [".ends"]) + "\n")
    return path


def test_capacitors_add_up_by_net_pair_in_either_order(tmp_path):
    wiring, units = extracted.read(netlist(tmp_path, [
        "C1 A VSS 2f", "C2 VSS A 1.5e-15", "C3 A B 0.5f",
        "X1 A B sky130_fd_pr__cap_mim_m3_2 w=4 l=4", "R1 VSS substrate 0"]))
    assert wiring[("A", "VSS")] == pytest.approx(3.5e-15)
    assert units == [("A", "B")]
    others, counts = extracted.plate(wiring, units, "A")
    assert others == pytest.approx({"VSS": 3.5e-15, "B": 0.5e-15})
    assert counts == {"B": 1}


def test_a_net_without_units_is_no_top_plate(tmp_path):
    wiring, units = extracted.read(netlist(tmp_path, ["C1 A VSS 2f"]))
    with pytest.raises(extracted.ExtractedError, match="no top-plate net A"):
        extracted.plate(wiring, units, "A")


def test_devices_pass_only_when_listed(tmp_path):
    path = netlist(tmp_path, ["X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
    assert extracted.read(path, ("sky130_fd_pr__nfet_01v8",)) == ({}, [])
    with pytest.raises(extracted.ExtractedError, match="unparsed line"):
        extracted.read(path)


def test_missing_file_and_garbled_value(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted.read(tmp_path / "none.spice")
    with pytest.raises(extracted.ExtractedError, match=r"cell.spice:3: unparsed capacitance"):
        extracted.read(netlist(tmp_path, ["C1 A VSS 2.0.0f"]))
