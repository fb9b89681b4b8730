"""birdiv ftoggle (char/ftoggle.py): the committed fmax figures
(reports/ftoggle.json) still hold on the current layouts, the bench is the
standard bench of spec/bench.toml, the scan cannot be fooled by a pass region
above a failure, and the judge can fail.

  * every committed fmax (cell, mode, corner) is re-simulated on the Magic
    extraction of this build's layouts (build/ext): the cell must divide at 0.9 x fmax and must not at
    1.1 x fmax, so the real boundary lies within 10 % of the committed one
    (a record that does not divide must fail at its lattice start again);
  * the kit reference is where issue 13 measured it on the standard bench
    (3.20 GHz typ, 1.94 GHz slow, within 15 %): the bench itself is sane;
  * the deck holds the spec's driver chain and load, and follows a changed
    copy of spec/bench.toml; registers get D toggling half a period after
    the source's clock rise;
  * the lattice scan on a fake verdict with a second pass region above the
    first failure (div23_x1 /3's shape) lands on the lower edge, within one
    lattice step; a cell failing at the first coarse point does not divide;
  * a toggle with its stage-1 clocked PMOS removed (output stuck) does not
    divide, and the command says so with exit 1; a 2/3 cell with CON=0
    judged as /3 fails; synthetic waveforms (stuck, half swing, wrong ratio,
    weak clock) fail the judge; bad input gives exit 2 and one line;
  * the report comes from the result records alone (no simulation): `--md`
    on a copy of the committed figures writes the committed report and
    figures again byte for byte, follows a changed record into the summary
    and the table row, keeps the --all run's wall time when the figures hold
    it, and refuses two records for one cell, mode and corner; `--all` (on a
    fake verdict) writes through the same writer, so `--md` on its figures
    gives its report back unchanged.

Run alone: `python -m pytest -n 4 tests/test_ftoggle.py`."""
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

sys.path.insert(0, os.path.join(REPO, "char"))
import ftoggle  # noqa: E402
import standard_bench  # noqa: E402

FIGURES = os.path.join(REPO, "reports", "ftoggle.json")
REPORT = os.path.join(REPO, "reports", "ftoggle.md")
FTOGGLE = os.path.join(REPO, "char", "ftoggle.py")

if shutil.which(ftoggle.spice.NGSPICE) is None:
    pytest.fail("ngspice not on PATH", pytrace=False)


def _records():
    if not os.path.isfile(FIGURES):
        return []
    return json.load(open(FIGURES))["results"]


RECORDS = _records()


@pytest.fixture(scope="session")
def ext_dir(build_dir):
    """The Magic extraction `make` made of this build's layouts (build/ext:
    every library cell, the bench's kit driver cells and the kit
    flip-flop), each netlist newer than the GDS it was extracted from."""
    out = os.path.join(build_dir, "ext")
    cells = sorted({r["cell"] for r in RECORDS} - {ftoggle.KIT_REF}
                   | {"tspc_tgl_x1", "div23_x1", *ftoggle.REGISTERS})
    for name in cells + [ftoggle.KIT_REF, *standard_bench.drivers()]:
        net = os.path.join(out, name + ".spice")
        assert os.path.isfile(net), f"{net}: not extracted (make extraction)"
        gds = os.path.join(build_dir, name + ".gds")
        assert not os.path.isfile(gds) or os.path.getmtime(net) >= os.path.getmtime(gds), \
            f"{net} is older than {gds}: make extraction"
    return out


