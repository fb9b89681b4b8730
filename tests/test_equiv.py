"""The Verilog models (verilog/birdiv.v) against the layout: for every cell
at typ and slow, the Magic-extracted netlist in ngspice and the model in
Icarus get one stimulus and must give the same sampled outputs
(verify/equiv.py explains the stimulus per kind; tap/fill/decap get DC
checks). Also: the Verilog compiles without a warning, its modules and
ports are the schematics', its specify arcs are the table in
docs/verilog.md, BIRDIV_INIT gives a defined sequence, and damaged models
fail the comparison.

Run alone: `python -m pytest -n 8 tests/test_equiv.py` (about 20 s;
`python3 verify/equiv.py` prints the same reports)."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPO, CELLS as LIBRARY

import importlib.util  # noqa: E402

# loaded by path, as a module of its own name
_spec = importlib.util.spec_from_file_location("equiv", os.path.join(REPO, "verify", "equiv.py"))
equiv = importlib.util.module_from_spec(_spec)
sys.modules["equiv"] = equiv  # ProcessPool/pickling and dataclasses need it registered
_spec.loader.exec_module(equiv)

VERILOG = equiv.VERILOG
DOC = os.path.join(REPO, "docs", "verilog.md")

for _tool in ("ngspice", equiv.IVERILOG, equiv.VVP):
    if shutil.which(_tool) is None:
        pytest.fail(f"{_tool} not on PATH", pytrace=False)

CELLS = equiv.cells_to_check()
ALL_SCHEMATICS = sorted(f[:-4] for f in os.listdir(equiv.CELLS_DIR) if f.endswith(".net"))
# longest simulations first, so the xdist workers finish together
_COST = {"div23": 0, "dff": 1, "toggle": 2, "comb": 3, "tie": 4, "decap": 5, "empty": 6}
PARAMS = sorted(((c, k) for c in CELLS for k in ("typ", "slow")),
                key=lambda p: (_COST.get(equiv.KIND.get(p[0]), -1), "tmr" not in p[0]))


# ---------------------------------------------------------------- Verilog file

def _iverilog(*args, files=(VERILOG,)):
    return subprocess.run([equiv.IVERILOG, *args, "-o", os.devnull, *files],
                          capture_output=True, text=True)


@pytest.mark.parametrize("flags", [["-g2012", "-Wall"], ["-g2005", "-Wall"],
                                   ["-g2012", "-Wall", "-DBIRDIV_INIT"],
                                   ["-g2012", "-Wall", "-gspecify", "-DBIRDIV_NO_TCHK"]],
                         ids=["2012", "2005", "init", "specify"])
def test_verilog_compiles_clean(flags):
    p = _iverilog(*flags)
    assert p.returncode == 0 and not (p.stdout + p.stderr).strip(), p.stdout + p.stderr


def modules(path=VERILOG):
    """{module: (ports, {port: direction}, specify text)}."""
    text = re.sub(r"//[^\n]*", "", open(path).read())
    out = {}
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S):
        name, ports, body = m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()], m.group(3)
        dirs = {}
        for d in re.finditer(r"\b(input|output)\s+([\w\s,]+);", body):
            for p in d.group(2).split(","):
                dirs[p.strip()] = "I" if d.group(1) == "input" else "O"
        spec = re.search(r"\bspecify\b(.*?)\bendspecify\b", body, re.S)
        out[name] = (ports, dirs, spec.group(1) if spec else "")
    return out


def arcs(spec):
    """Arcs of a specify block in the notation of docs/verilog.md."""
    out = []
    for m in re.finditer(r"\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*\(?\s*(\w+)", spec):
        out.append(f"{m.group(1) + ' ' if m.group(1) else ''}{m.group(2)} -> {m.group(3)}")
    for m in re.finditer(r"\$setup\s*\(\s*(\w+)\s*,\s*(posedge|negedge)\s+(\w+)", spec):
        out.append(f"setup {m.group(1)} / {m.group(2)} {m.group(3)}")
    for m in re.finditer(r"\$hold\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(\w+)", spec):
        out.append(f"hold {m.group(3)} / {m.group(1)} {m.group(2)}")
    for m in re.finditer(r"\$width\s*\(\s*(posedge|negedge)\s+(\w+)", spec):
        out.append(f"width {m.group(1)} {m.group(2)}")
    return sorted(out)


def doc_arcs():
    table = {}
    for ln in open(DOC):
        m = re.match(r"\|\s*(\w+)\s*\|\s*([^|]+?)\s*\|\s*$", ln)
        if m and (m.group(2) == "none" or "->" in m.group(2)):
            a = m.group(2)
            table[m.group(1)] = [] if a == "none" else sorted(x.strip() for x in a.split(";"))
    return table


def test_modules_are_the_cells():
    """One module per schematic; ports = schematic pins without VDD/VSS, in
    order; directions = the CDL's (drain/source pins are outputs)."""
    mods = modules()
    assert sorted(mods) == ALL_SCHEMATICS
    for cell in ALL_SCHEMATICS:
        ins, outs = equiv.schematic_pins(cell)
        info = equiv.parse(os.path.join(equiv.CELLS_DIR, cell + ".net"), cell)
        want = [p for p in info["pins"] if p not in ("VDD", "VSS")]
        ports, dirs, _ = mods[cell]
        assert ports == want, f"{cell}: ports {ports}, schematic {want}"
        assert dirs == {**{p: "I" for p in ins}, **{p: "O" for p in outs}}, cell


