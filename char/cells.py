"""What each cell is, for characterisation: its kind, logic function (in
Liberty syntax) and clock pin. Pins and their order come from the cell's
schematic (cells/<cell>.net); the arcs follow from the kind and function.

Kinds:
  comb    combinational; every input -> every output, sensitised automatically
  tie     constant output, no arcs
  phys    no logic (tap, fill, decap): area and leakage only
  dff     rising-edge register: CLK -> Q, setup/hold of D, pulse widths
  toggle  divide-by-2: CLK -> Q, pulse widths
  div23   divide-by-2/3: IN -> OUT, setup/hold of CON, pulse widths
"""
from __future__ import annotations

import dataclasses
import itertools
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sim"))
import spice  # noqa: E402


@dataclasses.dataclass
class CellSpec:
    name: str
    kind: str
    functions: dict = dataclasses.field(default_factory=dict)  # output -> Liberty function
    clock: str | None = None
    data: str | None = None       # constrained pin of a register
    drive: int = 1                # scales the load index
    pins: list = dataclasses.field(default_factory=list)   # schematic order, rails last
    # Not for a synthesis or resizing tool to use on its own: a cell whose
    # Liberty function hides what it is for (setf_x1's is a buffer's).
    dont_use: bool = False

    @property
    def footprint(self):
        """The cell's name without its drive (_xN): cells of one footprint are
        the same function and interface in other drives, which a resizer may
        swap in place; a TMR cell and its plain twin differ in name, so never."""
        return re.sub(r"_x\d+$", "", self.name)

    @property
    def outputs(self):
        return {"dff": ["Q"], "toggle": ["Q"], "div23": ["OUT"]}.get(self.kind, list(self.functions))

    @property
    def inputs(self):
        return [p for p in self.pins if p not in ("VDD", "VSS") and p not in self.outputs]


MAJ = "(A&B)|(A&C)|(B&C)"
SPECS = [
    CellSpec("inv_x1", "comb", {"Y": "!A"}),
    CellSpec("inv_x4", "comb", {"Y": "!A"}, drive=4),
    CellSpec("buf_x2", "comb", {"X": "A"}, drive=2),
    CellSpec("buf_x8", "comb", {"X": "A"}, drive=8),
    CellSpec("tiehi", "tie", {"H": "1"}),
    CellSpec("tielo", "tie", {"L": "0"}),
    CellSpec("tap", "phys"),
    CellSpec("fill1", "phys"),
    CellSpec("fill2", "phys"),
    CellSpec("fill4", "phys"),
    CellSpec("decap", "phys"),
    CellSpec("maj3_x1", "comb", {"Y": MAJ}),
    CellSpec("maj3_x2", "comb", {"Y": MAJ}, drive=2),
    CellSpec("setf_x1", "comb", {"Y": "A"}, dont_use=True),   # a transient filter, not a buffer
    CellSpec("cqual_x1", "comb", {"CONQ": "CON&!A&!B"}),
    CellSpec("tspc_dff_x1", "dff", clock="CLK", data="D"),
    CellSpec("tmr_tspc_dff_x1", "dff", clock="CLK", data="D"),
    CellSpec("tspc_tgl_x1", "toggle", clock="CLK"),
    CellSpec("tmr_tspc_tgl_x1", "toggle", clock="CLK"),
    CellSpec("div23_x1", "div23", clock="IN", data="CON"),
    CellSpec("div23_tmr_x1", "div23", clock="IN", data="CON"),
]


def spec(cell: str, netlist: str | None = None) -> CellSpec:
    for s in SPECS:
        if s.name == cell:
            s = dataclasses.replace(s)
            s.pins = spice.read_subckt(netlist or spice.schematic_path(cell))[1]
            return s
    raise spice.SimError(f"no characterisation spec for cell '{cell}' (char/cells.py)")


def evaluate(function: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function (! & | parentheses, 0/1) for 0/1 inputs."""
    expr = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expr, {"__builtins__": {}}, dict(values))))


def comb_arcs(s: CellSpec):
    """[(input, output, sense, side-input values)] with side inputs chosen so the
    output follows the input (first such assignment in binary order)."""
    arcs = []
    for out, fn in s.functions.items():
        for pin in s.inputs:
            others = [p for p in s.inputs if p != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo = evaluate(fn, {**side, pin: 0})
                hi = evaluate(fn, {**side, pin: 1})
                if lo != hi:
                    arcs.append((pin, out, "positive_unate" if hi else "negative_unate", side))
                    break
    return arcs


def leakage_states(s: CellSpec):
    """Input assignments of a combinational cell (all of them)."""
    return [dict(zip(s.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(s.inputs))]