def test_figures_committed():
    """Every cell, mode and corner is in the figures; each record follows the
    scan rule (fmax and the first failure are neighbouring lattice points,
    every simulated point below the first failure divides, the confirm
    points are kept); the summary agrees with the records."""
    assert RECORDS, f"{FIGURES} missing or empty: run `make ftoggle`"
    data = json.load(open(FIGURES))
    have = {(r["cell"], r["mode"], r["corner"]) for r in RECORDS}
    for cell in ("tspc_tgl_x1", "tmr_tspc_tgl_x1", *ftoggle.REGISTERS, ftoggle.KIT_REF):
        for c in ("typ", "slow"):
            assert (cell, 2, c) in have, (cell, c)
    for m in (2, 3):
        for c in ("typ", "slow"):
            assert ("div23_x1", m, c) in have, ("div23_x1", m, c)
    confirm = data["bench"]["scan"]["confirm_steps"]
    for r in RECORDS:
        lat, fail = r["lattice"], r["first_fail_hz"]
        step = 1 + lat["resolution"]
        assert fail, r
        pts = dict((f, ok) for f, ok in r["points"])
        assert pts[fail] is False and all(ok for f, ok in pts.items() if f < fail), r
        if r["fmax_hz"] is None:      # does not divide: fails at the lattice start
            assert fail == round(lat["start_hz"]) and "does not divide" in r["note"], r
            continue
        k = math.log(r["fmax_hz"] / lat["start_hz"]) / math.log(step)
        assert abs(k - round(k)) < 1e-6, r
        assert abs(fail / r["fmax_hz"] - step) < 1e-6 and pts[r["fmax_hz"]] is True, r
        assert len(r["above"]) == confirm and r["above"][0][0] == fail, r
        assert all(pts[f] == ok for f, ok, _ in r["above"]), r
    # the summary agrees with the records: ratio = fmax / kit fmax, met = ratio >= target
    kit = {r["corner"]: r["fmax_hz"] for r in RECORDS if r["cell"] == ftoggle.KIT_REF}
    for row in data["summary"]:
        for c, f in row["fmax_hz"].items():
            if f is None:
                assert row["ratio_to_kit"][c] is None, row
            else:
                assert abs(row["ratio_to_kit"][c] - f / kit[c]) < 1e-3
        if row["target_ratio"] is not None and None not in row["ratio_to_kit"].values():
            assert row["met"] == all(x >= row["target_ratio"] for x in row["ratio_to_kit"].values())


@pytest.mark.parametrize("corner,ref", [("typ", 3.20e9), ("slow", 1.94e9)])
def test_kit_reference_in_region(corner, ref):
    """The bench reproduces issue 13's kit toggle figure on the standard bench (pre_layout=0)."""
    f = [r["fmax_hz"] for r in RECORDS if r["cell"] == ftoggle.KIT_REF and r["corner"] == corner]
    assert f and f[0], f"no {ftoggle.KIT_REF} @{corner} in {FIGURES}"
    assert abs(f[0] / ref - 1) < 0.15, f"{f[0] / 1e9:.3f} GHz vs {ref / 1e9:.2f} GHz"


# Without committed figures the check has one case, which fails: an empty
# parametrisation would be reported as skipped and the run would pass.
CHECKED = RECORDS or [None]


@pytest.mark.parametrize("rec", CHECKED, ids=[f"{r['cell']}-{r['mode']}-{r['corner']}" if r else "no-figures"
                                              for r in CHECKED])
def test_fmax_within_10_percent(rec, ext_dir):
    """Divides at 0.9 x committed fmax, does not at 1.1 x. A record that
    does not divide must fail at its committed first failure (the lattice
    start) again."""
    assert rec is not None, f"{FIGURES} missing or empty: run `make ftoggle`"
    b = ftoggle.make_bench(rec["cell"], rec["corner"], rec["mode"], ext_dir)
    f = rec["fmax_hz"]
    if f is None:
        v = ftoggle.simulate(b, rec["first_fail_hz"])
        assert not v.ok, f"{b.label} divides at {rec['first_fail_hz'] / 1e9:.3f} GHz: committed as not dividing"
        return
    lo = ftoggle.simulate(b, 0.9 * f)
    assert lo.ok, f"{b.label} fails at 0.9 x {f / 1e9:.3f} GHz: {lo.why}"
    hi = ftoggle.simulate(b, 1.1 * f)
    assert not hi.ok, f"{b.label} still divides at 1.1 x {f / 1e9:.3f} GHz: committed fmax too low"


# ---------------------------------------------------------------- the bench is the spec's

def _fake_bench(cell="tspc_tgl_x1"):
    """A bench whose netlists are never read: deck() is text only."""
    return ftoggle.Bench(cell, ftoggle.spice.corner("typ"), 2, "unused.spice", "unused", None, ())


