#!/usr/bin/env python3
"""Compare the block flow's values in spec/flow.toml with the files that use them.

usage: python3 verify/flow_spec.py [--spec FILE] [--repo DIR] [--file REL=PATH ...] [--json]
  --file REL=PATH  read PATH wherever the spec means the repository file REL
                   (a copy with one value changed shows that it is caught)
  --json           print {"spec", "count", "differences": [{file, line, what,
                   spec, found}, ...]} instead of text

Compared (issue 12): tech/sg13g2.corners and every corner's Liberty file
(name, nom_voltage, nom_temperature, operating conditions, the extraction its
header names, default_max_transition, default_max_capacitance, max_fanout,
every output pin's max_capacitance); the extraction the corners share
(extract/extract.py's --mode default, the Makefile's extract calls, the
pre_layout flag of sim/spice.py, the netlist char/char.py simulates);
block/pnr.tcl's settings; every SDC of [sdc_files]: the clock, generated
clocks, propagation, input delay, input transition, output load, derates and
set_max_* limits. An SDC command or option the spec does not describe is a
difference too.
Text: one line per difference, `DIFF <file>:<line>: <what>: flow.toml <x>,
found <y>`, then `flow spec: N differences`.
Exit 0 no difference, 1 differences, 2 bad input (one line naming the file
and line). Standard library only (Python >= 3.11 for tomllib)."""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import re
import sys
import tomllib

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(REPO, "spec", "flow.toml")
NONE = "none"      # in flow.toml: the setting is absent from its file
ABSENT = "absent"  # in a difference: the file does not have it


class FlowSpecError(Exception):
    """A bad input: a missing file, an unparsable line, a malformed spec."""


@dataclasses.dataclass(frozen=True)
class Difference:
    file: str            # as shown: repository-relative, or the path given
    line: int | None     # 1-based; None when the value is missing from the file
    what: str
    spec: object         # the value flow.toml holds ("none": must be absent)
    found: object        # the value in the file ("absent": not there)

    def __str__(self):
        at = f"{self.file}:{self.line}" if self.line else self.file
        return f"{at}: {self.what}: flow.toml {show(self.spec)}, found {show(self.found)}"


def show(v) -> str:
    if isinstance(v, bool):
        return str(v).lower()
    if isinstance(v, float):
        return format(v, "g")
    return str(v)


def same(a, b) -> bool:
    """Numbers equal to rounding (0.65 + 0.05 is 0.70), anything else exactly."""
    num = (int, float)
    if isinstance(a, num) and isinstance(b, num) and not isinstance(a, bool) and not isinstance(b, bool):
        return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)
    return a == b


# ------------------------------------------------------------------ files

class Files:
    """Repository-relative names -> paths to read (overrides for copies)."""

    def __init__(self, repo: str, overrides: dict[str, str] | None):
        self.repo = os.path.abspath(repo)
        self.over = {os.path.normpath(k): v for k, v in (overrides or {}).items()}

    def path(self, rel: str) -> str:
        return self.over.get(os.path.normpath(rel), os.path.join(self.repo, rel))

    def shown(self, rel: str) -> str:
        p = os.path.abspath(self.path(rel))
        return os.path.relpath(p, self.repo) if p.startswith(self.repo + os.sep) else self.path(rel)

    def lines(self, rel: str) -> list[str]:
        p = self.path(rel)
        if not os.path.isfile(p):
            raise FlowSpecError(f"{self.shown(rel)}: no such file")
        with open(p, encoding="utf-8", errors="replace") as f:
            return f.read().splitlines()


def number(word: str, where: str, what: str) -> float:
    try:
        return float(word)
    except ValueError:
        raise FlowSpecError(f"{where}: {what} '{word}' is not a number") from None


# ------------------------------------------------------------------ the spec

IS_NUM = "number"
IS_NUM_OR_NONE = "number or \"none\""
SCHEMA = {
    "corner": {"source": str, "model_section": str, "vdd_v": IS_NUM, "temp_c": IS_NUM, "liberty": str,
               "extraction": str, "netlists": str, "pre_layout": int},
    "extraction": {"source": str, "tool": str, "mode": str, "liberty_comment": str},
    "block": {"source": str, "script": str, "design": str, "liberty_corner": str, "sdc": str,
              "sdc_after_layout": bool, "utilisation": IS_NUM, "placement_density": IS_NUM,
              "timing_driven": bool, "routing_layers": str, "congestion_iterations": int,
              "strap_width_um": IS_NUM, "threads": int, "rc": str},
    "sdc": {"source": str, "clock": str, "clock_source": str, "period_ns": IS_NUM, "propagated": str,
            "input_delay_ns": IS_NUM, "input_delay_clock": str, "input_delay_objects": str,
            "input_transition_ns": IS_NUM, "input_transition_objects": str, "output_load_pf": IS_NUM,
            "output_load_objects": str},
    "sdc_file": {"source": str, "path": str, "generated_clocks": list},
    "generated_clock": {"name": str, "master": str, "pin": str, "divide_by": int},
    "derate": {"source": str, "early": IS_NUM, "late": IS_NUM},
    "limits": {"source": str, "max_transition_ns": IS_NUM, "default_max_capacitance": IS_NUM_OR_NONE,
               "max_fanout": IS_NUM_OR_NONE, "sdc_max_transition": IS_NUM_OR_NONE,
               "sdc_max_capacitance": IS_NUM_OR_NONE, "sdc_max_fanout": IS_NUM_OR_NONE,
               "max_capacitance_pf": dict},
}


