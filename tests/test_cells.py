"""cells/: every transistor carries its junctions, every routed net its wire load."""

import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FET = re.compile(r"(?i)^sky130_fd_pr__[np]fet_")
JUNCTIONS = ("ad", "as", "pd", "ps")
SUPPLIES = {"vdd", "vss", "0", "gnd"}
TOKEN = re.compile(r"""\S+?=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S+""")


class Netlist:
    """The subcircuits of some SPICE files: ports, instances, and wire-load capacitors."""

    def __init__(self, texts):
        self.subckts = {}
        for origin, text in texts:
            self._read(origin, text)

    def _read(self, origin, text):
        lines = []
        for raw in text.splitlines():
            line = re.split(r"\s\$\s|;", raw, maxsplit=1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError(f"{origin}: a continuation line starts the file")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            line = re.sub(r"\s*=\s*", "=", line)
            words = TOKEN.findall(line)
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise ValueError(f"{origin}: .subckt {words[1]} inside .subckt {current['name']}")
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = {"name": words[1].lower(), "ports": ports, "parts": [], "origin": origin}
            elif head.startswith(".ends"):
                if current is None:
                    raise ValueError(f"{origin}: .ends without .subckt")
                self.subckts[current["name"]] = current
                current = None
            elif head.startswith("."):
                continue
            elif current is None:
                raise ValueError(f"{origin}: element outside a subcircuit: {line[:40]}")
            else:
                current["parts"].append(self._part(origin, words))
        if current is not None:
            raise ValueError(f"{origin}: .subckt {current['name']} has no .ends")

    @staticmethod
    def _part(origin, words):
        name = words[0]
        positional = [w for w in words[1:] if "=" not in w]
        params = {w.split("=", 1)[0].lower() for w in words[1:] if "=" in w}
        kind = name[0].lower()
        if kind == "x":
            if len(positional) < 2:
                raise ValueError(f"{origin}: instance {name} has no nodes")
            return {"name": name, "kind": "x", "nodes": [n.lower() for n in positional[:-1]],
                    "model": positional[-1].lower(), "params": params}
        if kind in "crlvi":
            if len(positional) < 2:
                raise ValueError(f"{origin}: element {name} has fewer than two nodes")
            return {"name": name, "kind": kind, "nodes": [n.lower() for n in positional[:2]],
                    "model": "", "params": params}
        raise ValueError(f"{origin}: element {name} of an unread kind")

    def bare_transistors(self):
        """(subckt, instance) of each transistor without as, ad, ps or pd."""
        return [(s["name"], p["name"]) for s in self.subckts.values() for p in s["parts"]
                if p["kind"] == "x" and FET.match(p["model"]) and not all(j in p["params"] for j in JUNCTIONS)]

    def loaded_ports(self, name):
        """Ports of a subcircuit that carry a wire load inside it."""
        subckt = self.subckts[name]
        return {node for p in subckt["parts"] if p["kind"] == "c" and p["name"].lower().startswith("cw")
                for node in p["nodes"] if node in subckt["ports"]}

    def unloaded_nets(self, name):
        """Routed internal nets of a subcircuit with no wire load: every net but supplies, ports, and
        stack nodes that join exactly two transistor diffusions and nothing else."""
        subckt = self.subckts[name]
        terminals, loaded = {}, set()
        for part in subckt["parts"]:
            if part["kind"] == "c" and part["name"].lower().startswith("cw"):
                loaded.update(part["nodes"])
                continue
            if part["kind"] == "x" and FET.match(part["model"]):
                if len(part["nodes"]) != 4:
                    raise ValueError(f"{name}: transistor {part['name']} has {len(part['nodes'])} nodes")
                kinds = ("diffusion", "gate", "diffusion", "bulk")
            else:
                kinds = ("pin",) * len(part["nodes"])
                child = self.subckts.get(part["model"])
                if child is not None:
                    if len(child["ports"]) != len(part["nodes"]):
                        raise ValueError(f"{name}: {part['name']} has {len(part['nodes'])} nodes, "
                                         f"{child['name']} {len(child['ports'])} ports")
                    ported = self.loaded_ports(child["name"])
                    loaded.update(n for n, port in zip(part["nodes"], child["ports"]) if port in ported)
            for node, kind in zip(part["nodes"], kinds):
                terminals.setdefault(node, []).append(kind)
        missing = []
        for net, kinds in sorted(terminals.items()):
            if net in SUPPLIES or net in subckt["ports"] or net in loaded:
                continue
            if kinds == ["diffusion", "diffusion"]:
                continue
            missing.append(net)
        return missing


def drawn_subckts():
    """Subcircuits of the drawn blocks: simulated from their extraction, so no wire estimates."""
    config = tomllib.loads((ROOT / "signoff" / "paced_ring.toml").read_text())
    drawn = set()
    for cell in config.get("cell", []):
        if "layout" not in cell:
            continue
        files = cell["schematic"] if isinstance(cell["schematic"], list) else [cell["schematic"]]
        for file in files:
            drawn.update(Netlist([(file, (ROOT / file).read_text())]).subckts)
    return drawn


def project():
    files = sorted((ROOT / "cells").glob("*.spice"))
    assert files, "no netlists in cells/"
    return Netlist([(f.name, f.read_text()) for f in files])


# ---- the project's cells ----

def test_every_transistor_has_junctions():
    assert project().bare_transistors() == []


def test_every_routed_net_has_a_wire_load():
    netlist, drawn = project(), drawn_subckts()
    assert "vco_ring" in drawn
    missing = {name: netlist.unloaded_nets(name) for name in sorted(netlist.subckts) if name not in drawn}
    assert {name: nets for name, nets in missing.items() if nets} == {}


def test_every_listed_block_is_read():
    netlist = project()
    config = tomllib.loads((ROOT / "signoff" / "paced_ring.toml").read_text())
    for name in config["library"]["cells"] + ["pll_core", "div23", "vco_cell"]:
        assert name in netlist.subckts


# ---- the checks themselves, on small netlists ----

INVERTERS = """
.subckt two in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29'
+ pd='2*(w+0.29)' ps='2*(w+0.29)'
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XN2 out mid s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XN3 s in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
CWmid mid vss 1.2f
CWout out vss 2f
.ends two
.subckt top a y vdd vss
X1 a b vdd vss two
X2 b y vdd vss two
.ends top
"""


def test_clean_netlist_passes():
    netlist = Netlist([("inverters", INVERTERS)])
    assert netlist.bare_transistors() == []
    assert netlist.unloaded_nets("two") == []
    assert netlist.unloaded_nets("top") == []   # b carries the child's load on its out port


def test_transistor_without_junctions_found():
    text = INVERTERS.replace(" ad='w*0.29' as='w*0.29'\n+ pd='2*(w+0.29)' ps='2*(w+0.29)'", " as='w*0.29'")
    assert Netlist([("bare", text)]).bare_transistors() == [("two", "XN1")]


def test_net_without_wire_load_found():
    text = INVERTERS.replace("CWmid mid vss 1.2f\n", "")
    assert Netlist([("no load", text)]).unloaded_nets("two") == ["mid"]


def test_load_on_another_name_not_counted():
    text = INVERTERS.replace("CWmid mid vss 1.2f", "Cmid mid vss 1.2f")
    assert Netlist([("plain capacitor", text)]).unloaded_nets("two") == ["mid"]


def test_parent_net_needs_a_load_when_the_child_has_none():
    text = INVERTERS.replace("CWout out vss 2f\n", "")
    assert Netlist([("no port load", text)]).unloaded_nets("top") == ["b"]


def test_stack_node_with_a_gate_is_routed():
    text = INVERTERS.replace("XN3 s in vss", "XN3 s s vss")
    assert Netlist([("gated stack", text)]).unloaded_nets("two") == ["s"]


@pytest.mark.parametrize("garbled", [
    INVERTERS.replace(".ends two", ""),
    INVERTERS.replace(".subckt two in out vdd vss", ""),
    "+ w=1\n" + INVERTERS,
    INVERTERS.replace("CWout out vss 2f", "Q1 out vss 2f"),
])
def test_garbled_netlist_refused(garbled):
    with pytest.raises(ValueError):
        Netlist([("garbled", garbled)]).unloaded_nets("two")


def test_wrong_node_count_refused():
    text = INVERTERS.replace("X2 b y vdd vss two", "X2 b y vdd two")
    with pytest.raises(ValueError):
        Netlist([("short", text)]).unloaded_nets("top")
