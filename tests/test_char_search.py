"""The searches of characterisation (char/measure.py bisect: setup, hold and
minimum pulse width) give the full bisection's answer whatever they start
from, and cost two runs when started from their own earlier answer (the
committed Liberty value). No simulation here: the pass/fail function is a
threshold, as a register's setup check is."""
import random

import pytest

import measure


def _search(threshold, good, bad, **start):
    """(answer, points simulated) for ok(x) = x is on good's side of threshold."""
    runs = []

    def ok(x):
        runs.append(x)
        return (x - threshold) * (bad - good) <= 0
    return measure.bisect(ok, good, bad, **start), runs


CASES = [(-0.0158e-9, -1.8e-9, 1.8e-9), (0.1477e-9, -1.8e-9, 1.8e-9),    # setup-like: good below, bad above
         (0.0193e-9, 1.8e-9, -1.8e-9), (-0.1424e-9, 1.8e-9, -1.8e-9),    # hold-like: good above, bad below
         (74.96e-12, 1e-9, 5e-12), (5.5e-12, 1e-9, 5e-12)]               # pulse width


@pytest.mark.parametrize("threshold,good,bad", CASES)
def test_a_start_changes_the_cost_not_the_answer(threshold, good, bad):
    full, full_runs = _search(threshold, good, bad)
    assert abs(full - threshold) <= measure.RESOLUTION and (full - threshold) * (bad - good) <= 0
    # the earlier answer as the Liberty file keeps it (4 significant digits)
    kept = float(f"{full * 1e9:.4g}") * 1e-9
    again, runs = _search(threshold, good, bad, previous=kept)
    assert again == full and len(runs) <= 2, (again, runs)   # one when the last interval ends at `bad`
    rng = random.Random(5)
    for _ in range(40):   # wrong starts, near and far, both as an earlier answer and as an estimate
        x = good + (bad - good) * rng.random()
        for start in ({"previous": x}, {"near": x}, {"near": full + rng.uniform(-20e-12, 20e-12)}):
            got, runs = _search(threshold, good, bad, **start)
            assert got == full, (start, got, full)
            assert len(runs) <= len(full_runs) + 2, (start, len(runs), len(full_runs))


@pytest.mark.parametrize("threshold", [2e-12, 5e-12, 5.1e-12, 60e-12])
def test_a_search_whose_failing_end_may_pass(threshold):
    """The pulse-width search does not know that its narrow end fails: when it
    passes, that end is the answer; a start that fails beside the answer
    implies the narrow end fails, with no run of its own (two runs in all)."""
    full, runs = _search(threshold, 1e-9, 5e-12, bad_fails=False)
    assert (full == 5e-12) == (threshold <= 5e-12), full
    assert runs[0] == 5e-12
    if full > 5e-12:
        again, runs = _search(threshold, 1e-9, 5e-12, bad_fails=False, previous=full)
        assert again == full and len(runs) <= 2, runs


def test_an_estimate_within_its_width_saves_runs():
    full, full_runs = _search(-0.0352e-9, 1.8e-9, -1.8e-9)
    got, runs = _search(-0.0352e-9, 1.8e-9, -1.8e-9, near=-0.0352e-9 + 5e-12)
    assert got == full and len(runs) < len(full_runs) - 3, (len(runs), len(full_runs))


def _sampler(monkeypatch, rises, setup=30e-12):
    """measure._constraint_run replaced by a register that samples its data at
    clock rises `rises` only (a 2/3 cell's CON), with a setup time of `setup`;
    returns the list of runs made (the last rise of each)."""
    runs = []

    def run(b, data_edges, start_bit, clk_slew, data_slew, last_edge):
        runs.append(last_edge)
        (te, new), = data_edges
        q, out = start_bit, []
        for r in range(last_edge + 1):
            if r in rises and te <= 0.5e-9 + r * measure.CONSTRAINT_PERIOD - setup:
                q = new
            out.append(q)
        return out
    monkeypatch.setattr(measure, "_constraint_run", run)
    return runs


FAKE = type("FakeBench", (), {"spec": type("Spec", (), {"kind": "div23", "name": "fake", "data": "CON"})})()


@pytest.mark.parametrize("hint", [None, 2, 3, 5])
def test_a_sampling_rise_hint_changes_the_cost_not_the_answer(monkeypatch, hint):
    """setup_hold finds the rise that samples the data (3 here: rise 2 does
    not sample) with or without the sampling rise found at other slews; a
    wrong hint (2: its references agree; 5: nothing samples there) costs its
    two reference runs and the search of every rise."""
    runs = _sampler(monkeypatch, {3, 6})
    full = measure.setup_hold(FAKE, True, 0.03e-9, 0.03e-9)
    full_runs = len(runs)
    runs.clear()
    got = measure.setup_hold(FAKE, True, 0.03e-9, 0.03e-9, sampling_rise=hint)
    assert got == full and full["k"] == 3 and abs(full["setup"] - 30e-12) <= measure.RESOLUTION, (got, full)
    assert len(runs) == full_runs - (2 if hint == 3 else 0) + (2 if hint in (2, 5) else 0), runs


def test_a_data_pin_never_sampled_is_an_error(monkeypatch):
    _sampler(monkeypatch, set())
    with pytest.raises(measure.spice.SimError, match="never sampled"):
        measure.setup_hold(FAKE, False, 0.03e-9, 0.03e-9, sampling_rise=3)


def test_the_table_passes_the_sampling_rise_on(monkeypatch):
    """setup_hold_table: the first slew pair searches rises 2 and 3, the
    other three try rise 3 first and need no other reference."""
    runs = _sampler(monkeypatch, {3, 6})
    table = measure.setup_hold_table(FAKE, True)
    n = len(measure.CONSTRAINT_SLEWS)
    assert sorted(table) == [(i, j) for i in range(n) for j in range(n)]
    assert all(r == {"setup": table[(0, 0)]["setup"], "hold": table[(0, 0)]["hold"]} for r in table.values())
    seen = measure.SEEN_AFTER["div23"]
    assert runs.count(2 + seen) == 2, runs   # rise 2's references, at the first pair only


def test_a_search_that_ends_at_its_reference_is_an_error(monkeypatch):
    """A register whose output takes the data only when it changes at the
    early reference offset itself (within 0.2 ps): the setup search can only
    return that offset, which is the search's end, not a measured setup time."""
    _sampler(monkeypatch, {3}, setup=0.9999 * measure.FAR * measure.CONSTRAINT_PERIOD)
    with pytest.raises(measure.spice.SimError, match="setup search ends at its reference offset"):
        measure.setup_hold(FAKE, True, 0.03e-9, 0.03e-9)