def _deck_parts(deck):
    drv = re.findall(r"^XDRV\d+ (\S+) (\S+) vdd 0 (\S+)$", deck, re.M)
    load = re.findall(r"^CLOAD out 0 (\S+)$", deck, re.M)
    return drv, load


def test_deck_is_the_standard_bench(tmp_path, monkeypatch):
    """The deck drives the clock pin through the spec's kit inverters and
    loads the output with the spec's capacitance only; a copy of
    spec/bench.toml with four drivers and 7 fF changes the deck accordingly."""
    deck, _ = ftoggle.deck(_fake_bench(), 1e9)
    drv, load = _deck_parts(deck)
    assert [d[2] for d in drv] == ["sg13g2_inv_1", "sg13g2_inv_1"], drv
    assert drv[-1][0] == "clk" and drv[0][1] == "ck0", drv            # kit pin order: Y A
    assert len(load) == 1 and float(load[0]) == pytest.approx(5e-15), load
    assert "XDUT clk out vdd 0 tspc_tgl_x1" in deck
    assert not re.search(r"\binv_x[14]\b|CWIRE|XLOAD", deck), deck
    text = open(standard_bench.SPEC).read()
    text = text.replace('drivers = ["sg13g2_inv_1", "sg13g2_inv_1"]', "drivers = " + json.dumps(["sg13g2_inv_1"] * 4))
    text = re.sub(r"^load_fF = .*$", "load_fF = 7.0", text, flags=re.M)
    spec = tmp_path / "bench.toml"
    spec.write_text(text)
    assert standard_bench.settings(str(spec))["bench"]["load_fF"] == 7.0
    monkeypatch.setattr(standard_bench, "SPEC", str(spec))
    drv, load = _deck_parts(ftoggle.deck(_fake_bench(), 1e9)[0])
    assert len(drv) == 4 and drv[-1][0] == "clk" and float(load[0]) == pytest.approx(7e-15), (drv, load)


def test_register_data_toggles_away_from_the_edge():
    """A register's D is an ideal source of period 2T with the bench's edges,
    changing half a period after each source clock rise."""
    T = 1e-9
    deck, _ = ftoggle.deck(_fake_bench("tspc_dff_x1"), 1 / T)
    src = re.search(r"^VSRC ck0 0 PULSE\(([^)]*)\)", deck, re.M).group(1).split()
    d = re.search(r"^VD d 0 PULSE\(([^)]*)\)", deck, re.M).group(1).split()
    assert "XDUT d clk out vdd 0 tspc_dff_x1" in deck
    assert float(d[6]) == pytest.approx(2 * T) and float(d[2]) == pytest.approx(float(src[2]) + T / 2)
    assert float(d[3]) == float(src[3]) == pytest.approx(standard_bench.source_edge())


def test_bench_reads_the_kit_driver(ext_dir):
    """make_bench puts the kit inverter's extraction in the deck."""
    b = ftoggle.make_bench("tspc_tgl_x1", "typ", ext_dir=ext_dir)
    assert any(t.startswith(".subckt sg13g2_inv_1 Y A VDD VSS") for t in b.subckts)


# ---------------------------------------------------------------- the scan

LAT = ftoggle.lattice()


def _non_monotonic(f):
    """div23_x1 /3's shape (issue 13): divides up to 4.21 GHz, fails
    4.24-5.0, divides again 5.2-5.34, fails above."""
    return f <= 4.21e9 or 5.2e9 <= f <= 5.34e9


@pytest.mark.parametrize("width", [1, 2, 3, 8, 30])
def test_scan_non_monotonic_lands_on_the_lower_edge(width):
    seen = []

    def run(ks):
        seen.extend(ks)
        return {k: _non_monotonic(LAT.hz(k)) for k in ks}
    r = ftoggle.scan(run, LAT, width)
    fmax = LAT.hz(r.fmax)
    assert fmax <= 4.21e9 < fmax * (1 + LAT.resolution), fmax
    assert r.fail == r.fmax + 1 and not r.ok[r.fail]
    assert r.above == [r.fmax + i for i in range(1, LAT.confirm + 1)] and all(k in r.ok for k in r.above)
    assert len(seen) == len(set(seen))                    # no point simulated twice
    assert all(ok for k, ok in r.ok.items() if k <= r.fmax)


