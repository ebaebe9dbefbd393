"""The IP's xschem symbol (xschem/libnac.sym) against the hand-written subcircuit libnac of
spice/libnac.spice.

The symbol's test schematic (xschem/libnac_tb.sch) is netlisted by benches/symbol_netlist.sh,
the command that the symbol bench uses. Every pin of the instance there is on a net of the
pin's own name, but vss, which is on ground (net 0), so the instance line's nets must read
as the .subckt line's ports. xschem takes the order from the .subckt line that the symbol's
spice_sym_def includes, but only while that line has as many ports as the symbol has pins;
otherwise it falls back, with no message and exit code 0, to the order of the symbol's own
pins: the planted case below shows that this check catches it.

xschem and the kit's xschemrc must be there: a test that can't netlist fails, never skips.
"""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYM = "xschem/libnac.sym"
TB = "xschem/libnac_tb.sch"
SUBCKT_FILE = "spice/libnac.spice"
NETLISTER = "benches/symbol_netlist.sh"
# the test schematic's nets that are not named after their pin
NET_OF_PIN = {"vss": "0"}


def spice_lines(text):
    """SPICE lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt_ports(root=ROOT, name="libnac"):
    lines = [ln.split() for ln in spice_lines((root / SUBCKT_FILE).read_text())]
    found = [ln[2:] for ln in lines if len(ln) > 1 and ln[0].lower() == ".subckt"
             and ln[1].lower() == name]
    if len(found) != 1:
        pytest.fail(f"{SUBCKT_FILE}: {len(found)} .subckt lines of {name}, not one")
    ports = found[0]
    if any("=" in p for p in ports):
        pytest.fail(f"{SUBCKT_FILE}: .subckt {name} has parameters; this test reads ports only")
    return ports


def symbol_pins(root=ROOT):
    """(name, dir) of the symbol's pins, in the file's order."""
    text = (root / SYM).read_text()
    pins = []
    for attrs in re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{([^}]*)\}", text, re.M):
        a = dict(re.findall(r"(\w+)=(\S+)", attrs))
        pins.append((a.get("name"), a.get("dir")))
    return pins


def netlist(outdir, root=ROOT):
    """The test schematic's deck as xschem writes it (benches/symbol_netlist.sh)."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH: the symbol's test needs it")
    res = subprocess.run(["bash", str(root / NETLISTER), str(outdir), str(root)],
                         capture_output=True, text=True)
    if res.returncode != 0:
        pytest.fail(f"{NETLISTER} failed (exit {res.returncode}):\n{res.stdout}{res.stderr}")
    return (Path(outdir) / "libnac_tb.spice").read_text()


def instance_nets(deck, name="libnac"):
    """The nets of the one instance line of subcircuit NAME in the deck."""
    lines = [ln.split() for ln in spice_lines(deck)]
    found = [ln[1:-1] for ln in lines if ln and ln[0][0] in "xX" and ln[-1] == name]
    if len(found) != 1:
        pytest.fail(f"{len(found)} instance lines of {name} in the deck, not one")
    return found[0]


def order_errors(nets, ports):
    """What differs between the instance's nets and the ports (through NET_OF_PIN)."""
    want = [NET_OF_PIN.get(p, p) for p in ports]
    if len(nets) != len(want):
        return [f"{len(nets)} nets on the instance line, {len(want)} ports on .subckt libnac"]
    return [f"position {i + 1}: net {n}, port {p} wants net {w}"
            for i, (n, p, w) in enumerate(zip(nets, ports, want)) if n != w]


def test_symbol_pins_are_the_ports():
    pins = symbol_pins()
    assert [n for n, _ in pins] == subckt_ports(), \
        f"{SYM}'s pins, in file order, are not .subckt libnac's ports"
    dirs = dict(pins)
    assert all(d in ("in", "out", "inout") for d in dirs.values()), dirs
    assert dirs["out"] == "out" and dirs["cmp"] == "out"
    assert dirs["vdd"] == "inout" and dirs["vss"] == "inout"


def test_instance_line_follows_subckt(tmp_path):
    deck = netlist(tmp_path)
    errors = order_errors(instance_nets(deck), subckt_ports())
    assert not errors, "the symbol's instance line is not in .subckt libnac's order:\n" + \
        "\n".join(errors)
    # the definition is the hand-written subcircuit: xschem included it and wrote none
    assert ".include spice/libnac.spice" in deck.splitlines()
    assert not any(ln.lower().startswith(".subckt libnac") for ln in spice_lines(deck))
    assert not (ROOT / "xschem" / "libnac.sch").exists()


def test_wrong_order_fails():
    nets = [NET_OF_PIN.get(p, p) for p in subckt_ports()]
    assert not order_errors(nets, subckt_ports())
    swapped = [nets[1], nets[0]] + nets[2:]
    assert order_errors(swapped, subckt_ports())


def test_planted_port_is_caught(tmp_path):
    """A port added to .subckt libnac and not to the symbol: xschem writes the symbol's own
    order with exit 0, and the check must fail."""
    root = tmp_path / "root"
    for rel in (SYM, TB, SUBCKT_FILE, "spice/lna.spice", NETLISTER):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    sub = root / SUBCKT_FILE
    text, n = re.subn(r"^(\.subckt libnac rfin out ibias en) ", r"\1 pd ", sub.read_text(),
                      flags=re.M)
    assert n == 1, "the planted port found no .subckt line to go into"
    sub.write_text(text)
    deck = netlist(tmp_path / "out", root)
    assert order_errors(instance_nets(deck), subckt_ports(root))
