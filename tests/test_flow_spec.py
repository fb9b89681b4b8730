"""spec/flow.toml (issue 12): the block flow's values in one place. The
repository's files agree with it (verify/flow_spec.py reports every
difference), one value changed by the smallest step in a copy of an SDC,
tech/sg13g2.corners, block/pnr.tcl or a Liberty file is reported as exactly
that difference, bad input is a one-line error naming file and line, and the
tools read the corners and SDCs as flow.toml says (sim/spice.py, OpenSTA)."""
import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

import flow_spec  # noqa: E402  (verify/, put on sys.path by conftest)
import spice  # noqa: E402

SCRIPT = os.path.join(REPO, "verify", "flow_spec.py")


@pytest.fixture(scope="module")
def spec():
    return flow_spec.load_spec()


def test_every_table_says_where_its_values_come_from(spec):
    tables = [("corners." + k, v) for k, v in spec["corners"].items()]
    tables += [(k, spec[k]) for k in ("extraction", "block", "sdc", "derate", "limits")]
    tables += [("sdc_files." + k, v) for k, v in spec["sdc_files"].items()]
    tables += [("limits.max_capacitance_pf", spec["limits"]["max_capacitance_pf"])]
    for name, t in tables:
        assert isinstance(t.get("source"), str) and t["source"].strip(), f"[{name}] has no source"


def test_repository_matches_flow_toml():
    diffs = flow_spec.compare()
    assert not diffs, "spec/flow.toml differs from the files that use it:\n" + "\n".join(map(str, diffs))


