"""Strikes (issue 13): the committed strike grids, rated clocks and Qcrit
tables of reports/qcrit.json re-simulate, and the controls fail.

  * a fixed-seed sample of each TMR cell's strike grid (spec/bench.toml
    [sample]: 24 strikes per cell and corner over every node class and
    verdict) re-runs to the same
    verdict, struck again in ngspice (no cache of struck runs);
  * every failure the report lists above a rated clock (the lowest clock
    that failed, or the lowest tried when nothing is rated) fails again;
  * controls that must fail: tspc_tgl_x1 struck at its weakest node with the
    protocol's charge at the TMR toggle's clock; a copy of each TMR netlist
    with one voter's input wired to its own copy instead of the neighbour's,
    struck where the committed grid shows the copy flipped and restored;
  * the weakest node of tspc_tgl_x1 upsets at 1.1 x its committed Qcrit
    and at no strike time at 0.9 x (its Qcrit re-simulates within 10 %);
  * the report covers every cell and corner; bad input is one line, exit 2.

The engine is inject/ (docs/inject.md); the figures come from `make qcrit`.
Run alone: `python -m pytest -n 8 tests/test_inject.py`."""
import json
import os
import random
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

sys.path.insert(0, os.path.join(REPO, "inject"))
import inject  # noqa: E402,F401  (puts sim/, verify/ and char/ on the path)
import cellnet  # noqa: E402
import protocol  # noqa: E402
import qcrit_search  # noqa: E402
import report  # noqa: E402
import standard_bench  # noqa: E402
import strike_bench  # noqa: E402

if shutil.which(strike_bench.spice.NGSPICE) is None:
    pytest.fail("ngspice not on PATH", pytrace=False)

CORNERS = report.CORNERS
REPORT = report.load()
SAMPLE = standard_bench.settings()["sample"]


def _table(cell, corner):
    t = report.table(REPORT, cell, corner)
    if t is None:
        pytest.fail(f"reports/qcrit.json has no table of {cell} at {corner}: run `make qcrit`")
    return t


def _bench(cell, corner, mode, rate, net=None):
    net = net or cellnet.load(cell)
    m = next(x for x in cellnet.SPECS[cell].modes if x.name == mode)
    return strike_bench.Bench(net, corner, m, rate)


def node_class(net, node):
    """A node's class without its copy's name: copy (storage), copy, voter,
    output voter, output, node."""
    return re.sub(r"\s*\(?c\d+\)?", "", net.classes.get(node, "node")).strip() or "copy"


def stratified(strata, n, rng):
    """n items drawn from {stratum: [items]}: each stratum shuffled by rng,
    then one item of each stratum in turn (strata in sorted order) until n."""
    queues = []
    for key in sorted(strata):
        items = list(strata[key])
        rng.shuffle(items)
        queues.append(items)
    out = []
    while len(out) < n and any(queues):
        for q in queues:
            if q and len(out) < n:
                out.append(q.pop(0))
    return out


def _sample():
    """(cell, corner, mode, node, polarity, j, committed code) drawn with the
    spec's seed from every TMR cell's committed grid, spread over (node
    class, code)."""
    rng = random.Random(SAMPLE["seed"])
    out = []
    for cell in report.TMR_CELLS:
        net = cellnet.load(cell)
        for c in CORNERS:
            t = report.table(REPORT, cell, c) or {}
            strata, unread = {}, []
            for mode, nodes in sorted(t.get("grid", {}).items()):
                for n, by_polarity in sorted(nodes.items()):
                    if not isinstance(by_polarity, dict):   # not {polarity: codes}
                        unread.append(n)
                        continue
                    for pol, codes in sorted(by_polarity.items()):
                        for j, code in enumerate(codes):
                            strata.setdefault((node_class(net, n), code), []).append((mode, n, pol, j, code))
            if unread or sum(map(len, strata.values())) < SAMPLE["strikes"]:   # a failing case
                out.append((cell, c, None, None, None, None,
                            f"{sum(map(len, strata.values()))} strikes in the committed grid"
                            + (f", {len(unread)} nodes not as {{polarity: codes}}" if unread else "")))
                continue
            out += [(cell, c) + x for x in stratified(strata, SAMPLE["strikes"], rng)]
    return out


SAMPLED = _sample()