def test_scan_coarse_step_rule():
    """spec/bench.toml's rule: a failing dip that covers a coarse point ends
    the scan there (fmax just below the dip); one narrower than the coarse
    step between two passing coarse points is not seen."""
    dip = (LAT.hz(20), LAT.hz(21))       # between coarse k = 16 and 24, which pass
    r = ftoggle.scan(lambda ks: {k: not (dip[0] <= LAT.hz(k) <= dip[1]) for k in ks}, LAT, 3)
    assert r.fmax > 21
    dip = (LAT.hz(23), LAT.hz(25))       # covers coarse k = 24
    r = ftoggle.scan(lambda ks: {k: not (dip[0] <= LAT.hz(k) <= dip[1]) for k in ks}, LAT, 3)
    assert r.fmax == 22 and r.fail == 23


def test_scan_first_coarse_point_fails():
    """A cell failing at start_hz is scanned down coarse point by coarse point
    to lowest_hz; failing everywhere, it does not divide (no fmax, the lowest
    point tried is the first failure)."""
    seen = []

    def run(ks):
        seen.extend(ks)
        return {k: False for k in ks}
    r = ftoggle.scan(run, LAT, 3)
    assert r.fmax is None and r.above == [] and LAT.kmin < 0
    assert r.fail == min(seen) and r.fail - LAT.coarse < LAT.kmin <= r.fail
    assert all(k % LAT.coarse == 0 for k in seen)


def test_scan_below_the_start():
    """A slow cell (divides up to 0.31 GHz, below start_hz): the scan steps
    down to a coarse point that divides, then up again point by point, and
    lands on the lower edge."""
    r = ftoggle.scan(lambda ks: {k: LAT.hz(k) <= 0.31e9 for k in ks}, LAT, 3)
    fmax = LAT.hz(r.fmax)
    assert r.fmax < 0 and fmax <= 0.31e9 < fmax * (1 + LAT.resolution), fmax
    assert r.fail == r.fmax + 1


# ---------------------------------------------------------------- the judge can fail

def _net(node):
    """Magic's resistance-network points X.t0, X.n1 belong to net X."""
    return re.sub(r"\.[tn]\d+$", "", node)


def _stuck_toggle(ext_dir, tmp_path):
    """tspc_tgl_x1 without its stage-1 clocked PMOS (X never pulled high)."""
    src = os.path.join(ext_dir, "tspc_tgl_x1.spice")
    out, removed = [], 0
    for ln in open(src):
        w = ln.split()
        nets = [_net(x) for x in w[1:4]]
        if len(w) >= 6 and w[5] == "sg13_lv_pmos" and nets[1] == "CLK" and "X" in (nets[0], nets[2]):
            removed += 1
            continue
        out.append(ln)
    assert removed == 1, f"expected one clocked PMOS on X in {src}, found {removed}"
    bad = tmp_path / "tspc_tgl_x1.spice"
    bad.write_text("".join(out))
    return str(bad)


