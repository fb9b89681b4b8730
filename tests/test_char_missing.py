"""A figure characterisation cannot measure is an error, never a 0 or a
silence (issue 28): the committed Liberty holds no 0 for a power,
capacitance or leakage value, and each place in char/ (and the extraction
and the ngspice reader it stands on) that used to write a default or drop
what it could not read fails on input that lacks it, with one line naming
it. No simulation here: the benches are fed made-up waveforms."""
import os
import re
import shutil

import pytest

from conftest import REPO

import cells  # noqa: E402
import char  # noqa: E402
import extract  # noqa: E402
import liberty  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

LIBS = [os.path.join(REPO, "liberty", f"birdiv_{spice.corner(c).suffix}.lib") for c in spice.corners()]
# Liberty values that are measurements: a 0 among them stands for a missing one
MEASURED = re.compile(r"^\s*(rise_power|fall_power|capacitance|rise_capacitance|fall_capacitance|"
                      r"cell_leakage_power|value)\b[^\n]*", re.M)


def _numbers(line):
    return [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", line.split(":", 1)[-1]
                                         if ":" in line else line.split("values", 1)[-1])]


@pytest.mark.parametrize("path", LIBS, ids=[os.path.basename(p) for p in LIBS])
def test_no_zero_stands_for_a_measurement(path):
    """Every internal power, capacitance and leakage value of the committed
    Liberty is a number other than 0 (internal power tables too)."""
    text = open(path).read()
    lines = MEASURED.findall(text)
    assert len(lines) > 100, f"{path}: only {len(lines)} measured values found: the scan reads nothing"
    zero = [ln.strip() for ln in re.findall(r"^[^\n]*$", text, re.M)
            if MEASURED.match(ln) and any(v == 0 for v in _numbers(ln))]
    tables = re.findall(r"(?:rise_power|fall_power) \(\w+\) \{\s*(?:index_\d[^;]*;\s*)*values \(([^;]*)\);", text)
    groups = len(re.findall(r"(?:rise_power|fall_power) \(", text))
    assert len(tables) == groups, f"{path}: {groups} power groups, {len(tables)} read"
    zero += [t[:60] for t in tables if any(v == 0 for v in _numbers("values" + t))]
    assert not zero, f"{path}: {zero[:5]}"


def test_the_scan_finds_a_planted_zero(tmp_path):
    """The scan above fails on a copy with one rise_power set to "0"."""
    text = open(LIBS[0]).read()
    bad = re.sub(r'(rise_power \(scalar\) \{ values \(")[^"]*', r"\g<1>0", text, count=1)
    assert bad != text
    p = tmp_path / "bad.lib"
    p.write_text(bad)
    with pytest.raises(AssertionError):
        test_no_zero_stands_for_a_measurement(str(p))


# ---------------------------------------------------------------- the clock pin

def _flat(n=2000, t1=10e-9):
    t = [t1 * k / (n - 1) for k in range(n)]
    return t, [-1e-6] * n, [0.0] * n


class _Spec:
    name, kind = "fake_x1", "toggle"


class _Bench:
    spec = _Spec()
    c = spice.corner("typ")


def test_clock_pin_edges_that_always_switch_have_no_energy():
    """A toggle's clock rises all switch the output: no rise energy (None,
    left out of the Liberty), the falls' energy measured; when every edge
    switches the output there is no clock-pin energy at all: an error."""
    t, i_dut, i_clk = _flat()
    edges = [(2e-9, 1), (3e-9, 0), (4e-9, 1), (5e-9, 0)]
    r = measure._clock_pin(_Bench(), t, i_dut, i_clk, edges, (6e-9, None), {2e-9, 4e-9}, 0.08e-9)
    assert r["clock_rise_energy"] is None and r["clock_fall_energy"] is not None
    with pytest.raises(spice.SimError, match="every clock edge changes the output"):
        measure._clock_pin(_Bench(), t, i_dut, i_clk, edges, (6e-9, None), {e[0] for e in edges}, 0.08e-9)


# ---------------------------------------------------------------- the Liberty writer

def _writer():
    return liberty.Writer(spice.corner("typ"), measure.SLEWS, measure.LOADS_X1, measure.CONSTRAINT_SLEWS)


def _tie_res(**over):
    res = {"arcs": [], "caps": {}, "leakage": {"": 1e-12}, "has_devices": True}
    res.update(over)
    return res


def test_writer_refuses_a_missing_leakage_or_capacitance():
    tie = cells.spec("tiehi")
    _writer().cell(tie, 1.0, _tie_res())   # the good case writes
    with pytest.raises(ValueError, match="no leakage measured"):
        _writer().cell(tie, 1.0, _tie_res(leakage={}))
    inv = cells.spec("inv_x1")
    with pytest.raises(ValueError, match="no capacitance measured for pin A"):
        _writer().cell(inv, 1.0, _tie_res())


def test_writer_leaves_out_a_clock_energy_that_is_none(tmp_path):
    """Only the measured clock-pin energy is written: the rise of a toggle
    has none of its own."""
    w = _writer()
    spec = cells.spec("tspc_tgl_x1")
    clock_lines = []
    w.w = lambda depth, text: clock_lines.append(text)
    res = {"caps": {spec.clock: (1e-15, 1e-15)}, "min_pulse_width": {"high": 1e-10, "low": 1e-10},
           "clock_energy": (None, 2e-15)}
    w.input_pin(1, spec, spec.clock, res)
    assert any(ln.startswith("fall_power") for ln in clock_lines)
    assert not any(ln.startswith("rise_power") for ln in clock_lines), clock_lines