def bound_faults(results, corner):
    """The struck runs whose struck node left -node_margin_V .. VDD +
    node_margin_V (spec/bench.toml [strike])."""
    m, vdd = standard_bench.settings()["strike"]["node_margin_V"], strike_bench.spice.corner(corner).vdd
    return [f"{r.describe()}: {r.node} {r.node_min_v:g} .. {r.node_max_v:g} V" for r in results
            if r.node_min_v < -m or r.node_max_v > vdd + m]


@pytest.mark.parametrize("cell,corner,mode,node,polarity,j,code", SAMPLED,
                         ids=[f"{x[0]}-{x[1]}-{x[2] or 'm'}-{x[3]}-{x[4]}-t{x[5]}" for x in SAMPLED])
def test_strike_sample_resimulates(cell, corner, mode, node, polarity, j, code):
    """One strike of the committed grid, struck again: the same verdict code
    (F/f fails, + passes with a copy flipped and restored, . passes), and
    the struck node within the spec's bound."""
    assert node is not None, f"{cell} {corner}: {code}, want at least {SAMPLE['strikes']} (run `make qcrit`)"
    t = _table(cell, corner)
    r = protocol.strike(_bench(cell, corner, mode, t["rate_hz"]), node, j, polarity, cache=False)
    print(r.describe(), r.node_min_v, r.node_max_v)
    assert r.code() == code, f"{cell} {corner} at {t['rate_hz'] / 1e9:.4g} GHz: committed {code}, now {r.describe()}"
    assert not bound_faults([r], corner)


LISTED = [(cell, c) for cell in report.TMR_CELLS for c in CORNERS]


@pytest.mark.parametrize("cell,corner", LISTED)
def test_listed_failure_fails(cell, corner):
    """The failure the report lists just above the rated clock (or at the
    lowest clock tried) fails again: the rated clock is a limit, not a guess."""
    e = REPORT.get("rated_clock", {}).get(cell, {}).get(corner)
    assert e, f"no rated-clock scan of {cell} at {corner} in reports/qcrit.json: run `make qcrit`"
    listed = [a for a in e["above"] if a["strike"]]
    assert listed, f"{cell} {corner}: no failing strike is recorded above the rated clock"
    a = listed[-1]
    s = a["strike"]
    r = protocol.strike(_bench(cell, corner, s["mode"], a["hz"]), s["node"], s["j"], s["polarity"], cache=False)
    print(f"{a['hz'] / 1e9:.4f} GHz: {r.describe()}")
    assert not r.passed, f"{cell} {corner}: {r.describe()} at {a['hz'] / 1e9:.4f} GHz: the listed failure passes now"


@pytest.mark.parametrize("corner", CORNERS)
def test_control_plain_toggle_fails(corner):
    """tspc_tgl_x1 struck at its weakest node and strike time with the
    protocol's charge, at the TMR toggle's clock, changes its output."""
    plain = _table("tspc_tgl_x1", corner)
    node = plain["weakest"]
    w = plain["nodes"][node]["worst"]
    rate = _table("tmr_tspc_tgl_x1", corner)["rate_hz"]
    r = protocol.strike(_bench("tspc_tgl_x1", corner, "", rate), node, w["j"], w["polarity"], cache=False)
    print(r.describe())
    assert r.kind, f"tspc_tgl_x1 {corner} at {rate / 1e9:.4g} GHz: {r.describe()}: the control holds"


# ---------------------------------------------------------------- polarity (issue 27)

OLD_RULE_PATCH = os.path.join(REPO, "tests", "cases", "old_polarity_rule.patch")
RULE_CELL = "tmr_tspc_tgl_x1"


def polarity_faults(proto, benches, net):
    """The strikes `proto` makes on every node of `net` that its diffusions
    could not collect (charge removed with no NMOS drain or source on the
    node, added with no PMOS one), the nodes with both not struck both ways,
    and the nodes of gates only that are struck."""
    made = {}
    for _, n, pol, _ in proto.all_strikes(benches, list(net.nodes)):
        made.setdefault(n, set()).add(pol)
    out = []
    for n in net.nodes:
        d = net.diffusions[n]
        allowed = ({"remove"} if d["n"] else set()) | ({"add"} if d["p"] else set())
        got = made.get(n, set())
        if got != allowed:
            out.append(f"{n} (NMOS {len(d['n'])}, PMOS {len(d['p'])} drains/sources): struck {sorted(got)}, "
                       f"want {sorted(allowed)}")
    return out


