"""reports/power.json (written by char/datasheet.py from char/power.py runs)
checked without char/power.py's code: the figures verify/ compares with the
power target of issue 12 (tspc_tgl_x1's total <= 0.5 x the kit toggle's).

  * it holds every clocked library cell (a pin with `clock : true` in the
    committed Liberty) and the kit's sg13g2_dfrbp_1 at every corner of
    tech/sg13g2.corners, with the Liberty's clock pin;
  * total_w = supply_w + clock_pin_w (within the stated rounding) and every
    power has the stated resolution (3 significant digits);
  * the clock-pin term, re-derived as C_pin * VDD^2 * f from the Liberty pin
    capacitance (ours: liberty/, the kit's: its own Liberty), agrees within
    a factor 4/3 either way; a clock-pin term halved or doubled is caught;
  * the datasheets quote the JSON's figures.

Why C_pin * VDD^2 * f is only an approximation: the Liberty capacitance is
the largest charge of a single clock edge in the characterisation bench
(2 ns period, mid-table slew and load, the edges just after power-up
included) divided by VDD, while power.json holds the mean charge of 20
steady cycles. A gate's capacitance depends on its transistor's state, and
its gate-drain overlap couples the pin to internal nodes that switch in
response (Miller), so the charge per edge changes with the cell's state
(tmr_tspc_tgl_x1 at typ: 29.0 to 41.2 fF from one cycle to the next on the
power bench). The kit's Liberty comes from the kit's own characterisation;
its power figure from our Magic extraction of the kit GDS. Measured
2026-12-16, clock_pin_w / (C_rise * VDD^2 * f): 0.87 to 0.97 for our six
clocked cells, 1.06 to 1.09 for the kit, at typ and slow. The band 0.75 to
1.33 leaves at least 0.12 on either side of that and still excludes a
factor of 2 (0.43 to 0.55, or 1.73 to 2.18).

Reads committed files only (no simulation): about a second."""
import json
import math
import os
import re

import pytest

from conftest import CELLS, REPO

import liberty_check as lc  # noqa: E402  (verify/: the Liberty reader, no power code)
import spice  # noqa: E402  (sim/: tech/sg13g2.corners and the kit's path only)

POWER = os.path.join(REPO, "reports", "power.json")
KIT = "sg13g2_dfrbp_1"
KIT_LIB = os.path.join(spice.PDK_ROOT, spice.PDK, "libs.ref", "sg13g2_stdcell", "lib",
                       "sg13g2_stdcell_{}.lib")
CORNERS = spice.corners()
DIGITS = 3                    # the resolution power.json states
BAND = (0.75, 4 / 3)          # clock_pin_w / (C_pin VDD^2 f); measured 0.87..1.09, see above


def _data():
    if not os.path.isfile(POWER):
        pytest.fail(f"{POWER} missing: run `make datasheets`", pytrace=False)
    return json.load(open(POWER))


def _libs():
    ours = {c: lc.parse(open(os.path.join(REPO, "liberty", f"birdiv_{k.suffix}.lib")).read()).children[0]
            for c, k in CORNERS.items()}
    kit = {c: lc.parse(open(KIT_LIB.format(k.suffix)).read()).children[0] for c, k in CORNERS.items()}
    return ours, kit


OURS, KITLIB = _libs()


def _clock_pins(lib, cell):
    return [pg for pg in lib.find("cell", cell)[0].find("pin") if pg.attrs.get("clock") == "true"]


def clock_pin(cell, corner):
    """(name, rise capacitance in F) of the cell's one `clock : true` pin: the
    driver pays on the rising edge (ours equal the fall figure; the kit's
    differ by about 15 %)."""
    lib = KITLIB[corner] if cell == KIT else OURS[corner]
    pins = _clock_pins(lib, cell)
    assert len(pins) == 1, f"{cell}: {len(pins)} clock pins in the {corner} Liberty"
    return pins[0].name, float(pins[0].attrs["rise_capacitance"]) * 1e-12