def fits(v, kind) -> bool:
    isnum = isinstance(v, (int, float)) and not isinstance(v, bool)
    if kind == IS_NUM:
        return isnum
    if kind == IS_NUM_OR_NONE:
        return isnum or v == NONE
    if kind is int:
        return isinstance(v, int) and not isinstance(v, bool)
    return isinstance(v, kind)


def header_line(text: str, table: str) -> int | None:
    """Line of `[table]` in the TOML text (for error messages)."""
    for n, ln in enumerate(text.splitlines(), 1):
        if ln.strip() == f"[{table}]":
            return n
    return None


def check_table(path, text, name, table, kind):
    at = f"{path}:{header_line(text, name) or 1}"
    if not isinstance(table, dict):
        raise FlowSpecError(f"{at}: [{name}] is not a table")
    schema = SCHEMA[kind]
    for k, want in schema.items():
        if k not in table:
            raise FlowSpecError(f"{at}: [{name}] has no {k}")
        if not fits(table[k], want):
            raise FlowSpecError(f"{at}: [{name}] {k} = {table[k]!r}: expected {getattr(want, '__name__', want)}")
    extra = sorted(set(table) - set(schema))
    if extra:
        raise FlowSpecError(f"{at}: [{name}] has unknown key {extra[0]}")


def load_spec(path: str = SPEC) -> dict:
    if not os.path.isfile(path):
        raise FlowSpecError(f"{path}: no such file")
    text = open(path, encoding="utf-8").read()
    try:
        spec = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:   # its message names line and column
        raise FlowSpecError(f"{path}: {e}") from None
    top = {"corners", "extraction", "block", "sdc", "sdc_files", "derate", "limits"}
    missing, unknown = sorted(top - set(spec)), sorted(set(spec) - top)
    if missing:
        raise FlowSpecError(f"{path}:1: no [{missing[0]}] table")
    if unknown:
        raise FlowSpecError(f"{path}:{header_line(text, unknown[0]) or 1}: unknown table [{unknown[0]}]")
    if not spec["corners"]:
        raise FlowSpecError(f"{path}:1: [corners] names no corner")
    for name, c in spec["corners"].items():
        check_table(path, text, f"corners.{name}", c, "corner")
        if not re.fullmatch(r"liberty/birdiv_\w+\.lib", c["liberty"]):
            raise FlowSpecError(f"{path}:{header_line(text, f'corners.{name}')}: liberty {c['liberty']!r}: "
                                "expected liberty/birdiv_<suffix>.lib")
    for k in ("extraction", "block", "sdc", "derate", "limits"):
        check_table(path, text, k, spec[k], k)
    for name, f in spec["sdc_files"].items():
        check_table(path, text, f"sdc_files.{name}", f, "sdc_file")
        for g in f["generated_clocks"]:
            check_table(path, text, f"sdc_files.{name}", g, "generated_clock")
    if spec["block"]["liberty_corner"] not in spec["corners"]:
        raise FlowSpecError(f"{path}:{header_line(text, 'block')}: liberty_corner "
                            f"{spec['block']['liberty_corner']!r} is not a corner")
    if spec["block"]["rc"] != NONE:
        # Only the absence of wire RC can be checked against pnr.tcl today.
        raise FlowSpecError(f"{path}:{header_line(text, 'block')}: rc = {spec['block']['rc']!r}: "
                            "only \"none\" is checked (add its check to verify/flow_spec.py)")
    caps = spec["limits"]["max_capacitance_pf"]
    at = f"{path}:{header_line(text, 'limits.max_capacitance_pf') or 1}"
    if not isinstance(caps.get("source"), str):
        raise FlowSpecError(f"{at}: [limits.max_capacitance_pf] has no source")
    for cell, v in caps.items():
        # one number for every corner, or a table of one number per corner
        per_corner = isinstance(v, dict) and set(v) == set(spec["corners"]) and all(fits(x, IS_NUM) for x in v.values())
        if cell != "source" and not fits(v, IS_NUM) and not per_corner:
            raise FlowSpecError(f"{at}: [limits.max_capacitance_pf] {cell} = {v!r}: expected a number "
                                f"or one per corner ({', '.join(spec['corners'])})")
    return spec