def test_stuck_toggle_does_not_divide(ext_dir, tmp_path):
    bad = _stuck_toggle(ext_dir, tmp_path)
    good = ftoggle.make_bench("tspc_tgl_x1", "typ", ext_dir=ext_dir)
    assert ftoggle.simulate(good, 1e9).ok
    v = ftoggle.simulate(ftoggle.make_bench("tspc_tgl_x1", "typ", ext_dir=ext_dir, netlist=bad), 1e9)
    assert not v.ok and "output periods" in v.why, v.why
    p = subprocess.run([sys.executable, FTOGGLE, "tspc_tgl_x1", "--corner", "typ", "--ext", ext_dir,
                        "--netlist", bad, "-j", "4", "--plot", str(tmp_path / "p.svg")],
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "does not divide" in p.stdout, p.stdout


def test_wrong_ratio_fails(ext_dir):
    """div23_x1 with CON=0 divides by 2: judged as /3 it must fail, as /2
    pass. The wrong expectation is planted here, in a copy of the /2 bench
    (a deliberate test fault: the product has no switch for it)."""
    b3 = dataclasses.replace(ftoggle.make_bench("div23_x1", "typ", 2, ext_dir), n=3)
    v = ftoggle.simulate(b3, 1e9)
    assert not v.ok and "not 3 x T" in v.why, v.why
    assert ftoggle.simulate(ftoggle.make_bench("div23_x1", "typ", 2, ext_dir), 1e9).ok


def _square(T, n, tstop, vlo, vhi, edge=10e-12, phase=0.3):
    """Synthetic square wave of period n*T between vlo and vhi, and its time axis."""
    t, v, k = [], [], 0
    step = T / 50
    while k * step <= tstop:
        x = k * step
        ph = ((x / (n * T)) + phase) % 1.0
        v.append(vhi if ph < 0.5 else vlo)
        t.append(x)
        k += 1
    return t, v


@pytest.mark.parametrize("case", ["good", "stuck", "half_swing", "wrong_ratio", "weak_clock"])
def test_judge_on_synthetic_waves(case):
    c = ftoggle.spice.corner("typ")
    T = 1e-9
    t0, t1 = 10.5 * T, 58.5 * T
    tstop = 60 * T
    t, clk = _square(T, 1, tstop, 0, c.vdd, phase=0.5)
    if case == "weak_clock":
        clk = [0.3 + 0.5 * x for x in clk]
    _, out = _square(T, 3 if case == "wrong_ratio" else 2, tstop, 0, c.vdd)
    if case == "stuck":
        out = [c.vdd] * len(t)
    if case == "half_swing":
        out = [0.25 * c.vdd + 0.5 * x for x in out]
    v = ftoggle.judge(t, clk, out, T, 2, c, t0, t1)
    assert v.ok == (case == "good"), (case, v.why)


def _trapezoid(T, tstop, vdd, rise, fall, step=1e-12):
    """A clock of period T with linear edges of `rise` and `fall` (0-100 %), rising at k T."""
    t, v = [], []
    for k in range(int(tstop / step) + 1):
        x = k * step
        ph = x % T
        v.append(vdd * min(1.0, ph / rise) if ph < T / 2 else vdd * max(0.0, 1 - (ph - T / 2) / fall))
        t.append(x)
    return t, v


@pytest.mark.parametrize("start", [0.0, 0.02e-9, 0.52e-9], ids=["at-a-rise", "mid-rise", "mid-fall"])
def test_judge_clock_slew_wherever_the_window_opens(start):
    """The clock's 10-90 % times at the pin (reports/ftoggle.json
    clk_slew_ps_at_fmax) are each edge's own, also when the judged window
    opens in the middle of an edge (it used to pair the k-th start crossing
    with the k-th end crossing and report 0 ps)."""
    c = ftoggle.spice.corner("typ")
    T, rise, fall = 1e-9, 40e-12, 60e-12
    t, clk = _trapezoid(T, 60 * T, c.vdd, rise, fall)
    out = [c.vdd * (((x // T) % 4) < 2) for x in t]   # divides by 4 (the judge's verdict does not matter here)
    v = ftoggle.judge(t, clk, out, T, 4, c, 10 * T + start, 58 * T + start)
    assert v.clk_slew[0] == pytest.approx(0.8 * rise, abs=1e-12), v.clk_slew
    assert v.clk_slew[1] == pytest.approx(0.8 * fall, abs=1e-12), v.clk_slew


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("args,msg", [
    (["no_such_cell", "--corner", "typ"], "unknown cell"),
    (["tspc_tgl_x1", "--corner", "hot"], "unknown corner"),
    (["tspc_tgl_x1", "--corner", "typ", "--ext", "/nonexistent"], "no extracted netlist"),
    (["tspc_tgl_x1", "--corner", "typ", "--mode", "3"], "no mode 3"),
    (["--all", "--corner", "typ", "--ext", "/nonexistent"], "no extracted netlist"),   # no cell is left out
])
def test_bad_input_exit_2(args, msg):
    p = subprocess.run([sys.executable, FTOGGLE, *args], capture_output=True, text=True)
    assert p.returncode == 2, p.stdout + p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and msg in lines[0] and lines[0].startswith("ftoggle: "), p.stderr


# ---------------------------------------------------------------- the report from the records (no simulation)

def _checkout(tmp_path, monkeypatch, data=None):
    """A checkout in tmp_path holding reports/ftoggle.json (the committed
    figures, or `data`), as ftoggle's REPO: `--md` with no paths reads and
    writes there. The figures' path."""
    root = tmp_path / "repo"
    (root / "reports").mkdir(parents=True)
    js = root / "reports" / "ftoggle.json"
    if data is None:
        shutil.copyfile(FIGURES, js)
    else:
        js.write_text(json.dumps(data, indent=1) + "\n")
    monkeypatch.setattr(ftoggle, "REPO", str(root))
    return js


def test_md_reproduces_the_committed_report(tmp_path, monkeypatch):
    """`ftoggle.py --md` on a copy of the committed figures writes the
    committed report and figures (summary included) byte for byte."""
    js = _checkout(tmp_path, monkeypatch)
    assert ftoggle.main(["--md"]) == 0
    assert js.read_bytes() == open(FIGURES, "rb").read()
    assert (js.parent / "ftoggle.md").read_bytes() == open(REPORT, "rb").read()
    data = json.load(open(FIGURES))
    last = open(REPORT).read().splitlines()[-1]
    assert last.startswith(f"{sum(r['simulations'] for r in data['results'])} simulations"), last
    assert ("wall time" in last) == ("all_run" in data), last


def test_md_follows_a_changed_record(tmp_path, monkeypatch):
    """div23_x1 /3 @typ moved to 4.5 GHz in a copy of the figures: its
    summary ratio and table row follow, the worst-of-both row becomes the /2
    figure, every other row and line is unchanged; a stored --all wall time
    is kept and named."""
    data = json.load(open(FIGURES))
    rec = [r for r in data["results"] if (r["cell"], r["mode"], r["corner"]) == ("div23_x1", 3, "typ")]
    assert len(rec) == 1
    rec[0]["fmax_hz"] = 4500000000
    data["all_run"] = {"wall_s": 947.0, "jobs": 6, "cores": 8}
    js = _checkout(tmp_path, monkeypatch, data)
    assert ftoggle.main(["--md"]) == 0
    new = json.loads(js.read_text())
    assert new["all_run"] == data["all_run"] and new["results"] == data["results"]
    fmax = {(r["cell"], r["mode"], r["corner"]): r["fmax_hz"] for r in data["results"]}
    kit = {c: fmax[(ftoggle.KIT_REF, 2, c)] for c in ("typ", "slow")}
    old_rows = {(r["cell"], r["mode"]): r for r in json.load(open(FIGURES))["summary"]}
    rows = {(r["cell"], r["mode"]): r for r in new["summary"]}
    assert rows.keys() == old_rows.keys()
    worst = fmax[("div23_x1", 2, "typ")]
    for key, f in ((("div23_x1", "3"), 4500000000), (("div23_x1", "min"), worst)):
        assert rows[key]["fmax_hz"] == {**old_rows[key]["fmax_hz"], "typ": f}, rows[key]
        assert rows[key]["ratio_to_kit"] == {**old_rows[key]["ratio_to_kit"], "typ": round(f / kit["typ"], 4)}
        assert rows[key]["met"] is False                 # slow is still below 1.5x
    assert all(rows[k] == old_rows[k] for k in rows if k not in (("div23_x1", "3"), ("div23_x1", "min")))
    old_md = open(REPORT).read().splitlines()
    md = (js.parent / "ftoggle.md").read_text().splitlines()
    slow = old_rows[("div23_x1", "3")]
    want = {"/3 (CON=1)": (4.5e9, f"(>= {slow['target_ratio']:.1f}x) | no"),
            "worst of both": (worst, f">= {slow['target_ratio']:.1f}x | **no**")}
    changed = [i for i, (a, b) in enumerate(zip(old_md, md)) if a != b]
    assert len(md) == len(old_md) and len(changed) == 3, changed
    for i in changed[:2]:
        mode = md[i].split(" | ")[1]
        f, tail = want[mode]
        s_row = old_rows[("div23_x1", "3" if mode.startswith("/3") else "min")]
        assert md[i] == (f"| div23_x1 | {mode} | {f / 1e9:.2f} | {s_row['fmax_hz']['slow'] / 1e9:.2f} | "
                         f"{f / kit['typ']:.2f} | {s_row['ratio_to_kit']['slow']:.2f} | {tail} |"), md[i]
    assert md[changed[2]] == md[-1] == (
        f"{sum(r['simulations'] for r in data['results'])} simulations in the results; the `--all` run "
        "took 947 s wall time (6 parallel ngspice runs on 8 cores)."), md[-1]


def test_md_refuses_two_records_for_one_search(tmp_path, monkeypatch, capsys):
    """Two records for one cell, mode and corner (a merge that appended
    instead of replacing): exit 2, one line, nothing written."""
    data = json.load(open(FIGURES))
    data["results"].append(dict(data["results"][0]))
    js = _checkout(tmp_path, monkeypatch, data)
    before = js.read_bytes()
    assert ftoggle.main(["--md"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "two result records" in err[0], err
    assert js.read_bytes() == before and not (js.parent / "ftoggle.md").exists()


def test_all_and_md_write_one_report(tmp_path, monkeypatch):
    """`--all` on a fake verdict (each bench divides up to its own limit; no
    netlist, no ngspice) writes its wall time into the figures, and `--md` on
    those figures writes the same report and figures again byte for byte."""
    order = {c: i for i, c in enumerate(ftoggle.ORDER)}

    def bench(cell, corner, mode=None, ext_dir=None, netlist=None):
        con = (1 if mode == 3 else 0) if "CON" in ftoggle.CELLS[cell]["pins"] else None
        return ftoggle.Bench(cell, ftoggle.spice.corner(corner), mode, "unused.spice", "unused", con, ("",))

    def simulate(b, freq, keep=None):
        limit = {"typ": 3e9, "slow": 2e9}[b.corner.name] * (1 + 0.1 * order[b.cell]) * (0.9 if b.n == 3 else 1)
        return ftoggle.Verdict(freq, freq <= limit, "" if freq <= limit else "fake: fails")
    monkeypatch.setattr(ftoggle, "make_bench", bench)
    monkeypatch.setattr(ftoggle, "simulate", simulate)
    md, js = tmp_path / "f.md", tmp_path / "f.json"
    rc = ftoggle.main(["--all", "--corner", "typ,slow", "-j", "4", "--ext", str(tmp_path),
                       "--plot", str(tmp_path / "p.svg"), "--out", str(md)])
    assert rc == 0
    data = json.loads(js.read_text())
    assert set(data["all_run"]) == {"wall_s", "jobs", "cores"} and data["all_run"]["jobs"] == 4
    assert {(r["cell"], r["corner"]) for r in data["results"]} >= {(ftoggle.KIT_REF, "typ"), ("div23_x1", "slow")}
    assert "wall time (4 parallel ngspice runs" in md.read_text().splitlines()[-1]
    first = md.read_bytes(), js.read_bytes()
    assert ftoggle.main(["--md", "--out", str(md)]) == 0
    assert (md.read_bytes(), js.read_bytes()) == first


def test_summary_worst_mode_needs_every_mode():
    """A 2/3 cell whose /3 record is missing at one corner: its worst-mode
    row has no fmax there (not the /2 figure), and the /3 row is still
    listed."""
    recs = [r for r in RECORDS if not (r["cell"] == "div23_x1" and r["mode"] == 3 and r["corner"] == "typ")]
    assert len(recs) == len(RECORDS) - 1
    rows = {(r["cell"], r["mode"]): r for r in ftoggle.summarise(recs, ["typ", "slow"])}
    assert rows[("div23_x1", "min")]["fmax_hz"]["typ"] is None
    assert rows[("div23_x1", "min")]["fmax_hz"]["slow"] == min(
        r["fmax_hz"] for r in RECORDS if r["cell"] == "div23_x1" and r["corner"] == "slow")
    assert rows[("div23_x1", "3")]["fmax_hz"]["typ"] is None
    assert rows[("div23_x1", "2")]["fmax_hz"]["typ"] is not None
