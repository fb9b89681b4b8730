"""The standard bench of issue 13 (spec/bench.toml): the one clock driver and
output load under every fmax, rated clock, strike and Qcrit of the library.

  * clock: an ideal full-swing source with 20 ps edges drives two kit
    sg13g2_inv_1 in series (Magic extractions of the kit GDS,
    `extract.py --kit sg13g2_inv_1`, pre_layout=0 like our cells); the
    second drives the cell's clock pin. A cell sees the edges a kit gate
    makes under its own pin load, so a heavy clock pin costs speed here as it
    would in a user's block;
  * load: 5 fF on the output, nothing else.

char/ftoggle.py and inject/ build their decks from clock_lines() and
load_line(), and read every other protocol number from settings(); neither
keeps a copy of a value of spec/bench.toml.

Python 3.11 standard library only.
"""
from __future__ import annotations

import functools
import os
import tomllib

import spice
from spice import SimError

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(REPO, "spec", "bench.toml")
KIT_INV_PINS = ["Y", "A", "VDD", "VSS"]   # the kit CDL's pin order of sg13g2_inv_1


def settings(path: str | None = None) -> dict:
    """spec/bench.toml (or the file at `path`), checked for the sections every
    user reads. The default is the module's SPEC at call time, so a test can
    point every helper below at a changed copy by setting SPEC."""
    return _load(os.path.abspath(path or SPEC))


@functools.cache
def _load(path: str) -> dict:
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as e:
        raise SimError(f"{path}: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise SimError(f"{path}: {e}") from None
    for sec in ("bench", "fmax", "strike", "rated", "sample"):
        if sec not in data:
            raise SimError(f"{path}: no [{sec}] section")
    drivers = data["bench"].get("drivers", [])
    if not drivers or len(drivers) % 2:
        raise SimError(f"{path}: [bench] drivers must be an even, non-empty chain (an odd one inverts the clock)")
    return data


def bench() -> dict:
    return settings()["bench"]


def drivers() -> list[str]:
    return list(bench()["drivers"])


def load_cap() -> float:
    return bench()["load_fF"] * 1e-15


def source_edge() -> float:
    return bench()["source_edge_ps"] * 1e-12


def reference() -> str:
    """The kit cell every ratio is taken to (the kit toggle)."""
    return bench()["reference"]


def driver_subckts(ext_dir: str) -> list[str]:
    """Deck text of each distinct driver cell's extraction in `ext_dir`."""
    out = []
    for d in dict.fromkeys(drivers()):
        path = os.path.join(ext_dir, f"{d}.spice")
        if not os.path.isfile(path):
            raise SimError(f"{path}: no extracted netlist (run python3 extract/extract.py --kit {d})")
        name, pins, text = spice.read_subckt(path, d)
        if pins != KIT_INV_PINS:
            raise SimError(f"{path}: .subckt {name} {' '.join(pins)}; expected {d} {' '.join(KIT_INV_PINS)}")
        out.append(text)
    return out


def clock_lines(period: float, vdd: float, pin_net: str = "clk", delay: float | None = None) -> list[str]:
    """Deck lines of the source and the driver chain ending on `pin_net`.
    The source's first rise is at `delay` (default: half a period)."""
    d = period / 2 if delay is None else delay
    lines = [f"VSRC ck0 0 {spice.clock(period, d, vdd, source_edge())}"]
    chain = drivers()
    for i, cell in enumerate(chain):
        a, y = f"ck{i}", (pin_net if i == len(chain) - 1 else f"ck{i + 1}")
        lines.append(f"XDRV{i} {y} {a} vdd 0 {cell}")   # kit pin order: Y A VDD VSS
    return lines


def data_line(period: float, vdd: float, net: str = "d", delay: float | None = None) -> str:
    """Deck line of a register's D: an ideal source with the clock source's
    edges that toggles every cycle, half a period after each source clock
    rise (the source's first rise at `delay`, default half a period), so D
    changes away from the sampling edge and Q toggles every cycle."""
    d = period / 2 if delay is None else delay
    return f"VD {net} 0 {spice.clock(2 * period, d + period / 2, vdd, source_edge())}"


def load_line(net: str) -> str:
    return f"CLOAD {net} 0 {load_cap():.3e}"


def describe() -> str:
    """One sentence for reports and datasheets."""
    b = bench()
    return (f"ideal source with {b['source_edge_ps']:g} ps edges through "
            f"{' -> '.join(b['drivers'])} (kit cells, Magic RC extraction, pre_layout=0) to the clock pin; "
            f"{b['load_fF']:g} fF on the output")