# ------------------------------------------------------------------ corners

def parse_corners(files: Files, rel: str) -> dict[str, tuple[int, str, float, float, str]]:
    """name -> (line, section, vdd, temp, suffix); the format sim/spice.py reads."""
    out = {}
    for n, raw in enumerate(files.lines(rel), 1):
        w = raw.split("#", 1)[0].split()
        if not w:
            continue
        where = f"{files.shown(rel)}:{n}"
        if w[0] != "corner" or len(w) != 6:
            raise FlowSpecError(f"{where}: expected: corner NAME SECTION VDD TEMP SUFFIX")
        if w[1] in out:
            raise FlowSpecError(f"{where}: corner {w[1]} again (first on line {out[w[1]][0]})")
        out[w[1]] = (n, w[2], number(w[3], where, "VDD"), number(w[4], where, "TEMP"), w[5])
    return out


def lib_suffix(liberty: str) -> str:
    return os.path.basename(liberty)[len("birdiv_"):-len(".lib")]


def compare_corners(spec, files: Files) -> list[Difference]:
    rel = "tech/sg13g2.corners"
    found = parse_corners(files, rel)
    f = files.shown(rel)
    diffs = []
    for name, c in spec["corners"].items():
        if name not in found:
            diffs.append(Difference(f, None, f"corner {name}", "present", ABSENT))
            continue
        n, section, vdd, temp, suffix = found[name]
        for what, want, got in ((f"corner {name} model section", c["model_section"], section),
                                (f"corner {name} VDD (V)", c["vdd_v"], vdd),
                                (f"corner {name} temperature (C)", c["temp_c"], temp),
                                (f"corner {name} Liberty suffix", lib_suffix(c["liberty"]), suffix)):
            if not same(want, got):
                diffs.append(Difference(f, n, what, want, got))
    for name, (n, *_) in found.items():
        if name not in spec["corners"]:
            diffs.append(Difference(f, n, f"corner {name}", NONE, "present"))
    return diffs


# ------------------------------------------------------------------ Liberty

LIB_ATTR = re.compile(r"^\s*(\w+)\s*:\s*(.*?)\s*;\s*$")


