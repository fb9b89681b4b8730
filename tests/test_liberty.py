"""Liberty views (issue 4): the committed files equal what `make` regenerates,
OpenSTA reads them without a word and times a prescaler built from the cells,
and one arc per cell re-simulates within 10 % of its table (a halved delay is
caught)."""
import os
import re
import subprocess
import sys

import pytest

from conftest import CELLS, REPO

from liberty_check import interpolate, parse, table  # noqa: E402  (the project's Liberty reader)
import spice  # noqa: E402

CORNERS = list(spice.corners())
LIBS = {c: f"birdiv_{spice.corner(c).suffix}.lib" for c in CORNERS}
CASES = os.path.join(REPO, "tests", "cases")
BLOCK = os.path.join(REPO, "block")


def sta(script):
    # -no_init: a user's ~/.sta must not change what OpenSTA reports (CI runs
    # with an empty HOME). No time limit: the outcome is the report, not its speed.
    # A non-zero exit (sta crashed or stopped on an error) fails the test.
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit"], input=script, capture_output=True, text=True)
    assert p.returncode == 0, f"sta exited {p.returncode}: {(p.stdout + p.stderr)[-2000:]}"
    return p.stdout + p.stderr


def test_sta_exit_code_is_checked():
    """An sta run that exits non-zero fails, whatever it printed."""
    assert "ok" in sta("puts ok\n")
    with pytest.raises(AssertionError, match="sta exited 3"):
        sta("puts ok\nexit 3\n")


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_regenerated(corner, build_dir):
    committed = os.path.join(REPO, "liberty", LIBS[corner])
    built = os.path.join(build_dir, "liberty", LIBS[corner])
    assert os.path.isfile(committed), f"{committed} missing: run make views"
    assert open(committed).read() == open(built).read(), f"{LIBS[corner]} differs from the regenerated view: run make views"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_holds_every_cell(corner):
    text = open(os.path.join(REPO, "liberty", LIBS[corner])).read()
    assert sorted(re.findall(r"^\s*cell \((\w+)\)", text, re.M)) == sorted(CELLS)


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_liberty_silently(corner):
    out = sta(f"read_liberty {os.path.join(REPO, 'liberty', LIBS[corner])}\n")
    assert not re.search(r"warning|error", out, re.I), out


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_a_prescaler(corner):
    """The 8/9 prescaler (block/prescaler89.v): the MC -> cqual -> div23
    CON path is checked against div23's setup time from the Liberty file, and
    the arrival equals the input delay plus cqual's table delay. The divided
    clocks are declared as generated clocks and OpenSTA returns with them."""
    lib = os.path.join(REPO, "liberty", LIBS[corner])
    out = sta(f"""read_liberty {lib}
read_verilog {BLOCK}/prescaler89.v
link_design prescaler89
read_sdc {CASES}/prescaler89.sdc
report_checks -from MC -to u23/CON -digits 4
report_clock_properties
report_checks -from ut2/Q -to u23/CON -digits 4
""")
    assert not re.search(r"warning|error", out, re.I), out
    assert "uq/CONQ (cqual_x1)" in out and "library setup time" in out, out
    cq = float(re.search(r"(\d+\.\d+)\s+\d+\.\d+ [v^] uq/CONQ", out).group(1))
    arrival = float(re.search(r"(\d+\.\d+)\s+data arrival time", out).group(1))
    assert 0.01 < cq < 0.4 and abs(arrival - (0.05 + cq)) < 1e-3, out
    assert re.search(r"-?\d+\.\d+\s+slack \((MET|VIOLATED)\)", out), out
    # The divided clocks are generated clocks (0.8, 1.6, 3.2 ns), and the
    # qualifier's feedback from ut2 starts at fq2 with the chain's latency.
    periods = dict(re.findall(r"^(f23|fq1|fq2)\s+(\d+\.\d+).*\(generated\)", out, re.M))
    assert periods == {"f23": "0.80", "fq1": "1.60", "fq2": "3.20"}, out
    latency = re.search(r"clock fq2 \((?:rise|fall) edge\)\s+(\d+\.\d+)\s+\d+\.\d+\s+clock source latency", out)
    assert latency and 0.05 < float(latency.group(1)) < 2.0, out


def liberty_check(lib, corner, cells, build_dir):
    return subprocess.run([sys.executable, os.path.join(REPO, "verify", "liberty_check.py"), lib,
                           "--corner", corner, "--cells", ",".join(cells), "--build", build_dir],
                          capture_output=True, text=True)


TIMED = [c for c in CELLS if c not in ("tiehi", "tielo", "tap", "fill1", "fill2", "fill4", "decap")]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", TIMED)
def test_one_arc_resimulates_within_10_percent(cell, corner, build_dir):
    p = liberty_check(os.path.join(REPO, "liberty", LIBS[corner]), corner, [cell], build_dir)
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(r"cell_rise [+-]\d", p.stdout), p.stdout


def test_halved_delay_is_caught(tmp_path, build_dir):
    text = open(os.path.join(REPO, "liberty", LIBS["typ"])).read()
    # halve every cell_fall value of tspc_tgl_x1's CLK -> Q arc
    start = text.index("cell (tspc_tgl_x1)")
    i = text.index("cell_fall (", start)
    j = text.index(");", text.index("values", i))
    block = re.sub(r"\d+\.?\d*(?:e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.4g}",
                   text[i:j].split("values", 1)[1])
    damaged = text[:i] + text[i:j].split("values", 1)[0] + "values" + block + text[j:]
    bad = tmp_path / "halved.lib"
    bad.write_text(damaged)
    p = liberty_check(str(bad), "typ", ["tspc_tgl_x1"], build_dir)
    assert p.returncode == 1 and "OFF by more than" in p.stdout, p.stdout + p.stderr


