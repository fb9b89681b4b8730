"""Fault injection (issue 5): the TMR cells keep their output sequence when one
copy's storage node is struck well above its critical charge, at the rated
clock, at typ and slow; the plain toggle, struck the same way, loses or gains
a cycle; a committed Qcrit re-simulates within 10 %; hits on the output-side
voter and on setf_x1 are reported. The engine is inject/inject.py (bench:
docs/inject.md); the Qcrit figures come from the committed reports/qcrit.json
(`make qcrit`).

Each proof case is one ngspice run per charge with the pulse at every strike
point of a whole pattern (every clock phase and stored state), strikes at
least inject.MINGAP cycles apart so that each one meets a recovered cell.

Run alone: `python -m pytest -n 8 tests/test_inject.py -s` (prints what each
strike did)."""
import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

sys.path.insert(0, os.path.join(REPO, "inject"))
import inject  # noqa: E402

if shutil.which(inject.spice.NGSPICE) is None:
    pytest.fail("ngspice not on PATH", pytrace=False)

CORNERS = ("typ", "slow")
Q100 = 100e-15
REPORT = inject.load_report()


def _entry(cell, corner):
    """The committed report's entry for the netlist the bench uses now."""
    level = inject.load(cell).level
    e = REPORT.get("cells", {}).get(cell, {}).get(level, {}).get("corners", {}).get(corner)
    if e is None:
        pytest.fail(f"reports/qcrit.json has no {level} {cell} at {corner}: run `make qcrit`")
    return e


# div23_tmr_x1's extracted strike runs are about six times the toggle's, so
# its marginal strike (2 x copy Qcrit) is made at its weakest copy node only.
MARGINAL_AT_WEAKEST_ONLY = {"div23_tmr_x1"}


def _charges(cell, corner, node):
    """100 fC and twice the node's committed copy Qcrit (the charge that flips
    that copy); a node whose copy holds at QMAX gets 100 fC only."""
    e = _entry(cell, corner)
    qc = e["nodes"][node].get("copy_qcrit_fC")
    if cell in MARGINAL_AT_WEAKEST_ONLY and node != e.get("weakest_copy"):
        qc = None
    return [Q100] + ([2 * qc * 1e-15] if qc else [])


def _say(r):
    return (f"{r['cell']} {r['corner']} {r['mode'] or ''} {r['node']} {r['q_fC']} fC at "
            f"{r['rate_hz'] / 1e9:.3g} GHz ({r['level']}): output {'CHANGED ' + r['kind'] if r['upset'] else 'same'}"
            f" (edges missing {r['missing']}, extra {r['extra']}, largest shift {r['max_edge_shift_T']} T); "
            f"copy samples disturbed {sum(map(len, r['copy_bad_cycles'].values()))}; "
            f"not recovered: {r['not_recovered'] or 'none'}")


# Every storage node of every copy of the toggle (copy c2 was the weak one
# at 0.8 x fmax, reports/qcrit.md); div23_tmr_x1, with twice the modes,
# keeps to copy c0 as issue 5 asks, to hold the CI budget.
PROOF = [("tmr_tspc_tgl_x1", m.name, c, n) for c in CORNERS
         for m in inject.SPECS["tmr_tspc_tgl_x1"].modes
         for cp in ("c0", "c1", "c2") for n in inject.storage_nodes("tmr_tspc_tgl_x1", cp)]
PROOF += [("div23_tmr_x1", m.name, c, n) for c in CORNERS
          for m in inject.SPECS["div23_tmr_x1"].modes for n in inject.storage_nodes("div23_tmr_x1")]


@pytest.mark.parametrize("cell,mode,corner,node", PROOF)
def test_tmr_survives_copy_hit(cell, mode, corner, node):
    """One copy's storage node struck at 100 fC and at 2 x its copy Qcrit, at
    every strike point, at the cell's committed hit-tolerant clock: the
    output edge sequence equals the unstruck run's, and the copy is back in
    step before the next strike."""
    m = next(x for x in inject.SPECS[cell].modes if x.name == mode)
    rs = inject.survive(cell, corner, node, _charges(cell, corner, node), m,
                        rate=inject.proof_rate(cell, corner))
    for r in rs:
        print(_say(r))
    for r in rs:
        assert not r["upset"], _say(r)
        assert not r["not_recovered"], _say(r)
    # the strike is real: at 100 fC the struck copy's state was flipped
    assert rs[0]["copy_upset"], f"{cell} {node}: 100 fC never disturbed the copy; the bench shows nothing"