def compare_liberty(spec, files: Files, corner: str, c: dict) -> list[Difference]:
    rel = c["liberty"]
    lines = files.lines(rel)
    f = files.shown(rel)
    lim = spec["limits"]
    caps = {k: v[corner] if isinstance(v, dict) else v for k, v in lim["max_capacitance_pf"].items() if k != "source"}
    diffs = []
    head = {}                  # library-level attribute -> (line, value text)
    pins = {}                  # (cell, pin) -> {attribute: (line, value text)}
    libname = comment = opcond = None
    cell = pin = None
    depth = cell_depth = pin_depth = 0
    for n, raw in enumerate(lines, 1):
        s = raw.strip()
        m = re.match(r"library\s*\((\w+)\)", s)
        if m:
            libname = (n, m.group(1))
        m = re.match(r"cell\s*\((\w+)\)", s)
        if m:
            cell, pin, cell_depth = m.group(1), None, depth
        m = re.match(r"pin\s*\((\w+)\)", s)
        if m and cell:
            pin, pin_depth = m.group(1), depth
            pins[(cell, pin)] = {}
        if s.startswith("process :") and "temperature" in s:
            opcond = n, dict(re.findall(r"(\w+)\s*:\s*([^;]+);", s))
        m = LIB_ATTR.match(raw)
        if m:
            key, val = m.group(1), m.group(2)
            if cell is None and depth == 1:
                head[key] = (n, val)
                if key == "comment":
                    comment = (n, val)
            elif pin is not None and depth == pin_depth + 1:   # the pin's own attributes
                pins[(cell, pin)][key] = (n, val)
        depth += raw.count("{") - raw.count("}")
        if pin is not None and depth <= pin_depth:
            pin = None
        if cell is not None and depth <= cell_depth:
            cell = pin = None
    if depth != 0:
        raise FlowSpecError(f"{f}:{len(lines)}: braces do not balance")

    def num(n, v, what):
        return number(v, f"{f}:{n}", what)

    want_name = os.path.basename(rel)[:-len(".lib")]
    if libname is None:
        raise FlowSpecError(f"{f}:1: no library group")
    if libname[1] != want_name:
        diffs.append(Difference(f, libname[0], "library name", want_name, libname[1]))
    mode = re.search(r"Magic extraction \(([^)]*)\)", comment[1]) if comment else None
    if not mode:
        diffs.append(Difference(f, comment[0] if comment else None, "extraction named in the comment",
                                spec["extraction"]["liberty_comment"], ABSENT))
    elif mode.group(1) != spec["extraction"]["liberty_comment"]:
        diffs.append(Difference(f, comment[0], "extraction named in the comment",
                                spec["extraction"]["liberty_comment"], mode.group(1)))
    for key, want, what in (("nom_voltage", c["vdd_v"], "nom_voltage (V)"),
                            ("nom_temperature", c["temp_c"], "nom_temperature (C)"),
                            ("default_max_transition", lim["max_transition_ns"], "default_max_transition (ns)"),
                            ("default_max_capacitance", lim["default_max_capacitance"], "default_max_capacitance (pF)"),
                            ("default_max_fanout", lim["max_fanout"], "default_max_fanout")):
        if key not in head:
            if want != NONE:
                diffs.append(Difference(f, None, what, want, ABSENT))
            continue
        n, v = head[key]
        got = num(n, v, key)
        if want == NONE or not same(want, got):
            diffs.append(Difference(f, n, what, want, got))
    if opcond is None:
        diffs.append(Difference(f, None, "operating_conditions", f"{show(c['vdd_v'])} V {show(c['temp_c'])} C", ABSENT))
    else:
        n, oc = opcond
        for key, want in (("voltage", c["vdd_v"]), ("temperature", c["temp_c"])):
            got = num(n, oc.get(key, ""), f"operating_conditions {key}")
            if not same(want, got):
                diffs.append(Difference(f, n, f"operating_conditions {key}", want, got))
    out_cells = set()
    for (cl, p), attrs in pins.items():
        for key, want in (("max_transition", NONE), ("max_fanout", lim["max_fanout"])):
            if key in attrs:
                n, v = attrs[key]
                got = num(n, v, key)
                if want == NONE or not same(want, got):
                    diffs.append(Difference(f, n, f"{cl}/{p} {key}", want, got))
        if attrs.get("direction", (0, ""))[1] != "output":
            continue
        out_cells.add(cl)
        want = caps.get(cl, ABSENT)
        if "max_capacitance" not in attrs:
            diffs.append(Difference(f, None, f"{cl}/{p} max_capacitance (pF)", want, ABSENT))
            continue
        n, v = attrs["max_capacitance"]
        got = num(n, v, "max_capacitance")
        if not same(want, got):
            diffs.append(Difference(f, n, f"{cl}/{p} max_capacitance (pF)", want, got))
    for cl in sorted(set(caps) - out_cells):
        diffs.append(Difference(f, None, f"{cl} output max_capacitance (pF)", caps[cl], ABSENT))
    return diffs


# ------------------------------------------------------------------ extraction

def compare_extraction(spec, files: Files) -> list[Difference]:
    diffs = []
    ex = spec["extraction"]
    # extract/extract.py: the --mode default is what `birdiv extract` runs
    rel = "extract/extract.py"
    f = files.shown(rel)
    mode = None
    for n, ln in enumerate(files.lines(rel), 1):
        m = re.search(r"""add_argument\(\s*["']--mode["'].*default\s*=\s*["'](\w+)["']""", ln)
        if m:
            mode = (n, m.group(1))
    if mode is None:
        diffs.append(Difference(f, None, "--mode default", ex["mode"], ABSENT))
    else:
        if ex["mode"] != mode[1]:
            diffs.append(Difference(f, mode[0], "--mode default", ex["mode"], mode[1]))
        for name, c in spec["corners"].items():
            if c["extraction"] != mode[1]:
                diffs.append(Difference(f, mode[0], f"corner {name} extraction", c["extraction"], mode[1]))
    # the Makefile's extraction calls run that default (or name the same mode)
    rel = "Makefile"
    f = files.shown(rel)
    calls = 0
    for n, ln in enumerate(files.lines(rel), 1):
        if ln.lstrip().startswith("#") or not re.search(r"\$\(BIRDIV\)\s+extract\b|extract/extract\.py\s", ln):
            continue
        calls += 1
        m = re.search(r"--mode[= ]\s*(\S+)", ln)
        if m and m.group(1) != ex["mode"]:
            diffs.append(Difference(f, n, "extraction --mode", ex["mode"], m.group(1)))
    if not calls:
        diffs.append(Difference(f, None, "extraction call", "birdiv extract", ABSENT))
    # sim/spice.py: the model flag on every extracted device
    rel = "sim/spice.py"
    f = files.shown(rel)
    flags = [(n, int(m.group(1))) for n, ln in enumerate(files.lines(rel), 1)
             for m in re.finditer(r"""["']pre_layout=(\d+)["']""", ln)]
    for name, c in spec["corners"].items():
        if not flags:
            diffs.append(Difference(f, None, f"corner {name} pre_layout", c["pre_layout"], ABSENT))
        for n, v in flags:
            if v != c["pre_layout"]:
                diffs.append(Difference(f, n, f"corner {name} pre_layout", c["pre_layout"], v))
    # char/char.py simulates spice.extracted_path(cell, build): build/ext at
    # every corner (the corner is no argument of the netlist it picks). Where
    # that is, sim/spice.py itself says.
    rel = "char/char.py"
    f = files.shown(rel)
    picks = [(n, m.group(1)) for n, ln in enumerate(files.lines(rel), 1)
             for m in re.finditer(r"spice\.extracted_path\(([^)]*)\)", ln)]
    where = extraction_dir()
    for name, c in spec["corners"].items():
        if not picks:
            diffs.append(Difference(f, None, f"corner {name} netlists", c["netlists"], ABSENT))
        for n, args in picks:
            got = f"{where} (per corner)" if "corner" in args else where
            if c["netlists"] != got:
                diffs.append(Difference(f, n, f"corner {name} netlists", c["netlists"], got))
    return diffs


