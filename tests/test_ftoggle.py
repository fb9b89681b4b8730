"""birdiv ftoggle (char/ftoggle.py): the committed fmax figures
(reports/ftoggle.json) still hold on the current layouts, and the judge can
fail.

  * every committed fmax (cell, mode, corner) is re-simulated on a fresh
    Magic extraction: the cell must divide at 0.9 x fmax and must not at
    1.1 x fmax, so the real boundary lies within 10 % of the committed one;
  * the kit reference is where the issue author measured it (3.22 GHz typ,
    1.95 GHz slow, within 15 %): the bench itself is sane;
  * a toggle with its stage-1 clocked PMOS removed (output stuck) does not
    divide, and the command says so with exit 1; a 2/3 cell with CON=0
    judged as /3 fails; synthetic waveforms (stuck, half swing, wrong ratio,
    weak clock) fail the judge; bad input gives exit 2 and one line.

Run alone: `python -m pytest -n 8 tests/test_ftoggle.py` (about 2-3 min)."""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

sys.path.insert(0, os.path.join(REPO, "char"))
import ftoggle  # noqa: E402

FIGURES = os.path.join(REPO, "reports", "ftoggle.json")
FTOGGLE = os.path.join(REPO, "char", "ftoggle.py")
EXTRACT = os.path.join(REPO, "extract", "extract.py")

if shutil.which(ftoggle.spice.NGSPICE) is None:
    pytest.fail("ngspice not on PATH", pytrace=False)


def _records():
    if not os.path.isfile(FIGURES):
        return []
    return json.load(open(FIGURES))["results"]


RECORDS = _records()


@pytest.fixture(scope="session")
def ext_dir(build_dir, tmp_path_factory):
    """A fresh Magic extraction of the cells the figures name, the driver
    and load inverters, and the kit flip-flop (one per xdist worker, ~3 s)."""
    out = tmp_path_factory.mktemp("ext")
    cells = sorted({r["cell"] for r in RECORDS} - {ftoggle.KIT_REF}
                   | set(ftoggle.DRIVERS) | {ftoggle.LOAD_CELL, "tspc_tgl_x1", "div23_x1"})
    p = subprocess.run([sys.executable, EXTRACT, *cells, "--kit", ftoggle.KIT_REF,
                        "--build", build_dir, "--out", str(out), "-j", "4"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return str(out)


def test_figures_committed():
    assert RECORDS, f"{FIGURES} missing or empty: run `make ftoggle`"
    data = json.load(open(FIGURES))
    have = {(r["cell"], r["mode"], r["corner"]) for r in RECORDS}
    for cell in ("tspc_tgl_x1", "tmr_tspc_tgl_x1", ftoggle.KIT_REF):
        for c in ("typ", "slow"):
            assert (cell, 2, c) in have, (cell, c)
    for m in (2, 3):
        for c in ("typ", "slow"):
            assert ("div23_x1", m, c) in have, ("div23_x1", m, c)
    for r in RECORDS:
        assert r["fmax_hz"] and r["first_fail_hz"], r
        assert r["first_fail_hz"] / r["fmax_hz"] - 1 <= data["bench"]["resolution"] + 1e-6, r
    # the summary agrees with the records: ratio = fmax / kit fmax, met = ratio >= target
    kit = {r["corner"]: r["fmax_hz"] for r in RECORDS if r["cell"] == ftoggle.KIT_REF}
    for row in data["summary"]:
        for c, f in row["fmax_hz"].items():
            assert abs(row["ratio_to_kit"][c] - f / kit[c]) < 1e-3
        if row["target_ratio"] is not None:
            assert row["met"] == all(x >= row["target_ratio"] for x in row["ratio_to_kit"].values())


@pytest.mark.parametrize("corner,ref", [("typ", 3.22e9), ("slow", 1.95e9)])
def test_kit_reference_in_region(corner, ref):
    """The bench reproduces the issue author's kit toggle figure (pre_layout=0)."""
    f = [r["fmax_hz"] for r in RECORDS if r["cell"] == ftoggle.KIT_REF and r["corner"] == corner]
    assert f, f"no {ftoggle.KIT_REF} @{corner} in {FIGURES}"
    assert abs(f[0] / ref - 1) < 0.15, f"{f[0] / 1e9:.3f} GHz vs {ref / 1e9:.2f} GHz"


@pytest.mark.parametrize("rec", RECORDS, ids=[f"{r['cell']}-{r['mode']}-{r['corner']}" for r in RECORDS])
def test_fmax_within_10_percent(rec, ext_dir):
    """Divides at 0.9 x committed fmax, does not at 1.1 x."""
    b = ftoggle.make_bench(rec["cell"], rec["corner"], rec["mode"], ext_dir)
    f = rec["fmax_hz"]
    lo = ftoggle.simulate(b, 0.9 * f)
    assert lo.ok, f"{b.label} fails at 0.9 x {f / 1e9:.3f} GHz: {lo.why}"
    hi = ftoggle.simulate(b, 1.1 * f)
    assert not hi.ok, f"{b.label} still divides at 1.1 x {f / 1e9:.3f} GHz: committed fmax too low"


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
    """div23_x1 with CON=0 divides by 2: judged as /3 it must fail, as /2 pass."""
    b3 = ftoggle.make_bench("div23_x1", "typ", 3, ext_dir, con=0)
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


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("args,msg", [
    (["no_such_cell", "--corner", "typ"], "unknown cell"),
    (["tspc_tgl_x1", "--corner", "hot"], "unknown corner"),
    (["tspc_tgl_x1", "--corner", "typ", "--ext", "/nonexistent"], "no extracted netlist"),
    (["tspc_tgl_x1", "--corner", "typ", "--mode", "3"], "no mode 3"),
])
def test_bad_input_exit_2(args, msg):
    p = subprocess.run([sys.executable, FTOGGLE, *args], capture_output=True, text=True)
    assert p.returncode == 2, p.stdout + p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and msg in lines[0] and lines[0].startswith("ftoggle: "), p.stderr