@pytest.mark.parametrize("corner", CORNERS)
def test_hit_rate_is_the_limit(corner):
    """Just above the committed hit-tolerant clock of tmr_tspc_tgl_x1 the
    measurement found a failing hit: re-run the first failing node there
    and see it fail, so the committed clock is a limit, not a guess."""
    e = REPORT["hit_rate"]["tmr_tspc_tgl_x1"][corner]
    assert e["failed_above"], (f"no failing hit above {e['fraction']} x fmax is recorded: the committed "
                               f"hit-tolerant clock is not shown to be a limit")
    above = e["failed_above"][-1]
    node = above["failed"][0].split(":")[0].split()[0]
    r = inject.survive("tmr_tspc_tgl_x1", corner, node, [Q100], rate=above["fraction"] * e["fmax_hz"])[0]
    print(_say(r))
    assert r["upset"] or r["not_recovered"], f"{node} holds at {above['fraction']} x fmax: the hit clock is stale"


def _control(cell, corner, charges):
    """Single strikes at the cell's committed weakest node and point."""
    e = _entry(cell, corner)
    node = e["weakest"]
    assert node, f"{cell} {corner}: no weakest node in the report"
    w = e["nodes"][node]["slip_worst"] or e["nodes"][node]["worst"]
    net = inject.load(cell)
    m = next(x for x in inject.SPECS[cell].modes if x.name == w["mode"])
    b = inject.Bench(net, corner, m)
    pt = inject.Point(w["cycle"], w["half"], w["offset"])
    out = []
    for q in charges:
        r = b.judge(b.run([b.strike_at(node, pt, q)]))
        print(f"control {cell} {corner} {node} {pt.label()} {q * 1e15:.1f} fC at {b.rate / 1e9:.3g} GHz: "
              f"{r['kind'] or 'no change'} (missing {r['missing']}, extra {r['extra']})")
        out.append((q, r))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_control_plain_toggle_slips(corner):
    """tspc_tgl_x1 hit at its weakest node with the pulses of the TMR proof
    loses or gains a cycle (else the proof shows nothing)."""
    charges = sorted({q for n in inject.storage_nodes("tmr_tspc_tgl_x1")
                      for q in _charges("tmr_tspc_tgl_x1", corner, n)})
    for q, r in _control("tspc_tgl_x1", corner, charges):
        assert r["slip"], f"tspc_tgl_x1 {corner}: {q * 1e15:.1f} fC did not lose or gain a cycle"


@pytest.mark.parametrize("corner", CORNERS)
def test_control_plain_div23_slips(corner):
    """div23_x1, the plain twin of div23_tmr_x1, at its weakest node with 100 fC."""
    for q, r in _control("div23_x1", corner, [Q100]):
        assert r["slip"], f"div23_x1 {corner}: {q * 1e15:.1f} fC did not lose or gain a cycle"


def test_committed_qcrit_resimulates():
    """The weakest node of tspc_tgl_x1 at typ, bisected again over every
    strike point at the committed clock, within 10 % of reports/qcrit.json."""
    e = _entry("tspc_tgl_x1", "typ")
    node = e["weakest"]
    res = REPORT.get("resolution_fC", 0.1) * 1e-15
    got = inject.run_cell("tspc_tgl_x1", ["typ"], [node], res, jobs=1, rate={"typ": e["rate_hz"]},
                          log=print)["corners"]["typ"]["nodes"][node]["qcrit_fC"]
    want = e["nodes"][node]["qcrit_fC"]
    print(f"tspc_tgl_x1 typ {node}: committed {want} fC, re-run {got} fC")
    assert got is not None and abs(got - want) <= 0.1 * want