def extraction_dir() -> str:
    """The folder of the extracted netlists, from sim/spice.py's extracted_path
    (the function every bench and the characterisation call), relative to the
    repository."""
    sim = os.path.join(REPO, "sim")
    if sim not in sys.path:
        sys.path.insert(0, sim)
    import spice  # noqa: E402  (the repository's own ngspice engine, standard library only)
    return os.path.relpath(os.path.dirname(spice.extracted_path("cell")), REPO)


# ------------------------------------------------------------------ Tcl text

def tcl_commands(files: Files, rel: str) -> list[tuple[int, str]]:
    """(line, command text): comments dropped, continuation lines joined."""
    out, buf, start = [], "", 0
    for n, raw in enumerate(files.lines(rel), 1):
        s = raw.strip()
        if not buf:
            if not s or s.startswith("#"):
                continue
            start = n
        if s.endswith("\\"):
            buf += s[:-1] + " "
            continue
        text = buf + s
        buf = ""
        text = re.split(r";\s*#", text, maxsplit=1)[0].strip()   # a trailing ;# comment
        out.append((start, text))
    if buf:
        raise FlowSpecError(f"{files.shown(rel)}:{start}: continuation line at the end of the file")
    return out


def tcl_words(text: str, where: str) -> list[str]:
    """Top-level words of one Tcl command; [..], {..} and ".." stay one word."""
    words, i, n = [], 0, len(text)
    pairs = {"[": "]", "{": "}"}
    while i < n:
        c = text[i]
        if c.isspace():
            i += 1
            continue
        if c == ";":
            raise FlowSpecError(f"{where}: more than one command on the line")
        j = i
        if c in pairs:
            depth = 0
            while j < n:
                if text[j] == c:
                    depth += 1
                elif text[j] == pairs[c]:
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if j >= n:
                raise FlowSpecError(f"{where}: unbalanced {c}")
            j += 1
        elif c == '"':
            j = text.find('"', i + 1)
            if j < 0:
                raise FlowSpecError(f"{where}: unbalanced \"")
            j += 1
        else:
            while j < n and not text[j].isspace():
                if text[j] in "[]{}\";":
                    raise FlowSpecError(f"{where}: cannot read '{text[i:].split()[0]}'")
                j += 1
        if j < n and not text[j].isspace():
            raise FlowSpecError(f"{where}: cannot read '{text[i:j + 1]}'")
        words.append(text[i:j])
        i = j
    return words


# ------------------------------------------------------------------ pnr.tcl

RC_COMMANDS = ("set_wire_rc", "set_layer_rc", "estimate_parasitics", "read_spef", "extract_parasitics",
               "define_process_corner")
TIMING_DRIVEN = ("repair_timing", "repair_design", "repair_clock_nets")


def tcl_path(word: str, env: dict[str, str]) -> str:
    """`[need "$repo/liberty/x.lib"]` -> liberty/x.lib (variables substituted)."""
    m = re.fullmatch(r'\[need\s+"([^"]+)"\]|"([^"]+)"|(\S+)', word)
    p = next(g for g in m.groups() if g is not None)
    p = re.sub(r"\$(\w+)", lambda v: env.get(v.group(1), v.group(0)), p)
    return p.lstrip("/")


