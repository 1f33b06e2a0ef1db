import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from blockfiles import load

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sizing" / "sizing.json"
SCRIPT = ROOT / "blocks" / "comparator" / "schematic.py"
BLOCK = ROOT / "blocks" / "comparator"
PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDDD", "VSS"]
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

schematic = load("comparator", "schematic")
SchematicError = schematic.SchematicError


def run_script(sizing, folder, path=None):
    """The script as make runs it, with an empty HOME and optionally another PATH."""
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    if path is not None:
        environment["PATH"] = path
    command = [sys.executable, str(SCRIPT), "--sizing", str(sizing), "--block", str(folder / "block"),
               "--work", str(folder / "work")]
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=300)


def device_lines(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"X(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$", line)
        if match:
            params = dict(field.split("=", 1) for field in match.group(7).split())
            found[match.group(1)] = (list(match.groups()[1:5]), match.group(6), params)
    return found


def instances(text):
    """Device instances of an xschem schematic: name to (symbol, attributes)."""
    found = {}
    for symbol, body in re.findall(r"^C \{(sky130_fd_pr/\w+\.sym)\} \S+ \S+ \S+ \S+ \{(.*?)\}$", text, re.M | re.S):
        attributes = dict(re.findall(r"^(\w+)=(\S+)$", body.replace(" ", "\n"), re.M))
        found[attributes["name"]] = (symbol, attributes)
    return found


@pytest.fixture(scope="module")
def table():
    return schematic.read_sizing(SIZING)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    result = run_script(SIZING, folder)
    assert result.returncode == 0, result.stderr
    return folder


def garbled(table, name, key, value):
    changed = copy.deepcopy(table)
    if value is KeyError:
        del changed["devices"][name][key]
    else:
        changed["devices"][name][key] = value
    return changed


# NETLIST

def test_netlist_holds_the_table(built, table):
    text = (built / "block" / "comparator.spice").read_text()
    assert re.search(r"^\.subckt comparator (.*)$", text, re.M).group(1).split() == PORTS
    found = device_lines(text)
    assert len(found) == len(table["devices"]) == 29
    assert set(found) == set(table["devices"])
    for name, entry in table["devices"].items():
        nets, model, params = found[name]
        assert nets == [entry["d"], entry["g"], entry["s"], entry["b"]], name
        assert model == MODELS[entry["kind"]]
        assert float(params["W"]) == pytest.approx(entry["w"])
        assert float(params["L"]) == pytest.approx(entry["l"])
        assert int(params["nf"]) == entry["fingers"]
        assert params["m"] == "1"


def test_netlist_is_xschems_own(built):
    kept = (built / "block" / "comparator.spice").read_text()
    assert kept == (built / "work" / "comparator.spice").read_text()
    assert kept.startswith("** sch_path: ")
    assert "ad=" not in kept and "mult=" not in kept


NETLIST_EDITS = {
    "swapped nets": lambda text: text.replace("XMIP P INP TAIL", "XMIP TAIL INP P"),
    "width": lambda text: re.sub(r"^(XMIP .* W=)\S+", r"\g<1>16", text, flags=re.M),
    "fingers": lambda text: re.sub(r"^(XMIP .* nf=)\S+", r"\g<1>4", text, flags=re.M),
    "multiplier": lambda text: re.sub(r"^(XMIP .* m=)\S+", r"\g<1>2", text, flags=re.M),
    "missing device": lambda text: re.sub(r"^XMT .*\n", "", text, flags=re.M),
    "extra device": lambda text: text.replace(
        ".ends", "XMZ VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1\n.ends"),
    "port order": lambda text: text.replace(".subckt comparator INP INN", ".subckt comparator INN INP"),
}


@pytest.mark.parametrize("change", NETLIST_EDITS)
def test_wrong_netlist_is_refused(built, table, change):
    ports, devices = schematic.read_table(table)
    text = (built / "block" / "comparator.spice").read_text()
    changed = NETLIST_EDITS[change](text)
    assert changed != text
    with pytest.raises(SchematicError, match="does not match the table"):
        schematic.check_netlist(changed, ports, devices)


def test_xschem_error_is_refused(tmp_path, table):
    broken = tmp_path / "comparator.sch"
    broken.write_text("\n".join([*schematic.HEADER, "K {}", "V {}", "S {}", "E {}",
                                 "C {sky130_fd_pr/no_such_fet.sym} 0 0 0 0 {name=M1}", ""]))
    kit = schematic.kit_file("libs.tech", "xschem", "sky130_fd_pr", "nfet_01v8.sym").parents[1]
    with pytest.raises(SchematicError, match="xschem"):
        schematic.run_xschem(schematic.find_xschem(), broken, tmp_path / "work", kit)


def test_missing_xschem_fails(tmp_path):
    path = os.pathsep.join(folder for folder in os.environ["PATH"].split(os.pathsep)
                           if folder and not (Path(folder) / "xschem").exists())
    result = run_script(SIZING, tmp_path, path=path)
    assert result.returncode != 0
    assert "xschem is not on PATH" in result.stderr
    assert not (tmp_path / "block").exists() or not any((tmp_path / "block").iterdir())


# SCHEMATIC AND SYMBOL