def clocked_library_cells():
    """Library cells with a clock pin in the committed typ Liberty; a
    library cell missing from it fails (it would drop out of the check
    without a word)."""
    lib = OURS[next(iter(CORNERS))]
    absent = [c for c in CELLS if not lib.find("cell", c)]
    assert not absent, f"cells/LIBRARY cells not in the committed typ Liberty: {', '.join(absent)}"
    return [c for c in CELLS if _clock_pins(lib, c)]


def entries():
    return {(r["cell"], r["corner"]): r for r in _data()["results"]}


def ulp(x):
    """Half a unit in the last of DIGITS significant digits of x."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(x))) - DIGITS + 1) if x else 0.0


def clock_ratio(r):
    _, cap = clock_pin(r["cell"], r["corner"])
    return r["clock_pin_w"] / (cap * CORNERS[r["corner"]].vdd ** 2 * r["rate_hz"])


def test_every_clocked_cell_and_the_kit_at_every_corner():
    clocked = clocked_library_cells()
    # a Liberty reader that found no clock pin would make this test vacuous
    assert {"tspc_tgl_x1", "tmr_tspc_tgl_x1", "div23_x1"} <= set(clocked), clocked
    results = _data()["results"]
    keys = [(r["cell"], r["corner"]) for r in results]
    assert len(keys) == len(set(keys)), "an entry appears twice"
    want = {(c, k) for c in clocked + [KIT] for k in CORNERS}
    assert set(keys) == want, f"missing {sorted(want - set(keys))}, extra {sorted(set(keys) - want)}"
    for r in results:
        assert r["clock_pin"] == clock_pin(r["cell"], r["corner"])[0], r
        assert r["rate_hz"] > 0 and r["bench"], r


def test_total_is_supply_plus_clock_pin_at_the_stated_resolution():
    data = _data()
    assert f"{DIGITS} significant digits" in data["resolution"], data["resolution"]
    assert data["generated_by"]
    for r in data["results"]:
        for k in ("supply_w", "clock_pin_w", "total_w"):
            assert r[k] > 0, (r["cell"], r["corner"], k)
            assert float(f"{r[k]:.{DIGITS}g}") == r[k], f"{r['cell']} {r['corner']} {k}={r[k]!r} not rounded"
        # total is rounded from the unrounded sum: allow the three roundings
        slack = ulp(r["supply_w"]) + ulp(r["clock_pin_w"]) + ulp(r["total_w"])
        assert abs(r["total_w"] - (r["supply_w"] + r["clock_pin_w"])) <= slack * (1 + 1e-9), r


@pytest.mark.parametrize("key", sorted(entries()), ids=lambda k: f"{k[0]}-{k[1]}")
def test_clock_pin_power_matches_liberty_capacitance(key):
    r = entries()[key]
    ratio = clock_ratio(r)
    assert BAND[0] <= ratio <= BAND[1], \
        f"{key}: clock_pin_w {r['clock_pin_w']:.3g} W is {ratio:.2f} x C_pin VDD^2 f (band {BAND[0]}..{BAND[1]:.2f})"


def test_band_catches_a_halved_or_doubled_clock_pin_term():
    for r in entries().values():
        for factor in (0.5, 2.0):
            wrong = dict(r, clock_pin_w=r["clock_pin_w"] * factor)
            assert not BAND[0] <= clock_ratio(wrong) <= BAND[1], (r["cell"], r["corner"], factor)


def test_datasheets_quote_the_json():
    """Each clocked datasheet's power rows are the JSON's supply and total."""
    got = entries()
    corners = list(CORNERS)
    for cell in clocked_library_cells():
        text = open(os.path.join(REPO, "docs", "datasheets", f"{cell}.md")).read()
        for label, key in (("cell supply", "supply_w"), ("incl. clock pin", "total_w")):
            m = re.search(rf"^\| power at [\d.]+ GHz input, {re.escape(label)} \(uW\) \|(.*)\|$", text, re.M)
            assert m, f"{cell}: no '{label}' power row"
            cols = [x.strip() for x in m.group(1).split("|")]
            want = [got[(c, k)][key] for c in (cell, KIT) for k in corners]
            assert [float(x) for x in cols] == pytest.approx([w * 1e6 for w in want], rel=1e-9), (cell, label)