def compare_pnr(spec, files: Files) -> list[Difference]:
    b = spec["block"]
    rel = b["script"]
    f = files.shown(rel)
    cmds = tcl_commands(files, rel)
    diffs = []

    def setting(pattern, what, want, convert=float):
        hits = [(n, m) for n, t in cmds for m in [re.match(pattern, t)] if m]
        if not hits:
            diffs.append(Difference(f, None, what, want, ABSENT))
            return None
        for n, m in hits:
            try:
                got = convert(m.group(1))
            except ValueError:
                got = m.group(1)
            if not same(want, got):
                diffs.append(Difference(f, n, what, want, got))
        return hits[-1][1].group(1)

    top = setting(r"set\s+top\s+(\S+)$", "design (set top)", b["design"], str)
    setting(r"set\s+threads\s+\[env_or\s+BIRDIV_THREADS\s+(\S+)\]$", "threads (BIRDIV_THREADS default)",
            b["threads"], int)
    util = setting(r"set\s+util\s+\[env_or\s+BIRDIV_UTIL\s+(\S+)\]$", "utilisation (BIRDIV_UTIL default)",
                   b["utilisation"])
    setting(r"set\s+strap_w\s+(\S+)$", "strap width (um)", b["strap_width_um"])
    setting(r"set_routing_layers\b.*-signal\s+(\S+)", "routing layers (set_routing_layers -signal)",
            b["routing_layers"], str)
    setting(r"global_route\b.*-congestion_iterations\s+(\S+)", "global_route -congestion_iterations",
            b["congestion_iterations"], int)
    # placement density: a number, or the utilisation plus a margin
    gp = [(n, t) for n, t in cmds if t.startswith("global_placement")]
    if not gp:
        diffs.append(Difference(f, None, "global_placement -density", b["placement_density"], ABSENT))
    for n, t in gp:
        m = re.search(r"-density\s+(?:\[expr\s+\{\s*\$util\s*\+\s*([\d.]+)\s*\}\]|([\d.]+))", t)
        if not m:
            got = ABSENT
        elif m.group(1) is not None:
            got = (number(util, f"{f}:{n}", "BIRDIV_UTIL default") if util else math.nan) + float(m.group(1))
        else:
            got = float(m.group(2))
        if not same(b["placement_density"], got):
            diffs.append(Difference(f, n, "global_placement -density", b["placement_density"], got))
    # nothing timing-driven
    for n, t in cmds:
        w = t.split()[0]
        if "-timing_driven" in t.split() or w in TIMING_DRIVEN:
            if not b["timing_driven"]:
                diffs.append(Difference(f, n, "timing-driven step", False, t))
        # no wire RC
        if w in RC_COMMANDS:
            diffs.append(Difference(f, n, "wire RC", b["rc"], t))
    if b["timing_driven"] and not any("-timing_driven" in t.split() for _, t in gp):
        diffs.append(Difference(f, None, "timing-driven placement", True, ABSENT))
    # the Liberty and the SDC it reads
    env = {"repo": "", "top": top or "", "build": "build"}
    want_lib = spec["corners"][b["liberty_corner"]]["liberty"]
    libs = [(n, tcl_path(t.split(None, 1)[1], env)) for n, t in cmds if t.startswith("read_liberty ")]
    if not libs:
        diffs.append(Difference(f, None, "read_liberty", want_lib, ABSENT))
    for n, p in libs:
        if p != want_lib:
            diffs.append(Difference(f, n, "read_liberty", want_lib, p))
    sdcs = [(n, tcl_path(t.split(None, 1)[1], env)) for n, t in cmds if t.startswith("read_sdc ")]
    if not sdcs:
        diffs.append(Difference(f, None, "read_sdc", b["sdc"], ABSENT))
    for n, p in sdcs:
        if p != b["sdc"]:
            diffs.append(Difference(f, n, "read_sdc", b["sdc"], p))
    writes = [n for n, t in cmds if t.split()[0] in ("write_def", "write_verilog", "write_db")]
    for n, _ in sdcs:
        after = bool(writes) and n > max(writes)
        if after != b["sdc_after_layout"]:
            diffs.append(Difference(f, n, "read_sdc after the layout is written", b["sdc_after_layout"], after))
    return diffs


# ------------------------------------------------------------------ SDC

@dataclasses.dataclass
class Cmd:
    line: int
    name: str
    opts: dict          # option -> value word (or True)
    args: list          # positional words
    text: str


# command -> (options taking a value, flag options) it may carry. Options the
# spec has no value for are reported as differences (see OPTS_IN_SPEC).
SDC_SYNTAX = {
    "create_clock": ({"-name", "-period", "-waveform"}, {"-add"}),
    "create_generated_clock": ({"-name", "-source", "-divide_by", "-multiply_by", "-edges", "-edge_shift",
                                "-duty_cycle", "-master_clock"}, {"-invert", "-add", "-combinational"}),
    "set_propagated_clock": (set(), set()),
    "set_input_delay": ({"-clock", "-reference_pin"}, {"-clock_fall", "-level_sensitive", "-rise", "-fall", "-max",
                                                       "-min", "-add_delay", "-network_latency_included",
                                                       "-source_latency_included"}),
    "set_input_transition": ({"-clock"}, {"-rise", "-fall", "-max", "-min", "-clock_fall"}),
    "set_load": (set(), {"-min", "-max", "-rise", "-fall", "-subtract_pin_load", "-pin_load", "-wire_load"}),
    "set_timing_derate": (set(), {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay",
                                  "-cell_check", "-net_delay"}),
    "set_max_transition": (set(), {"-clock_path", "-data_path", "-rise", "-fall"}),
    "set_max_capacitance": (set(), set()),
    "set_max_fanout": (set(), set()),
}
OPTS_IN_SPEC = {
    "create_clock": {"-name", "-period"},
    "create_generated_clock": {"-name", "-source", "-divide_by"},
    "set_input_delay": {"-clock"},
    # a derate's scope flags do not change its value, which is compared
    "set_timing_derate": {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-cell_check",
                          "-net_delay"},
}