# One value changed in a copy, by the smallest step that still makes it a
# different value: (repository file, text, replacement, what, flow.toml, found).
# The difference is expected on the first line where the copy differs.
CHANGES = [
    ("tests/cases/prescaler89.sdc", "-period 0.4 ", "-period 0.41 ", "create_clock fin -period (ns)", 0.4, 0.41),
    ("block/demo89.sdc", "-period 0.4 ", "-period 0.41 ", "create_clock fin -period (ns)", 0.4, 0.41),
    ("block/demo89.sdc", "set_input_transition 0.03 ", "set_input_transition 0.031 ",
     "set_input_transition (ns)", 0.03, 0.031),
    ("tests/cases/prescaler89.sdc", "set_input_delay 0.05 ", "set_input_delay 0.051 ",
     "set_input_delay (ns)", 0.05, 0.051),
    ("tests/cases/prescaler89.sdc", "set_load 0.005 ", "set_load 0.0051 ", "set_load (pF)", 0.005, 0.0051),
    ("block/demo89.sdc", "-name fq2t -source [get_pins ut1t/Q] -divide_by 2",
     "-name fq2t -source [get_pins ut1t/Q] -divide_by 3", "generated clock fq2t -divide_by", 2, 3),
    ("tests/cases/prescaler89.sdc", "[get_ports {IN MC}]", "[get_ports {IN}]",
     "set_input_transition objects", "get_ports IN MC", "get_ports IN"),
    ("tech/sg13g2.corners", "mos_tt  1.20", "mos_tt  1.21", "corner typ VDD (V)", 1.2, 1.21),
    ("tech/sg13g2.corners", "1.08  125 ", "1.08  126 ", "corner slow temperature (C)", 125.0, 126.0),
    ("tech/sg13g2.corners", "corner slow  mos_ss", "corner slow  mos_sf", "corner slow model section",
     "mos_ss", "mos_sf"),
    ("block/pnr.tcl", "-congestion_iterations 50", "-congestion_iterations 51",
     "global_route -congestion_iterations", 50, 51),
    ("block/pnr.tcl", "set strap_w 0.80", "set strap_w 0.81", "strap width (um)", 0.8, 0.81),
    ("block/pnr.tcl", "BIRDIV_THREADS 2]", "BIRDIV_THREADS 3]", "threads (BIRDIV_THREADS default)", 2, 3),
    ("block/pnr.tcl", "$util + 0.05", "$util + 0.06", "global_placement -density", 0.7, 0.71),
    ("block/pnr.tcl", "-signal Metal3-Metal5", "-signal Metal2-Metal5",
     "routing layers (set_routing_layers -signal)", "Metal3-Metal5", "Metal2-Metal5"),
    ("block/pnr.tcl", "birdiv_typ_1p20V_25C.lib\"]\n", "birdiv_slow_1p08V_125C.lib\"]\n", "read_liberty",
     "liberty/birdiv_typ_1p20V_25C.lib", "liberty/birdiv_slow_1p08V_125C.lib"),
    ("liberty/birdiv_typ_1p20V_25C.lib", "default_max_transition : 0.5;", "default_max_transition : 0.51;",
     "default_max_transition (ns)", 0.5, 0.51),
    ("liberty/birdiv_slow_1p08V_125C.lib", "nom_voltage : 1.08;", "nom_voltage : 1.09;", "nom_voltage (V)",
     1.08, 1.09),
    ("liberty/birdiv_typ_1p20V_25C.lib", "max_capacitance : 0.4;", "max_capacitance : 0.41;",
     "buf_x8/X max_capacitance (pF)", 0.4, 0.41),
    ("liberty/birdiv_slow_1p08V_125C.lib", "max_capacitance : 0.03338;", "max_capacitance : 0.05;",
     "cqual_x1/CONQ max_capacitance (pF)", 0.03338, 0.05),   # one corner's own value
    # Settings that must stay absent, added: a derate, an SDC limit, an SDC
    # command or option the spec does not hold, wire RC and timing-driven
    # placement in pnr.tcl, the SDC read before the layout is made.
    ("tests/cases/prescaler89.sdc", "set_load 0.005 [all_outputs]\n",
     "set_load 0.005 [all_outputs]\nset_timing_derate -late 1.01\n", "set_timing_derate -late", 1.0, 1.01),
    ("block/demo89.sdc", "set_load 0.005 [all_outputs]\n",
     "set_load 0.005 [all_outputs]\nset_max_transition 0.3 [current_design]\n", "set_max_transition", "none", 0.3),
    ("block/demo89.sdc", "set_load 0.005 [all_outputs]\n",
     "set_load 0.005 [all_outputs]\nset_max_fanout 8 [current_design]\n", "set_max_fanout", "none", 8.0),
    ("tests/cases/prescaler89.sdc", "set_load 0.005 [all_outputs]\n",
     "set_load 0.005 [all_outputs]\nset_clock_uncertainty 0.01 [all_clocks]\n", "command", "none",
     "set_clock_uncertainty 0.01 [all_clocks]"),
    ("tests/cases/prescaler89.sdc", "set_input_delay 0.05 -clock fin", "set_input_delay -max 0.05 -clock fin",
     "set_input_delay option -max", "none", "-max"),
    ("block/pnr.tcl", "set_routing_layers -signal Metal3-Metal5\n",
     "set_routing_layers -signal Metal3-Metal5\nestimate_parasitics -placement\n", "wire RC", "none",
     "estimate_parasitics -placement"),
    ("block/pnr.tcl", "set_routing_layers -signal Metal3-Metal5\n",
     "set_routing_layers -signal Metal3-Metal5\nset_wire_rc -signal -layer Metal3\n", "wire RC", "none",
     "set_wire_rc -signal -layer Metal3"),
    ("block/pnr.tcl", "global_placement -density", "global_placement -timing_driven -density",
     "timing-driven step", False, "global_placement -timing_driven -density [expr {$util + 0.05}]"),
    ("block/pnr.tcl", "link_design $top\n", "link_design $top\nread_sdc [need \"$repo/block/$top.sdc\"]\n",
     "read_sdc after the layout is written", True, False),
]


def first_changed_line(a: str, b: str) -> int:
    for n, (x, y) in enumerate(zip(a.splitlines(), b.splitlines()), 1):
        if x != y:
            return n
    return min(len(a.splitlines()), len(b.splitlines())) + 1


def edited_copy(rel, old, new, tmp_path):
    """(text of the repository file rel, a copy in tmp_path with `old`
    replaced by `new`, the line of the edit)."""
    text = open(os.path.join(REPO, rel)).read()
    assert text.count(old) == 1, f"{rel}: {old!r} is not there exactly once"
    copy = tmp_path / os.path.basename(rel)
    changed = text.replace(old, new)
    copy.write_text(changed)
    return text, copy, first_changed_line(text, changed)


