# Active inductor netlist tests

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "active_inductor.spice"
CASES = ROOT / "tests" / "cases"
CELL = "active_inductor"
PORTS = ["inp", "inn", "vg", "vctrl", "vl", "vdd", "vss"]
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
INTERNAL_NETS = ["g1", "g2", "s1", "s2", "g3", "g4", "vb3", "vp", "cm"]
IDEAL_CARDS = set("RCLEGFHVIBK")


def read_cell(path, cell=CELL):
    """The port list and the card lines of the cell's .subckt block."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        # Join continuation lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    ports, cards, inside = None, [], False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, inside = [w.lower() for w in words[2:]], True
        elif key == ".ends" and inside:
            return ports, cards
        elif inside:
            cards.append(words)
    if ports is None:
        raise ValueError(f"{path}: no .subckt {cell}")
    raise ValueError(f"{path}: .subckt {cell} has no .ends")


def check_netlist(path):
    """Every problem found in the cell, or an empty list."""
    ports, cards = read_cell(path)
    problems = []
    if ports != PORTS:
        problems.append(f"port order is '{' '.join(ports)}', expected '{' '.join(PORTS)}'")

    nets = set(ports)
    for words in cards:
        name = words[0]
        letter = name[0].upper()
        if letter in IDEAL_CARDS:
            problems.append(f"{name}: {letter} card, an ideal element, in a transistor-only cell")
            continue
        if letter != "X":
            problems.append(f"{name}: {name[0]} card, expected an X instance of an lv MOS model")
            continue

        # Split an X card into nodes, model and parameters
        params = [w for w in words[1:] if "=" in w]
        plain = [w for w in words[1:] if "=" not in w]
        if len(plain) != 5 or plain[-1].lower() not in MODELS:
            got = " ".join(plain)
            problems.append(f"{name}: expected 4 terminals (d g s b) and an lv MOS model, got '{got}'")
            continue
        nets.update(w.lower() for w in plain[:4])
        for param in params:
            key, value = param.split("=", 1)
            if key.lower() == "m" and value != "1":
                problems.append(f"{name}: m={value}, every device must be its own instance with m=1")

    for net in INTERNAL_NETS:
        if net not in nets:
            problems.append(f"net {net} is missing")
    return problems


def test_committed_netlist():
    print(f"checking {NETLIST.relative_to(ROOT)}")
    problems = check_netlist(NETLIST)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("case, says", [
    ("netlist_ideal_c.spice", "CC1: C card, an ideal element"),
    ("netlist_port_order.spice", "port order is 'inn inp vg vctrl vl vdd vss'"),
])
def test_bad_case_is_rejected(case, says):
    print(f"case {case}: expecting '{says}'")
    problems = check_netlist(CASES / case)
    assert len(problems) == 1 and says in problems[0], f"{case}: got {problems}"


def test_multiplier_is_rejected(tmp_path):
    bad = tmp_path / "multiplier.spice"
    bad.write_text(NETLIST.read_text().replace("m=1", "m=2", 1))
    problems = check_netlist(bad)
    assert len(problems) == 1 and "m=2" in problems[0], problems


def test_missing_net_is_rejected(tmp_path):
    bad = tmp_path / "no_cm.spice"
    bad.write_text(re.sub(r"\bcm\b", "cm_sense", NETLIST.read_text()))
    assert check_netlist(bad) == ["net cm is missing"]


def test_missing_block_is_reported(tmp_path):
    bad = tmp_path / "other.spice"
    bad.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt active_inductor"):
        check_netlist(bad)