def parse_sdc(files: Files, rel: str) -> list[Cmd]:
    f = files.shown(rel)
    out = []
    for n, text in tcl_commands(files, rel):
        where = f"{f}:{n}"
        words = tcl_words(text, where)
        name, rest = words[0], words[1:]
        if name not in SDC_SYNTAX:
            out.append(Cmd(n, name, {}, rest, text))     # reported as a command the spec does not hold
            continue
        valued, flags = SDC_SYNTAX[name]
        opts, args, i = {}, [], 0
        while i < len(rest):
            w = rest[i]
            if w in valued:
                if i + 1 >= len(rest):
                    raise FlowSpecError(f"{where}: {name} {w} has no value")
                opts[w] = rest[i + 1]
                i += 2
            elif w in flags:
                opts[w] = True
                i += 1
            elif w.startswith("-") and not re.fullmatch(r"-[\d.]+(e-?\d+)?", w):
                raise FlowSpecError(f"{where}: {name}: unknown option {w}")
            else:
                args.append(w)
                i += 1
        out.append(Cmd(n, name, opts, args, text))
    return out


def sdc_object(word: str, where: str) -> str:
    """[get_ports {IN MC}] -> 'get_ports IN MC' (names sorted); [all_outputs] -> 'all_outputs'."""
    if not (word.startswith("[") and word.endswith("]")):
        return word
    inner = tcl_words(word[1:-1], where)
    names = []
    for w in inner[1:]:
        names += tcl_words(w[1:-1], where) if w.startswith("{") else [w]
    opts = [w for w in names if w.startswith("-")]
    return " ".join([inner[0]] + opts + sorted(w for w in names if not w.startswith("-")))