def same_difference(d, want) -> bool:
    return (d.file, d.line, d.what) == (want.file, want.line, want.what) \
        and flow_spec.same(d.spec, want.spec) and flow_spec.same(d.found, want.found)


@pytest.mark.parametrize("rel,old,new,what,want,found", CHANGES,
                         ids=[f"{c[0].split('/')[-1]}:{c[3]}" for c in CHANGES])
def test_one_changed_value_is_exactly_one_difference(rel, old, new, what, want, found, tmp_path):
    text = open(os.path.join(REPO, rel)).read()
    assert text.count(old) == 1, f"{rel}: {old!r} is not there exactly once"
    copy = tmp_path / os.path.basename(rel)
    copy.write_text(text)
    files = {rel: str(copy)}
    # The unchanged copy reads as the repository does; then only the edit differs.
    before = flow_spec.compare(files=files)
    assert [str(d).replace(str(copy), rel) for d in before] == [str(d) for d in flow_spec.compare()]
    changed = text.replace(old, new)
    copy.write_text(changed)
    after = flow_spec.compare(files=files)
    expected = flow_spec.Difference(str(copy), first_changed_line(text, changed), what, want, found)
    new_diffs = [d for d in after if d not in before]
    assert [d for d in before if d not in after] == [], after
    assert len(new_diffs) == 1 and same_difference(new_diffs[0], expected), \
        f"expected only: {expected}\ngot:\n" + "\n".join(map(str, new_diffs))


def test_a_removed_output_load_is_reported(tmp_path):
    rel = "tests/cases/prescaler89.sdc"
    text = open(os.path.join(REPO, rel)).read()
    copy = tmp_path / "prescaler89.sdc"
    copy.write_text("".join(ln for ln in text.splitlines(True) if not ln.startswith("set_load ")))
    before = flow_spec.compare()
    new = [d for d in flow_spec.compare(files={rel: str(copy)}) if str(d) not in map(str, before)]
    assert [str(d) for d in new] == [f"{copy}: set_load (pF): flow.toml 0.005, found absent"], new


def test_a_changed_flow_toml_value_is_reported_in_every_sdc(tmp_path):
    """The comparison runs both ways: the spec edited, the files not."""
    text = open(flow_spec.SPEC).read()
    assert text.count("period_ns = 0.4 ") == 1
    bad = tmp_path / "flow.toml"
    bad.write_text(text.replace("period_ns = 0.4 ", "period_ns = 0.41 "))
    before = {str(d) for d in flow_spec.compare()}
    new = sorted(str(d) for d in flow_spec.compare(spec_path=str(bad)) if str(d) not in before)
    sdcs = sorted(f["path"] for f in flow_spec.load_spec()["sdc_files"].values())
    lines = {p: next(n for n, ln in enumerate(open(os.path.join(REPO, p)), 1) if ln.startswith("create_clock"))
             for p in sdcs}
    assert new == [f"{p}:{lines[p]}: create_clock fin -period (ns): flow.toml 0.41, found 0.4" for p in sdcs]


# ---- bad input: one line naming the file (and the line) ----------------------

BAD = [
    ("block/demo89.sdc", "[get_ports MC]\n", "[get_ports MC\n", "unbalanced ["),
    ("block/demo89.sdc", "set_load 0.005 ", "set_load 0.005x ", "is not a number"),
    ("block/demo89.sdc", "set_load 0.005 ", "set_load -pinload 0.005 ", "unknown option -pinload"),
    ("tech/sg13g2.corners", "corner typ   mos_tt  1.20  25   typ_1p20V_25C",
     "corner typ   mos_tt  1.20  25", "expected: corner NAME SECTION VDD TEMP SUFFIX"),
    ("tech/sg13g2.corners", "mos_ss  1.08", "mos_ss  1.08V", "VDD '1.08V' is not a number"),
    ("liberty/birdiv_typ_1p20V_25C.lib", "default_max_transition : 0.5;", "default_max_transition : 0.5ns;",
     "is not a number"),
]