def one_sided(net):
    """(a node of PMOS diffusions only, one of NMOS only), copy nodes first."""
    order = list(net.copy_nodes) + [n for n in net.nodes if n not in net.copy_nodes]
    p_only = next(n for n in order if net.diffusions[n]["p"] and not net.diffusions[n]["n"])
    n_only = next(n for n in order if net.diffusions[n]["n"] and not net.diffusions[n]["p"])
    return p_only, n_only


def bound_strikes(proto, bench, nodes):
    """The first strike `proto` makes on each (node, polarity) of `nodes`,
    struck (no cache)."""
    first = {}
    for b, n, pol, j in proto.all_strikes([bench], nodes):
        first.setdefault((n, pol), (b, n, pol, j))
    return [proto.strike(b, n, j, pol, cache=False) for b, n, pol, j in first.values()]


def _rule_bench():
    t = _table(RULE_CELL, "typ")
    return _bench(RULE_CELL, "typ", "", t["rate_hz"])


@pytest.mark.parametrize("corner", CORNERS)
def test_bound_at_and_past_its_limit(corner):
    """bound_faults passes a struck node exactly at -node_margin_V and at
    VDD + node_margin_V, and fails one 1 mV past either, alone among
    strikes that stay inside."""
    m, vdd = standard_bench.settings()["strike"]["node_margin_V"], strike_bench.spice.corner(corner).vdd

    def res(lo, hi, node="X"):
        return protocol.Result(node, "", 0, 0.0, 100.0, "remove", True, "", False, (), lo, hi)
    inside = [res(-0.5, vdd + 0.2, "A"), res(-1.0, vdd, "B")]
    assert not bound_faults(inside + [res(-m, vdd + m)], corner)
    for bad in (res(-m - 0.001, vdd), res(0.0, vdd + m + 0.001)):
        for order in (inside + [bad], [bad] + inside):
            got = bound_faults(order, corner)
            assert len(got) == 1 and got[0].startswith("X "), got


def test_rule_cell_has_one_sided_nodes():
    """The cell the polarity tests use has nodes of each kind (else they
    would prove nothing): PMOS only, NMOS only, both."""
    net = cellnet.load(RULE_CELL)
    kinds = {(bool(d["n"]), bool(d["p"])) for d in net.diffusions.values()}
    assert {(True, False), (False, True), (True, True)} <= kinds, kinds


def test_polarity_follows_the_diffusions():
    """On tmr_tspc_tgl_x1's extraction: a node of PMOS drains and sources
    only is never struck with charge removed, one of NMOS only never with
    charge added, a node with both is struck both ways, and every strike
    time gets each polarity."""
    b = _rule_bench()
    assert not polarity_faults(protocol, [b], b.net)
    per = {}
    for _, n, pol, j in protocol.all_strikes([b], list(b.net.nodes)):
        per.setdefault((n, pol), []).append(j)
    assert all(js == list(range(len(b.strike_times()))) for js in per.values())


def test_struck_one_sided_nodes_stay_within_the_bound():
    """A node of PMOS diffusions only and one of NMOS only, struck as the
    protocol strikes them (the first strike time of each polarity), stay
    within -node_margin_V .. VDD + node_margin_V (spec/bench.toml)."""
    b = _rule_bench()
    got = bound_strikes(protocol, b, list(one_sided(b.net)))
    for r in got:
        print(r.describe(), r.node_min_v, r.node_max_v)
    assert len(got) == 2 and not bound_faults(got, "typ")


def test_the_old_polarity_rule_fails_both_tests(tmp_path, monkeypatch):
    """A copy of inject/protocol.py with the rule issue 27 replaced planted
    (tests/cases/old_polarity_rule.patch, a deliberate test bug: the harmful
    polarity for the node's state) fails the polarity test and the bound
    test above."""
    import importlib.util
    (tmp_path / "inject").mkdir()
    shutil.copy(os.path.join(REPO, "inject", "protocol.py"), tmp_path / "inject" / "protocol.py")
    p = subprocess.run(["git", "apply", "-p0", OLD_RULE_PATCH], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    spec = importlib.util.spec_from_file_location("protocol_old_rule", tmp_path / "inject" / "protocol.py")
    old = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, spec.name, old)   # its dataclass looks itself up there
    spec.loader.exec_module(old)
    b = _rule_bench()
    faults = polarity_faults(old, [b], b.net)
    print("\n".join(faults))
    assert faults
    out = bound_faults(bound_strikes(old, b, list(one_sided(b.net))), "typ")
    print("\n".join(out))
    assert out


CONTROL_TRIES = 6   # strikes tried on the damaged copy before the control is called failed