def test_schematic_has_one_instance_per_device(built, table):
    text = (built / "block" / "comparator.sch").read_text()
    assert text.startswith("v {xschem version=")
    found = instances(text)
    assert len(re.findall(r"^C \{sky130_fd_pr/", text, re.M)) == len(table["devices"])
    assert set(found) == set(table["devices"])
    for name, entry in table["devices"].items():
        symbol, attributes = found[name]
        assert symbol == f"sky130_fd_pr/{entry['kind']}_01v8.sym"
        assert float(attributes["W"]) == pytest.approx(entry["w"])
        assert float(attributes["L"]) == pytest.approx(entry["l"])
        assert int(attributes["nf"]) == entry["fingers"]
        assert attributes["mult"] == "1"


def test_every_terminal_has_a_label(built, table):
    text = (built / "block" / "comparator.sch").read_text()
    labels = sorted(re.findall(r"^C \{devices/lab_pin\.sym\} .* lab=(\w+)\}$", text, re.M))
    expected = sorted(entry[terminal] for entry in table["devices"].values() for terminal in "dgsb")
    assert labels == expected


def test_schematic_ports(built):
    text = (built / "block" / "comparator.sch").read_text()
    pins = re.findall(r"^C \{devices/(\w+)\.sym\} .* lab=(\w+) sim_pinnumber=(\d+)\}$", text, re.M)
    assert [(name, int(number)) for _, name, number in pins] == [(port, index + 1) for index, port in enumerate(PORTS)]
    assert {name: kind for kind, name, _ in pins} == {"INP": "ipin", "INN": "ipin", "CLK": "ipin", "OUTP": "opin",
                                                        "OUTN": "opin", "VDDD": "iopin", "VSS": "iopin"}


def test_symbol_pins(built):
    text = (built / "block" / "comparator.sym").read_text()
    pins = re.findall(r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\w+) ", text, re.M)
    assert [name for _, _, name in pins] == PORTS
    places = {name: (float(x) + 2.5, float(y) + 2.5) for x, y, name in pins}
    assert all(places[name][0] < -100 for name in ("INP", "INN", "CLK"))
    assert all(places[name][0] > 100 for name in ("OUTP", "OUTN"))
    assert places["VDDD"][1] < -100 and places["VSS"][1] > 100


def test_committed_files_are_current(table):
    ports, devices = schematic.read_table(table)
    pins = {kind: schematic.symbol_pins(schematic.kit_file("libs.tech", "xschem", "sky130_fd_pr", f"{model}.sym"))
            for kind, model in schematic.KINDS.items()}
    assert (BLOCK / "comparator.sch").read_text() == schematic.schematic(ports, devices, pins)
    assert (BLOCK / "comparator.sym").read_text() == schematic.symbol(ports)
    assert schematic.check_netlist((BLOCK / "comparator.spice").read_text(), ports, devices) == len(devices)


# DEVICE TABLE

@pytest.mark.parametrize("key", ["kind", "w", "l", "fingers", "d", "g", "s", "b", "role"])
def test_missing_key_is_refused(table, key):
    with pytest.raises(SchematicError, match=f"MIP: missing {key}"):
        schematic.read_table(garbled(table, "MIP", key, KeyError))


@pytest.mark.parametrize("key, value", [
    ("w", "32um"), ("w", -4.0), ("w", float("nan")), ("w", True), ("l", None), ("l", 0),
    ("fingers", 2.5), ("fingers", 0), ("fingers", True), ("kind", "nmos"),
    ("d", "P Q"), ("g", ""), ("s", 3), ("b", "VSS*"), ("role", 3),
])
def test_garbled_value_is_refused(table, key, value):
    with pytest.raises(SchematicError, match="MIP"):
        schematic.read_table(garbled(table, "MIP", key, value))


def test_finger_width_limit(table):
    fingers = table["devices"]["MT"]["fingers"]
    schematic.read_table(garbled(table, "MT", "w", 0.42 * fingers))
    with pytest.raises(SchematicError, match="0.42 um finger"):
        schematic.read_table(garbled(table, "MT", "w", 0.41 * fingers))


def test_length_limit(table):
    schematic.read_table(garbled(table, "MT", "l", 0.15))
    with pytest.raises(SchematicError, match="0.15 um"):
        schematic.read_table(garbled(table, "MT", "l", 0.149))


def test_port_order_is_refused(table):
    changed = copy.deepcopy(table)
    changed["ports"] = ["INN", "INP", *PORTS[2:]]
    with pytest.raises(SchematicError, match="ports must be"):
        schematic.read_table(changed)


def test_role_without_group_is_refused(table):
    with pytest.raises(SchematicError, match="MIP"):
        schematic.arrange(schematic.read_table(garbled(table, "MIP", "role", "bias mirror"))[1])


def test_duplicate_device_is_refused(tmp_path, table):
    text = json.dumps({"comparator": table})
    first = re.search(r'"MIP": \{[^}]*\}', text).group(0)
    path = tmp_path / "sizing.json"
    path.write_text(text.replace(first, f"{first}, {first}", 1))
    with pytest.raises(SchematicError, match="appears twice"):
        schematic.read_sizing(path)


def test_no_comparator_table_is_refused(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"rdac": {}}))
    with pytest.raises(SchematicError, match="no 'comparator' table"):
        schematic.read_sizing(path)
    with pytest.raises(SchematicError, match="sizing file missing"):
        schematic.read_sizing(tmp_path / "none.json")


def test_garbled_table_fails_and_writes_nothing(tmp_path, table):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"comparator": garbled(table, "MLNX", "fingers", "two")}))
    result = run_script(path, tmp_path)
    assert result.returncode != 0
    assert "comparator schematic: MLNX: fingers" in result.stderr
    assert not (tmp_path / "block").exists()