@pytest.mark.parametrize("rel,old,new,message", BAD, ids=[f"{b[0].split('/')[-1]}:{b[3]}" for b in BAD])
def test_an_unparsable_line_is_a_one_line_error(rel, old, new, message, tmp_path):
    _, copy, line = edited_copy(rel, old, new, tmp_path)
    with pytest.raises(flow_spec.FlowSpecError) as e:
        flow_spec.compare(files={rel: str(copy)})
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{copy}:{line}: ") and message in msg, msg


def test_a_missing_file_is_a_one_line_error(tmp_path):
    gone = tmp_path / "demo89.sdc"
    with pytest.raises(flow_spec.FlowSpecError) as e:
        flow_spec.compare(files={"block/demo89.sdc": str(gone)})
    assert str(e.value) == f"{gone}: no such file"


@pytest.mark.parametrize("old,new,message", [
    ("period_ns = 0.4 ", "period_ns = 0.4.1 ", "(at line "),        # tomllib's own message names the line
    ("period_ns = 0.4 ", "period_s = 0.4 ", "[sdc] has no period_ns"),
    ("period_ns = 0.4 ", "period_ns = \"0.4\" ", "[sdc] period_ns = '0.4': expected number"),
    # a per-corner max_capacitance without one of the corners
    ("cqual_x1 = { typ = 0.05, slow = 0.03338 }", "cqual_x1 = { typ = 0.05 }",
     "[limits.max_capacitance_pf] cqual_x1 = {'typ': 0.05}: expected a number or one per corner"),
])
def test_a_bad_flow_toml_is_a_one_line_error(old, new, message, tmp_path):
    text = open(flow_spec.SPEC).read()
    bad = tmp_path / "flow.toml"
    bad.write_text(text.replace(old, new))
    with pytest.raises(flow_spec.FlowSpecError) as e:
        flow_spec.compare(spec_path=str(bad))
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{bad}:") and message in msg, msg
    # every message names a line: tomllib's says "(at line N, column M)", ours "FILE:N:"
    assert "(at line " in msg or msg[len(str(bad)) + 1:].split(":")[0].isdigit(), msg


# ---- the script: machine-readable result, exit codes --------------------------

def test_script_reports_json_and_exit_codes(tmp_path):
    rel = "tech/sg13g2.corners"
    text = open(os.path.join(REPO, rel)).read()
    copy = tmp_path / "sg13g2.corners"
    copy.write_text(text.replace("mos_tt  1.20", "mos_tt  1.21"))
    base = subprocess.run([sys.executable, SCRIPT, "--json"], capture_output=True, text=True)
    p = subprocess.run([sys.executable, SCRIPT, "--json", "--file", f"{rel}={copy}"],
                       capture_output=True, text=True)
    assert p.returncode == 1 and p.stderr == "", p.stdout + p.stderr
    r, b = json.loads(p.stdout), json.loads(base.stdout)
    assert r["count"] == len(r["differences"]) == b["count"] + 1
    line = first_changed_line(text, copy.read_text())
    assert {"file": str(copy), "line": line, "what": "corner typ VDD (V)", "spec": 1.2, "found": 1.21} \
        in r["differences"]
    assert base.returncode == (1 if b["count"] else 0)
    t = subprocess.run([sys.executable, SCRIPT, "--file", f"{rel}={copy}"], capture_output=True, text=True)
    assert t.returncode == 1 and f"DIFF {copy}:{line}: corner typ VDD (V): flow.toml 1.2, found 1.21" in t.stdout
    assert t.stdout.splitlines()[-1] == f"flow spec: {r['count']} difference{'' if r['count'] == 1 else 's'}"
    gone = tmp_path / "none.corners"
    m = subprocess.run([sys.executable, SCRIPT, "--file", f"{rel}={gone}"], capture_output=True, text=True)
    assert m.returncode == 2 and m.stdout == "" and m.stderr == f"flow_spec: {gone}: no such file\n", m.stderr


# ---- the tools read what flow.toml says ---------------------------------------