# ---------------------------------------------------------------- benches with made-up waveforms

@pytest.fixture
def dff_bench(build_dir):
    return measure.Bench(cells.spec("tspc_dff_x1"), spice.corner("typ"),
                         spice.extracted_path("tspc_dff_x1", build_dir))


def test_leakage_state_never_seen_is_an_error(dff_bench, monkeypatch):
    """Q stuck low: the states with Q high are never settled in."""
    def run(body, probes, tstop, tmax=2e-12):
        n = 4000
        return {"time": [tstop * k / (n - 1) for k in range(n)], "v(out)": [0.0] * n, "i(vdut)": [-1e-9] * n}
    monkeypatch.setattr(dff_bench, "run", run)
    with pytest.raises(spice.SimError, match=r"never settles in \(clock, output\) state\(s\) 01, 11"):
        measure.seq_leakage(dff_bench)


def test_pulse_width_passing_at_the_narrowest_is_an_error(dff_bench, monkeypatch):
    """An output that follows D whatever the clock's width: the search ends
    at its narrowest width, which is not a measured pulse width."""
    def run(body, probes, tstop, tmax=2e-12):
        n = 8000
        t = [tstop * k / (n - 1) for k in range(n)]
        # Q takes D's value (alternating 1, 0, ...) at every clock rise
        v = [dff_bench.c.vdd * (int((x - 0.5e-9) // measure.PERIOD) % 2 == 0) if x > 0.5e-9 else 0.0 for x in t]
        return {"time": t, "v(out)": v}
    monkeypatch.setattr(dff_bench, "run", run)
    with pytest.raises(spice.SimError, match="the narrowest tried"):
        measure.min_pulse_width(dff_bench, True)


def test_extraction_without_devices_is_an_error(tmp_path, build_dir):
    """An extraction of inv_x1 that lost its devices is refused before any
    job runs (it would have given a Liberty entry with no arcs)."""
    ext = tmp_path / "ext"
    ext.mkdir()
    src = spice.extracted_path("inv_x1", build_dir)
    ext.joinpath("inv_x1.spice").write_text("".join(ln for ln in open(src) if not ln[:1] in "xX"))
    for name in ("inv_x1.route",):
        shutil.copy(os.path.join(build_dir, name), tmp_path)
    with pytest.raises(spice.SimError, match="no devices, where cells/inv_x1.net has some"):
        char.characterise("typ", ["inv_x1"], str(tmp_path), 1)


def test_an_unparsed_row_of_ngspice_output_is_an_error(monkeypatch):
    """A row of out.txt that does not parse (a value missing, a word where a
    number goes) stops the run with its line, never leaves a hole in a
    waveform."""
    for bad, why in (("1e-9 0.5", "2 values under 3 names"), ("1e-9 0.5 oops", "could not convert")):
        out = "time v(a) v(b)\n0 0 0\n" + bad + "\n2e-9 1 1\n"
        monkeypatch.setattr(spice, "_ngspice", lambda deck, keep, files: ("", {"out.txt": out}))
        with pytest.raises(spice.SimError, match=rf"out.txt line 3: .*{why}"):
            spice.run_deck("* deck")
    good = "time v(a) v(b)\n0 0 0\n1e-9 0.5 0.6\n"
    monkeypatch.setattr(spice, "_ngspice", lambda deck, keep, files: ("", {"out.txt": good}))
    assert spice.run_deck("* deck")["v(b)"] == [0.0, 0.6]


def test_an_unnamed_extracted_node_is_an_error(tmp_path, build_dir, monkeypatch):
    """A node Magic leaves unnamed that no schematic device explains stops
    the extraction with its name, and no netlist is written; the same
    netlist without it extracts."""
    raw = ("* NGSPICE file created from inv_x1.ext\n.subckt inv_x1 A Y VDD VSS\n"
           "X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nX1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
           "{extra}.ends\n")
    out = tmp_path / "ext"
    out.mkdir()
    monkeypatch.setattr(extract, "run_magic", lambda *a, **k: raw.format(extra=""))
    assert extract.extract_cell("inv_x1", build_dir, str(out), "rc") == "inv_x1"
    (out / "inv_x1.spice").unlink()
    monkeypatch.setattr(extract, "run_magic", lambda *a, **k: raw.format(
        extra="X2 a_9_9# a_8_8# VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"))
    with pytest.raises(extract.ExtractError, match="nodes not matched to a schematic net: a_8_8# a_9_9#"):
        extract.extract_cell("inv_x1", build_dir, str(out), "rc")
    assert not any(out.iterdir())


def test_datasheet_refuses_a_missing_figure(tmp_path, monkeypatch, build_dir):
    """The datasheet writer stops, naming the cause, when reports/ftoggle.json
    is missing or `birdiv spacing` gives no measurement (a build without the
    cell's layout), instead of printing a dash."""
    import datasheet
    monkeypatch.setattr(datasheet, "FTOGGLE", str(tmp_path / "ftoggle.json"))
    with pytest.raises(datasheet.DatasheetError, match="ftoggle.json: no such file"):
        datasheet.fmax("tspc_tgl_x1")
    build = tmp_path / "build"
    (build / "tool").mkdir(parents=True)
    shutil.copy(os.path.join(build_dir, "tool", "birdiv"), build / "tool")
    with pytest.raises(datasheet.DatasheetError, match="tmr_tspc_tgl_x1: birdiv spacing gave no measurement"):
        datasheet.spacing("tmr_tspc_tgl_x1", str(build))