def test_liberty_check_refuses_what_it_cannot_check(tmp_path, build_dir):
    """A register whose timing groups were removed is an error, not `no
    timing arc`; a tie cell without one is fine; a Liberty with no cell is
    exit 2, not a clean 0."""
    text = open(os.path.join(REPO, "liberty", LIBS["typ"])).read()
    start = text.index("cell (tspc_tgl_x1)")
    end = text.index("\n  cell (", start + 1)
    cell = re.sub(r"timing \(\) \{", "no_timing () {", text[start:end])
    lib = tmp_path / "untimed.lib"
    lib.write_text(text[:start] + cell + text[end:])
    p = liberty_check(str(lib), "typ", ["tspc_tgl_x1"], build_dir)
    assert p.returncode == 1 and "no timing arc: ERROR" in p.stdout, p.stdout + p.stderr
    p = liberty_check(str(lib), "typ", ["tiehi"], build_dir)
    assert p.returncode == 0 and "tiehi: no timing arc" in p.stdout, p.stdout + p.stderr
    empty = tmp_path / "empty.lib"
    empty.write_text(re.sub(r"\n  cell \(.*", "\n}\n", text, flags=re.S))
    p = subprocess.run([sys.executable, os.path.join(REPO, "verify", "liberty_check.py"), str(empty),
                        "--corner", "typ", "--build", build_dir], capture_output=True, text=True)
    assert p.returncode == 2 and "no cell to check" in p.stdout, p.stdout + p.stderr



def _library(corner):
    """The committed Liberty of a corner, parsed by the project's reader."""
    return parse(open(os.path.join(REPO, "liberty", LIBS[corner])).read()).children[0]


@pytest.mark.parametrize("corner", CORNERS)
def test_footprints_keep_tmr_cells_from_their_plain_twins(corner):
    """Every cell has a cell_footprint and the library swaps in place by
    footprint: drives of one function share one (inv_x1, inv_x4), a TMR cell
    never shares its plain twin's (a resizer could otherwise put the plain
    cell where the hardened one stands), and setf_x1, whose function reads
    as a buffer's, is dont_use."""
    lib = _library(corner)
    assert lib.attrs.get("in_place_swap_mode") == "match_footprint"
    fp = {}
    for cell in lib.find("cell"):
        assert "cell_footprint" in cell.attrs, f"{cell.name}: no cell_footprint"
        fp[cell.name] = cell.attrs["cell_footprint"]
    assert fp["inv_x1"] == fp["inv_x4"] and fp["buf_x2"] == fp["buf_x8"] and fp["maj3_x1"] == fp["maj3_x2"]
    for tmr, plain in (("tmr_tspc_tgl_x1", "tspc_tgl_x1"), ("tmr_tspc_dff_x1", "tspc_dff_x1"),
                       ("div23_tmr_x1", "div23_x1")):
        assert fp[tmr] != fp[plain], (tmr, plain, fp[tmr])
    assert len(set(fp.values())) == len(fp) - 3, fp    # only the three drive pairs share
    assert lib.find("cell", "setf_x1")[0].attrs.get("dont_use") == "true", "setf_x1 is not dont_use"


@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_meets_the_transition_criterion(corner):
    """Every switching output's max_capacitance is the load at which its
    worst transition (every arc, rise and fall) at the largest input slew
    reaches default_max_transition, interpolated in its own tables, or the
    table's last load where it never does (docs/characterisation.md)."""
    lib = _library(corner)
    limit = float(lib.attrs["default_max_transition"])
    slews = [float(x) for x in lib.find("lu_table_template", "delay_5x5")[0].attrs["index_1"][0][0].split(",")]
    assert slews[-1] == limit
    checked = 0
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            trans = [g for t in pin.find("timing") for g in t.children if g.kind in ("rise_transition", "fall_transition")]
            if pin.attrs.get("direction") != "output" or not trans:
                continue
            cmax = float(pin.attrs["max_capacitance"])
            loads = [float(x) for x in trans[0].attrs["index_2"][0][0].split(",")]
            worst = max(interpolate(table(g), slews, loads, slews[-1], cmax) for g in trans)
            assert worst <= limit * 1.002, (cell.name, pin.name, cmax, worst)
            assert abs(cmax - loads[-1]) <= 1e-4 * loads[-1] or worst >= limit * 0.998, (cell.name, pin.name, cmax, worst)
            checked += 1
    assert checked == 14, checked    # every output of the 14 cells with timing arcs

@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_takes_the_worst_arc(order):
    """Two arcs, one slower: the limit comes from the slower in either order,
    interpolated where its transition crosses the limit; a pin past the limit
    at the smallest load is an error."""
    sys.path.insert(0, os.path.join(REPO, "char"))
    import liberty as lib
    loads = [1e-15, 2e-15, 4e-15]
    fast = {"rise_transition": [[0, 0, 0], [1e-10, 2e-10, 3e-10]], "fall_transition": [[0, 0, 0], [1e-10, 1e-10, 1e-10]]}
    slow = {"rise_transition": [[0, 0, 0], [1e-10, 2e-10, 3e-10]], "fall_transition": [[0, 0, 0], [2e-10, 4e-10, 6e-10]]}
    arcs = [fast, slow] if order == 0 else [slow, fast]
    assert lib.max_capacitance(loads, arcs, 3e-10) == pytest.approx(2.5e-15)   # slow's fall: 4e-10 at 2 fF, 6e-10 at 4
    assert lib.max_capacitance(loads, [fast], 3e-10) == pytest.approx(4e-15)
    assert lib.max_capacitance(loads, arcs, 7e-10) == loads[-1]
    with pytest.raises(ValueError, match="even at the smallest load"):
        lib.max_capacitance(loads, arcs, 1.5e-10)