def test_report_complete():
    """reports/qcrit.json holds every report cell at typ and slow, with a
    weakest node, the kit's toggle beside ours, and the voter/filter hits;
    reports/qcrit.md is what write_md makes of it."""
    for cell in inject.REPORT_CELLS:
        for c in CORNERS:
            e = _entry(cell, c)
            want = inject.report_nodes(cell) or inject.load(cell).nodes
            assert sorted(e["nodes"]) == sorted(want), f"{cell} {c}: table nodes differ from the report's scope"
            if not inject.SPECS[cell].tmr:
                assert e["weakest"], f"{cell} {c}: no weakest node"
    assert any("tmr_tspc_tgl_x1" in ln and "| Q |" in ln for ln in REPORT.get("voter_hits", [])), \
        "voter hits of tmr_tspc_tgl_x1 missing from reports/qcrit.json"
    md = open(inject.REPORT_MD).read()
    for cell in inject.REPORT_CELLS:
        assert f"### {cell}" in md, f"{cell} missing from reports/qcrit.md"
    assert "**" in md, "weakest node not marked"
    for cell in ("tmr_tspc_tgl_x1", "div23_tmr_x1"):
        for c in CORNERS:
            assert REPORT.get("hit_rate", {}).get(cell, {}).get(c), f"no hit-tolerant clock for {cell} {c}"
    assert "## Hit-tolerant clock" in md


def test_voter_hit_reported():
    """A strike on tmr_tspc_tgl_x1's output node Q (its output voter): a
    transient on Q is expected and printed, with what setf_x1 on Q makes of
    it; the copies are not disturbed (the output voter feeds none of them)."""
    r = inject.survive("tmr_tspc_tgl_x1", "typ", "Q", [Q100], filt=True,
                       rate=inject.filter_rate("tmr_tspc_tgl_x1", "typ"))[0]
    f = r["filtered"]
    print(_say(r))
    print(f"  after setf_x1: {'CHANGED ' + f['kind'] if f['upset'] else 'same'} "
          f"(missing {f['missing']}, extra {f['extra']})")
    assert not r["copy_upset"], "a hit on the output voter reached a copy"


def test_filter_reference_checked():
    """The setf_x1 column is judged only where the filter passes the
    unstruck output. At tmr_tspc_tgl_x1's rated clock (typ) Q's half periods
    (about 0.39 ns) are close to setf_x1's filtered width, and the filter
    holds its output still: that bench is refused, not measured. The clock
    filter_rate picks is one where the filtered output follows Q."""
    net = inject.load("tmr_tspc_tgl_x1")
    with pytest.raises(inject.InjectError, match="does not follow Q"):
        inject.Bench(net, "typ", inject.TOGGLE[0], filt=True).ref()
    fr = inject.filter_rate("tmr_tspc_tgl_x1", "typ")
    b = inject.Bench(net, "typ", inject.TOGGLE[0], filt=True, rate=fr)
    assert fr < inject.rated("tmr_tspc_tgl_x1", "typ")[0] and b.filter_follows(b.ref())


def _cli(*args, env=None):
    p = subprocess.run([sys.executable, os.path.join(REPO, "inject", "inject.py"), *args],
                       capture_output=True, text=True, env=env)
    return p.returncode, p.stderr.strip().splitlines()


@pytest.mark.parametrize("args,msg", [
    (["nosuch_x1"], "unknown cell"),
    (["tspc_tgl_x1", "--node", "NOPE"], "unknown node"),
    (["tspc_tgl_x1", "--corner", "fast"], "unknown corner"),
    (["tspc_tgl_x1", "--resolution", "0"], "resolution"),
])
def test_cli_errors(args, msg):
    rc, err = _cli(*args, "--no-write")
    assert rc != 0 and len(err) == 1 and msg in err[0], err


def test_cli_missing_netlist(tmp_path):
    rc, err = _cli("tspc_tgl_x1", "--no-write", env=dict(os.environ, BIRDIV_BUILD=str(tmp_path)))
    assert rc != 0 and len(err) == 1 and "no such netlist" in err[0], err