def test_arcs_are_the_documented_ones():
    """The specify arcs equal the table in docs/verilog.md (the table the
    Liberty's timing groups follow), cell by cell."""
    table, mods = doc_arcs(), modules()
    assert sorted(table) == ALL_SCHEMATICS, "docs/verilog.md arc table does not list every cell"
    for cell, (_, _, spec) in mods.items():
        assert arcs(spec) == table[cell], f"{cell}: specify {arcs(spec)} != doc {table[cell]}"


def liberty_arcs(cell_group):
    """Arcs of a Liberty cell in the notation of docs/verilog.md."""
    out = []
    for pin in cell_group.find("pin"):
        for tg in pin.find("timing"):
            kind = tg.attrs.get("timing_type", "combinational")
            rel = tg.attrs["related_pin"]
            if kind == "combinational":
                out.append(f"{rel} -> {pin.name}")
            elif kind == "rising_edge":
                out.append(f"posedge {rel} -> {pin.name}")
            elif kind in ("setup_rising", "hold_rising"):
                out.append(f"{kind.split('_')[0]} {pin.name} / posedge {rel}")
        if "min_pulse_width_high" in pin.attrs:
            out.append(f"width posedge {pin.name}")
        if "min_pulse_width_low" in pin.attrs:
            out.append(f"width negedge {pin.name}")
    return sorted(out)


@pytest.mark.parametrize("corner", sorted(equiv.spice.corners()))
def test_arcs_match_liberty(corner):
    """Every specify block has exactly the arcs of the committed Liberty file
    (delay arcs, setup/hold checks, pulse widths), cell by cell."""
    import liberty_check  # noqa: E402
    lib = os.path.join(REPO, "liberty", f"birdiv_{equiv.spice.corner(corner).suffix}.lib")
    library = liberty_check.parse(open(lib).read()).children[0]
    mods = modules()
    cells_in_lib = library.find("cell")
    assert cells_in_lib, lib
    for cg in cells_in_lib:
        assert cg.name in mods, f"{cg.name} has no Verilog model"
        assert arcs(mods[cg.name][2]) == liberty_arcs(cg), f"{cg.name}: specify and Liberty arcs differ"


TB_INIT = """`timescale 1ps/1ps
module tb;
  reg clk = 0, con = 1; wire t, o;
  tspc_tgl_x1 u_t (.CLK(clk), .Q(t));
  div23_x1 u_d (.IN(clk), .CON(con), .OUT(o));
  initial begin
    repeat (6) begin #1000 clk = 1; #1000 clk = 0; $display("%b%b", t, o); end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("init", [False, True], ids=["x", "init"])
def test_power_up_state(tmp_path, init):
    """Without BIRDIV_INIT a toggle and a divider stay X; with it they run
    from 0: toggle 1,0,1,..., divide-by-3 OUT 1,1,0,1,1,0."""
    tb = tmp_path / "tb.v"
    tb.write_text(TB_INIT)
    exe = tmp_path / "sim"
    p = subprocess.run([equiv.IVERILOG, "-g2012", "-Wall", *(["-DBIRDIV_INIT"] if init else []),
                        "-s", "tb", "-o", str(exe), str(tb), VERILOG], capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), p.stderr
    out = subprocess.run([equiv.VVP, "-n", str(exe)], capture_output=True, text=True).stdout.split()[:6]
    if init:
        assert out == ["11", "01", "10", "01", "11", "00"], out
    else:
        assert out == ["xx"] * 6, out


# ---------------------------------------------------------------- equivalence

@pytest.mark.parametrize("cell,corner", PARAMS, ids=[f"{c}-{k}" for c, k in PARAMS])
def test_equivalence(cell, corner):
    r = equiv.check(cell, corner)
    print(r.report())
    assert r.ok, r.report()
    if equiv.KIND[cell] in ("dff", "div23"):
        assert r.figures["samples_compared"] >= 40
    if equiv.KIND[cell] == "toggle":
        assert r.figures["samples_compared"] >= 20


def test_every_library_cell_has_a_kind():
    """Every cell of cells/LIBRARY has a kind in equiv.py, so test_equivalence
    compares it (or gives it its DC test) rather than failing on a missing
    stimulus."""
    assert LIBRARY
    assert all(c in equiv.KIND for c in LIBRARY), [c for c in LIBRARY if c not in equiv.KIND]


# ---------------------------------------------------------------- damage

def _damaged(tmp_path, module, old, new):
    text = open(VERILOG).read()
    m = re.search(rf"\bmodule {module} \(.*?\bendmodule", text, re.S)
    assert m and old in m.group(0), f"{old!r} not in module {module}"
    bad = text[:m.start()] + m.group(0).replace(old, new) + text[m.end():]
    path = tmp_path / "birdiv_damaged.v"
    path.write_text(bad)
    assert _iverilog("-g2012", "-Wall", files=(str(path),)).returncode == 0
    return str(path)


def test_damage_maj3_as_or(tmp_path):
    """maj3_x1 modelled as Y = A | B | C must fail the comparison."""
    bad = _damaged(tmp_path, "maj3_x1", "or (Y, ab, bc, ca);", "or (Y, A, B, C);")
    r = equiv.check("maj3_x1", "typ", verilog=bad)
    print(r.report())
    assert not r.ok
    assert any("analog 0" in m and "Verilog 1" in m for m in r.messages), r.report()


def test_damage_div23_ignores_con(tmp_path):
    """A div23_x1 model whose Reg A ignores CON (always divide by 3) must
    fail: the CON = 0 runs of the stimulus divide by 2 in the layout."""
    bad = _damaged(tmp_path, "div23_x1", "qa <= CON & ~qb;", "qa <= ~qb;")
    r = equiv.check("div23_x1", "typ", verilog=bad)
    print(r.report())
    assert not r.ok