def compare_sdc(spec, files: Files, key: str) -> list[Difference]:
    sf = spec["sdc_files"][key]
    s = spec["sdc"]
    lim = spec["limits"]
    rel = sf["path"]
    f = files.shown(rel)
    cmds = parse_sdc(files, rel)
    diffs = []

    def at(c):
        return f"{f}:{c.line}"

    def value(c, i=0):
        if len(c.args) <= i:
            raise FlowSpecError(f"{at(c)}: {c.name} has no value")
        return number(c.args[i], at(c), c.name)

    def objects(c, i):
        if len(c.args) != i + 1:
            raise FlowSpecError(f"{at(c)}: {c.name}: expected {i + 1} argument(s), found {len(c.args)}")
        return sdc_object(c.args[i], at(c))

    def check(c, what, want, got):
        if not same(want, got):
            diffs.append(Difference(f, c.line, what, want, got))

    by = {}
    for c in cmds:
        by.setdefault(c.name, []).append(c)
        if c.name not in SDC_SYNTAX:
            diffs.append(Difference(f, c.line, "command", NONE, c.text))
            continue
        for o in sorted(set(c.opts) - OPTS_IN_SPEC.get(c.name, set())):
            diffs.append(Difference(f, c.line, f"{c.name} option {o}", NONE,
                                    o if c.opts[o] is True else f"{o} {c.opts[o]}"))

    def one(name, what, want):
        """The single command `name`; extra or missing ones are differences."""
        cs = by.get(name, [])
        if not cs:
            diffs.append(Difference(f, None, what, want, ABSENT))
        for c in cs[1:]:
            diffs.append(Difference(f, c.line, f"another {name}", NONE, c.text))
        return cs[0] if cs else None

    c = one("create_clock", "create_clock", s["clock"])
    if c:
        name = c.opts.get("-name", ABSENT)
        check(c, "create_clock -name", s["clock"], name)
        period = number(c.opts["-period"], at(c), "-period") if "-period" in c.opts else ABSENT
        check(c, f"create_clock {name} -period (ns)", s["period_ns"], period)
        check(c, f"create_clock {name} source", s["clock_source"], objects(c, 0) if c.args else ABSENT)
    gens = {g["name"]: g for g in sf["generated_clocks"]}
    seen = set()
    for c in by.get("create_generated_clock", []):
        name = c.opts.get("-name", ABSENT)
        g = gens.get(name)
        if g is None or name in seen:
            diffs.append(Difference(f, c.line, "generated clock", NONE, name))
            continue
        seen.add(name)
        check(c, f"generated clock {name} -source", g["master"],
              sdc_object(c.opts["-source"], at(c)) if "-source" in c.opts else ABSENT)
        div = c.opts.get("-divide_by")
        if div is not None:
            div = number(div, at(c), "-divide_by")
            div = int(div) if div == int(div) else div
        check(c, f"generated clock {name} -divide_by", g["divide_by"], ABSENT if div is None else div)
        check(c, f"generated clock {name} pin", g["pin"], objects(c, 0) if c.args else ABSENT)
    for name in gens:
        if name not in seen:
            diffs.append(Difference(f, None, f"generated clock {name}", gens[name]["pin"], ABSENT))
    cs = by.get("set_propagated_clock", [])
    if s["propagated"] != NONE and not cs:
        diffs.append(Difference(f, None, "set_propagated_clock", s["propagated"], ABSENT))
    for c in cs:
        check(c, "set_propagated_clock", s["propagated"], objects(c, 0))
    c = one("set_input_delay", "set_input_delay (ns)", s["input_delay_ns"])
    if c:
        check(c, "set_input_delay (ns)", s["input_delay_ns"], value(c))
        check(c, "set_input_delay -clock", s["input_delay_clock"], c.opts.get("-clock", ABSENT))
        check(c, "set_input_delay objects", s["input_delay_objects"], objects(c, 1))
    c = one("set_input_transition", "set_input_transition (ns)", s["input_transition_ns"])
    if c:
        check(c, "set_input_transition (ns)", s["input_transition_ns"], value(c))
        check(c, "set_input_transition objects", s["input_transition_objects"], objects(c, 1))
    c = one("set_load", "set_load (pF)", s["output_load_pf"])
    if c:
        check(c, "set_load (pF)", s["output_load_pf"], value(c))
        check(c, "set_load objects", s["output_load_objects"], objects(c, 1))
    # derates: none, or each equal to flow.toml's early / late
    for c in by.get("set_timing_derate", []):
        sides = [k for k in ("early", "late") if f"-{k}" in c.opts] or ["early", "late"]
        for k in sides:
            check(c, f"set_timing_derate -{k}", spec["derate"][k], value(c))
        if len(c.args) > 1:
            diffs.append(Difference(f, c.line, "set_timing_derate objects", NONE, " ".join(c.args[1:])))
    # design-rule limits set in the SDC
    for name, key in (("set_max_transition", "sdc_max_transition"), ("set_max_capacitance", "sdc_max_capacitance"),
                      ("set_max_fanout", "sdc_max_fanout")):
        cs = by.get(name, [])
        if lim[key] != NONE and not cs:
            diffs.append(Difference(f, None, name, lim[key], ABSENT))
        for c in cs:
            got = value(c)
            if lim[key] == NONE or not same(lim[key], got):
                diffs.append(Difference(f, c.line, name, lim[key], got))
    return diffs


# ------------------------------------------------------------------ all

def compare(spec_path: str = SPEC, repo: str = REPO, files: dict[str, str] | None = None) -> list[Difference]:
    """Every difference between spec_path and the repository's files; files
    maps a repository-relative name to the path to read instead (a copy)."""
    spec = load_spec(spec_path)
    fs = Files(repo, files)
    diffs = compare_corners(spec, fs)
    for name, c in spec["corners"].items():
        diffs += compare_liberty(spec, fs, name, c)
    diffs += compare_extraction(spec, fs)
    diffs += compare_pnr(spec, fs)
    for key in spec["sdc_files"]:
        diffs += compare_sdc(spec, fs, key)
    return diffs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=SPEC)
    ap.add_argument("--repo", default=REPO)
    ap.add_argument("--file", action="append", default=[], metavar="REL=PATH")
    ap.add_argument("--json", action="store_true")
    a = ap.parse_args(argv)
    over = {}
    for item in a.file:
        if "=" not in item:
            print(f"flow_spec: --file {item}: expected REL=PATH", file=sys.stderr)
            return 2
        rel, path = item.split("=", 1)
        over[rel] = path
    try:
        diffs = compare(a.spec, a.repo, over)
    except FlowSpecError as e:
        print(f"flow_spec: {e}", file=sys.stderr)
        return 2
    if a.json:
        print(json.dumps({"spec": a.spec, "count": len(diffs),
                          "differences": [dataclasses.asdict(d) for d in diffs]}, indent=1))
    else:
        for d in diffs:
            print(f"DIFF {d}")
        print(f"flow spec: {len(diffs)} difference{'' if len(diffs) == 1 else 's'}")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