def miswire_voter(cell, src, dst):
    """A copy of the extracted netlist `src` in which copy c0's voter reads
    its own state where it read copy c1's (the gate of every c0 device on
    c1's state node moves to c0's): written to `dst`; the devices moved."""
    net = cellnet.load(cell)
    own, neighbour = net.observers[0][0], net.observers[1][0]
    c0 = set(net.copies["c0"]) | {n for n in net.nodes if net.copy_of(n) == "c0"}
    out, moved = [], 0
    for ln in open(src):
        w = ln.split()
        if len(w) >= 6 and w[0][0] in "Xx" and w[5].startswith("sg13_") and cellnet.base(w[2]) == neighbour \
                and {cellnet.base(w[1]), cellnet.base(w[3])} & c0:
            w[2] = own
            ln = " ".join(w) + "\n"
            moved += 1
        out.append(ln)
    with open(dst, "w") as f:
        f.writelines(out)
    return moved


@pytest.mark.parametrize("cell,corner", [(c, k) for c in ("tmr_tspc_tgl_x1", "div23_tmr_x1") for k in CORNERS])
def test_control_miswired_voter_fails(cell, corner, tmp_path):
    """Copy c0's voter wired to its own copy instead of c1: a strike that the
    committed grid shows flipping c0 and being restored (+) leaves c0 out of
    step (or changes the output) on the damaged copy, and passes on the cell."""
    t = _table(cell, corner)
    good = cellnet.load(cell)
    c0 = {n for n in good.copy_nodes if good.copy_of(n) == "c0"}
    hits = [(mode, n, pol, j) for mode, nodes in sorted(t.get("grid", {}).items())
            for n, by_polarity in sorted(nodes.items()) if n in c0
            for pol, codes in sorted(by_polarity.items()) for j, code in enumerate(codes) if code == "+"]
    assert hits, f"{cell} {corner}: no strike on copy c0 passes with the copy flipped: the control cannot be shown"
    bad = tmp_path / f"{cell}.spice"
    moved = miswire_voter(cell, good.path, bad)
    assert moved >= 2, f"{cell}: {moved} voter devices rewired"
    damaged = cellnet.from_file(cell, str(bad))
    # A flip the copy's own stage overwrites while the clock is high tells
    # nothing about its voter: strikes in the clock-low half period first
    # (there a flipped state is held until the voter is read), a few at most.
    per = standard_bench.settings()["strike"]["times_per_period"]
    hits.sort(key=lambda h: h[3] % per < per // 2)
    seen = []
    for mode, node, pol, j in hits[:CONTROL_TRIES]:
        r_bad = protocol.strike(_bench(cell, corner, mode, t["rate_hz"], damaged), node, j, pol, cache=False)
        seen.append(r_bad.describe())
        if not r_bad.passed:
            r_good = protocol.strike(_bench(cell, corner, mode, t["rate_hz"]), node, j, pol, cache=False)
            print(f"good: {r_good.describe()}; miswired: {r_bad.describe()}")
            assert r_good.passed, f"{cell} {corner}: {r_good.describe()} on the cell itself"
            return
    pytest.fail(f"{cell} {corner}: the miswired voter restores c0 after every strike tried: {'; '.join(seen)}")


def test_committed_qcrit_resimulates():
    """The weakest node of tspc_tgl_x1 at typ, struck again at the committed
    clock: 1.1 x its committed Qcrit changes the output at the committed
    worst strike time, and 0.9 x changes it at no strike time of any mode, so
    the node's Qcrit (the least over the strike times and polarities) lies
    within 10 % of reports/qcrit.json."""
    t = _table("tspc_tgl_x1", "typ")
    node = t["weakest"]
    want, worst = t["nodes"][node]["qcrit_fC"] * 1e-15, t["nodes"][node]["worst"]
    benches = strike_bench.benches("tspc_tgl_x1", "typ", t["rate_hz"])
    at = next(b for b in benches if b.mode.name == worst["mode"])
    hi = protocol.strike(at, node, worst["j"], worst["polarity"], 1.1 * want, cache=False)
    print(f"tspc_tgl_x1 typ {node} at 1.1 x {want * 1e15} fC: {hi.describe()}")
    assert qcrit_search.CRITERIA["upset"](hi), f"1.1 x the committed Qcrit does not upset: {hi.describe()}"
    upset = [r.describe() for b, n, p, j in protocol.all_strikes(benches, [node])
             for r in [protocol.strike(b, n, j, p, 0.9 * want, cache=False)] if qcrit_search.CRITERIA["upset"](r)]
    assert not upset, f"0.9 x the committed Qcrit upsets: {'; '.join(upset)}"


def test_report_complete():
    """reports/qcrit.json holds every report cell's table at typ and slow, a
    rated-clock scan and a strike grid of every TMR cell, and reports/qcrit.md
    is what report.markdown makes of it. A table over fewer than all nodes
    says so, and is a row of the list (qcrit.tables)."""
    sys.path.insert(0, os.path.join(REPO, "verify"))
    import unmet
    rows = {r.subject for r in unmet.rows() if r.id == "qcrit.tables"}
    for cell in report.REPORT_CELLS:
        for c in CORNERS:
            t = _table(cell, c)
            if sorted(t["nodes"]) != sorted(cellnet.load(cell).nodes):
                assert t.get("scope") and f"{cell} {c}" in rows, f"{cell} {c}: a partial table not in the list"
            if cellnet.SPECS[cell].tmr:
                assert REPORT.get("rated_clock", {}).get(cell, {}).get(c), f"no rated-clock scan of {cell} at {c}"
                assert t.get("grid"), f"{cell} {c}: no strike grid"
    assert open(report.REPORT_MD).read() == report.markdown(REPORT), "reports/qcrit.md is stale: inject.py --md"


def test_strike_deck_follows_the_spec(tmp_path, monkeypatch):
    """The struck deck is the standard bench with the protocol's pulse: two
    kit inverters into CLK, 5 fF on Q, EXP(0 I0 t 5p t 50p) with I0 = Q / 45 ps
    from VDD into a low node; a copy of spec/bench.toml with 7 fF and a 10 ps
    rise changes the deck accordingly (no value of the spec is kept in inject/)."""
    import re
    b = _bench("tmr_tspc_tgl_x1", "typ", "", 1e9)
    strike = strike_bench.Strike("X0", 5e-9, 100e-15, "add")

    def parts(deck):
        return (re.findall(r"^XDRV\d+ \S+ \S+ vdd 0 (\S+)$", deck, re.M),
                re.findall(r"^CLOAD q 0 (\S+)$", deck, re.M),
                re.findall(r"^IINJ0 vdd x1\.X0 EXP\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck, re.M))
    drv, load, pulse = parts(b.deck([strike]))
    assert drv == ["sg13g2_inv_1", "sg13g2_inv_1"] and float(load[0]) == pytest.approx(5e-15)
    i0, t1, tr, t2, tf = map(float, pulse[0])
    assert i0 == pytest.approx(100e-15 / 45e-12) and t1 == t2 == pytest.approx(5e-9)
    assert (tr, tf) == (pytest.approx(5e-12), pytest.approx(50e-12))
    text = open(standard_bench.SPEC).read()
    text = re.sub(r"^load_fF = .*$", "load_fF = 7.0", text, flags=re.M)
    text = re.sub(r"^tau_rise_ps = .*$", "tau_rise_ps = 10.0", text, flags=re.M)
    spec = tmp_path / "bench.toml"
    spec.write_text(text)
    monkeypatch.setattr(standard_bench, "SPEC", str(spec))
    _, load, pulse = parts(b.deck([strike]))
    i0, _, tr, _, _ = map(float, pulse[0])
    assert float(load[0]) == pytest.approx(7e-15) and tr == pytest.approx(10e-12)
    assert i0 == pytest.approx(100e-15 / 40e-12)


def test_kept_verdicts_hold_the_rule(tmp_path, monkeypatch):
    """A verdict kept for a struck deck comes back for the same deck under
    the same rule, and not after a [strike] setting of spec/bench.toml (the
    pass rule) changes: `make qcrit` resumes only where verdicts still hold."""
    monkeypatch.setattr(strike_bench, "CACHE", str(tmp_path / "cache"))
    deck = "* a struck deck\n.end\n"
    strike_bench.keep_result(deck, {"passed": True})
    assert strike_bench.cached_result(deck) == {"passed": True}
    text = open(standard_bench.SPEC).read()
    assert re.search(r"^edge_shift_T = 0.5$", text, re.M)
    spec = tmp_path / "bench.toml"
    spec.write_text(re.sub(r"^edge_shift_T = 0.5$", "edge_shift_T = 0.4", text, flags=re.M))
    monkeypatch.setattr(standard_bench, "SPEC", str(spec))
    assert strike_bench.cached_result(deck) is None


def test_rated_scan_needs_every_mode_fmax(tmp_path):
    """The rated clock starts from the lowest fmax of every mode: a 2/3
    cell's figures without one mode are an error naming it, not a start
    from the other mode's fmax."""
    import rated
    d = json.load(open(rated.FTOGGLE_JSON))
    assert rated.fmax("div23_tmr_x1", "typ", rated.FTOGGLE_JSON) == min(
        r["fmax_hz"] for r in d["results"] if r["cell"] == "div23_tmr_x1" and r["corner"] == "typ")
    d["results"] = [r for r in d["results"] if not (r["cell"] == "div23_tmr_x1" and str(r["mode"]) == "3")]
    p = tmp_path / "ftoggle.json"
    p.write_text(json.dumps(d))
    with pytest.raises(cellnet.InjectError, match="no fmax of div23_tmr_x1 at typ in mode 3"):
        rated.fmax("div23_tmr_x1", "typ", str(p))


def test_a_cache_that_cannot_be_written_is_an_error(tmp_path, monkeypatch):
    """A verdict that cannot be kept (the cache is a file, not a folder)
    stops with the path, instead of a later resume finding nothing."""
    blocker = tmp_path / "cache"
    blocker.write_text("not a folder")
    monkeypatch.setattr(strike_bench, "CACHE", str(blocker))
    with pytest.raises(strike_bench.InjectError, match="cannot keep a simulation result"):
        strike_bench.keep_result("* a struck deck\n.end\n", {"passed": True})


def _cli(*args, env=None):
    p = subprocess.run([sys.executable, os.path.join(REPO, "inject", "inject.py"), *args],
                       capture_output=True, text=True, env=env)
    return p.returncode, p.stderr.strip().splitlines()


@pytest.mark.parametrize("args,msg", [
    (["nosuch_x1"], "unknown cell"),
    (["tspc_tgl_x1", "--node", "NOPE"], "unknown node"),
    (["tspc_tgl_x1", "--corner", "nokit"], "unknown corner"),
    (["tspc_tgl_x1", "--resolution", "0"], "resolution"),
    (["--rated", "tspc_tgl_x1"], "not a TMR cell"),
])
def test_cli_errors(args, msg):
    rc, err = _cli(*args, "--no-write")
    assert rc == 2 and len(err) == 1 and msg in err[0], err


def test_cli_missing_netlist(tmp_path):
    rc, err = _cli("tspc_tgl_x1", "--no-write", "--rate", "1", env=dict(os.environ, BIRDIV_BUILD=str(tmp_path)))
    assert rc == 2 and len(err) == 1 and "no such netlist" in err[0], err


def test_report_json_is_sorted_json():
    """The committed report is what report.save writes (sorted keys)."""
    text = open(report.REPORT_JSON).read()
    assert text == json.dumps(json.loads(text), indent=1, sort_keys=True) + "\n"


# ---------------------------------------------------------------- unstruck swing (inject.py --swing)

def test_committed_swing_resimulates():
    """reports/swing.json's worst storage node of tmr_tspc_tgl_x1 at typ,
    re-derived on ftoggle's standard bench (its own deck and instance, not
    the strike bench that made the report) at the report's clock: its
    lowest and highest voltage over 40 input cycles after 10 to settle
    agree within 20 mV (the figure is 0.3 V off a rail: a factor of two,
    or a low taken for a high, is far outside)."""
    import ftoggle
    import spice
    e = json.load(open(os.path.join(REPO, "reports", "swing.json")))["cells"]["tmr_tspc_tgl_x1"]["typ"]
    node, (lo, hi) = max(e["nodes"].items(), key=lambda kv: max(kv[1][0], e["vdd"] - kv[1][1]))
    b = ftoggle.make_bench("tmr_tspc_tgl_x1", "typ")
    text, _ = ftoggle.deck(b, e["rate_hz"])
    probe = f"v(xdut.{node.lower()})"
    assert "wrdata out.txt v(clk) v(out)" in text
    w = spice.run_deck(text.replace("wrdata out.txt v(clk) v(out)", f"wrdata out.txt v(clk) v(out) {probe}"))
    T = 1.0 / e["rate_hz"]
    v = [x for t, x in zip(w["time"], w[probe]) if t >= 10.5 * T]
    assert abs(min(v) - lo) < 0.02 and abs(max(v) - hi) < 0.02, (node, min(v), max(v), lo, hi)
