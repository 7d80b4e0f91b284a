import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist"
LVS = ROOT / "build" / "lvs"
LEAVES = ("hoats_extractor", "hoats_offset", "hoats_feedback", "hoats_startup", "hoats_buffer")
INTERFACE_LEAVES = ("hoats_shifter", "hoats_alive", "hoats_filter")


def read(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make netlists lvs-netlists")
    return path.read_text()


def statements(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def subcircuits(text):
    """Ports and instance lines of each .subckt, by cell name."""
    cells = {}
    current = None
    for line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            cells[current][1].append([word for word in words if "=" not in word])
    return cells


def subcircuit_text(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?^\.ends\b", text, re.MULTILINE | re.DOTALL)
    return match.group(0) if match else None


def leaf_instances(cells, cell, nets=None, prefix=""):
    """Every leaf below cell as (instance, cell, nets), with hoats_core and any other level flattened."""
    ports, instances = cells[cell]
    nets = nets or dict(zip(ports, ports))
    found = []
    for words in instances:
        name, pins, child = words[0], words[1:-1], words[-1]
        connected = [nets.get(pin, prefix + pin) for pin in pins]
        if child in cells and child not in LEAVES:
            found += leaf_instances(cells, child, dict(zip(cells[child][0], connected)), f"{prefix}{name}.")
        else:
            found.append((name, child, tuple(connected)))
    return found


def symbol_pins(path):
    return [re.search(r"\bname=([^\s}]+)", line).group(1).lower()
            for line in read(path).splitlines() if line.startswith("B 5 ")]


def schematic_pins(path):
    return [re.search(r"\blab=([^\s}]+)", line).group(1).lower()
            for line in read(path).splitlines() if re.match(r"C \{(io|i|o)pin\.sym\}", line)]


# CHANNEL AGAINST THE HAND-WRITTEN LEVELS

def test_channel_schematic_matches_the_spice_levels():
    drawn = subcircuits(read(NETLIST / "hoats.spice"))
    written = subcircuits(read(ROOT / "spice" / "hoats.spice") + read(ROOT / "spice" / "hoats_core.spice"))
    assert drawn["hoats"][0] == written["hoats"][0] == ["vdd", "en", "vout", "vss"]
    schematic = Counter(leaf_instances(drawn, "hoats"))
    spice = Counter(leaf_instances(written, "hoats"))
    assert schematic == spice, f"only in xschem/hoats.sch: {sorted(schematic - spice)}, only in spice/: {sorted(spice - schematic)}"


# SYMBOLS AGAINST SCHEMATICS

# xschem takes a top cell's port order from a symbol of the same name, so the pins are held to the
# schematic's own pin order as well.
@pytest.mark.parametrize("cell", LEAVES + INTERFACE_LEAVES + ("hoats",))
def test_symbol_pins_follow_the_subckt_ports(cell):
    ports = subcircuits(read(NETLIST / f"{cell}.spice"))[cell][0]
    pins = symbol_pins(ROOT / "xschem" / f"{cell}.sym")
    assert pins == ports
    assert pins == schematic_pins(ROOT / "xschem" / f"{cell}.sch")


# HIERARCHICAL NETLISTS

@pytest.mark.parametrize("folder", (NETLIST, LVS), ids=("netlist", "lvs"))
def test_channel_netlist_holds_every_leaf(folder):
    channel = read(folder / "hoats.spice")
    assert subcircuit_text(channel, "hoats")
    for cell in LEAVES:
        inner = subcircuit_text(channel, cell)
        assert inner, f"{folder / 'hoats.spice'} has no .subckt {cell}"
        assert inner == subcircuit_text(read(folder / f"{cell}.spice"), cell), f"{cell} differs from its own netlist"