def test_sim_reads_the_corners_flow_toml_holds(spec):
    """sim/spice.py's own reader of tech/sg13g2.corners (every bench, the
    Liberty, ftoggle) gives flow.toml's corners."""
    got = {n: (c.section, c.vdd, c.temp, f"liberty/birdiv_{c.suffix}.lib") for n, c in spice.corners().items()}
    want = {n: (c["model_section"], c["vdd_v"], c["temp_c"], c["liberty"]) for n, c in spec["corners"].items()}
    assert got == want


# The Verilog each SDC of [sdc_files] constrains (its key is the top module).
DESIGNS = {"prescaler89": ["block/prescaler89.v"], "demo89": ["block/prescaler89.v", "block/demo89.v"]}


def clock_periods(spec, key):
    """flow.toml's clock periods of one SDC: the input clock, and each
    generated clock its master's period times divide_by."""
    s = spec["sdc"]
    gens = spec["sdc_files"][key]["generated_clocks"]
    by_pin = {g["pin"].split()[-1]: g for g in gens}
    out = {s["clock"]: s["period_ns"]}

    def period(g):
        master = g["master"]
        if master == s["clock_source"]:
            return s["period_ns"] * g["divide_by"]
        return period(by_pin[master.split()[-1]]) * g["divide_by"]
    for g in gens:
        out[g["name"]] = period(g)
    return out


@pytest.mark.parametrize("key", sorted(DESIGNS))
def test_opensta_reads_each_sdc_as_flow_toml_says(key, spec):
    """OpenSTA reads the SDC on its design without a word, and its clocks have
    the periods flow.toml's period and divide ratios give."""
    assert set(DESIGNS) == set(spec["sdc_files"])
    sta = shutil.which("sta")
    if not sta:
        pytest.fail("sta (OpenSTA) not on PATH")
    lib = os.path.join(REPO, spec["corners"][spec["block"]["liberty_corner"]]["liberty"])
    script = f"read_liberty {lib}\n"
    script += "".join(f"read_verilog {os.path.join(REPO, v)}\n" for v in DESIGNS[key])
    script += f"link_design {key}\nread_sdc {os.path.join(REPO, spec['sdc_files'][key]['path'])}\n"
    script += "report_clock_properties\n"
    # -no_init: a user's ~/.sta must not change what OpenSTA reports. No time
    # limit: the outcome is the report, not its speed.
    p = subprocess.run([sta, "-no_init", "-no_splash", "-exit"], input=script, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "warning" not in out.lower() and "error" not in out.lower(), out
    got = {}
    for ln in out.splitlines():
        w = ln.split()
        if len(w) >= 4 and w[0] in clock_periods(spec, key):
            got[w[0]] = float(w[1])
    want = clock_periods(spec, key)
    assert set(got) == set(want), out
    for name, period in want.items():
        assert abs(got[name] - period) < 0.005, f"{name}: OpenSTA {got[name]} ns, flow.toml {period} ns\n{out}"


# The extraction every corner shares: changed once, reported for the
# extraction and for each corner that names it.
EXTRACTION = [
    ("extract/extract.py", 'default="rc"', 'default="c"',
     [("--mode default", "rc", "c")] + [(f"corner {c} extraction", "rc", "c") for c in ("typ", "slow")]),
    ("sim/spice.py", 'f.append("pre_layout=0")', 'f.append("pre_layout=1")',
     [(f"corner {c} pre_layout", 0, 1) for c in ("typ", "slow")]),
    ("Makefile", "$(BIRDIV) extract $(CELLS) --kit sg13g2_dfrbp_1",
     "$(BIRDIV) extract $(CELLS) --mode c --kit sg13g2_dfrbp_1", [("extraction --mode", "rc", "c")]),
]


@pytest.mark.parametrize("rel,old,new,expected", EXTRACTION, ids=[e[0] for e in EXTRACTION])
def test_a_changed_extraction_is_reported(rel, old, new, expected, tmp_path):
    _, copy, line = edited_copy(rel, old, new, tmp_path)
    before = {str(d) for d in flow_spec.compare()}
    new_diffs = [d for d in flow_spec.compare(files={rel: str(copy)}) if str(d) not in before]
    assert [(d.file, d.line, d.what, d.spec, d.found) for d in new_diffs] == \
        [(str(copy), line, *e) for e in expected], "\n".join(map(str, new_diffs))
