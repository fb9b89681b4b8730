"""The ngspice engine every Birdiv bench shares (function checks, Liberty
characterisation, ftoggle, fault injection).

Python 3.11 standard library only.
  * Corners come from tech/sg13g2.corners (model section, VDD, temperature).
  * A cell's netlist is either its hand-written schematic (cells/<cell>.net,
    `M... sg13_lv_nmos` lines rewritten as `XM...` calls: the kit's devices
    are subcircuits) or its Magic extraction (build/ext/<cell>.spice, written
    by extract/extract.py), whose devices get `pre_layout=0` so the model does
    not add estimated layout parasitics on top of the extracted ones.
  * run_deck() runs `ngspice -b` in a fresh temporary directory with the
    kit's .spiceinit (it loads the OSDI models) and returns the `wrdata`
    columns; run_measures() returns `.meas` results instead.
  * engine_fingerprint() names everything outside a deck that changes what a
    run returns (ngspice version, .spiceinit, OSDI and model files), for
    caches of simulation results (inject/inject.py).
"""
from __future__ import annotations

import bisect
import dataclasses
import os
import re
import shutil
import hashlib
import subprocess
import tempfile
import threading

from textfile import spice_lines

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"  # the kit these cells are for (the shell may export another PDK)
NGSPICE = os.environ.get("NGSPICE", "ngspice")
CORNERS_FILE = os.path.join(REPO, "tech", "sg13g2.corners")
MODEL_LIB = "cornerMOSlv.lib"  # the one model library every deck loads (header())


class SimError(RuntimeError):
    """ngspice failed, produced no data, or a bench input is wrong."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str      # cornerMOSlv.lib section, e.g. mos_tt
    vdd: float
    temp: float
    suffix: str       # Liberty file suffix, e.g. typ_1p20V_25C

    @property
    def hi(self):     # a settled logic 1 is above this
        return 0.9 * self.vdd

    @property
    def lo(self):
        return 0.1 * self.vdd

    @property
    def mid(self):
        return 0.5 * self.vdd

    def logic(self, x: float) -> int | None:
        return 1 if x > self.hi else 0 if x < self.lo else None


def corners(path: str = CORNERS_FILE) -> dict[str, Corner]:
    out = {}
    for n, raw in enumerate(open(path), 1):
        w = raw.split("#", 1)[0].split()
        if not w:
            continue
        if w[0] != "corner" or len(w) != 6:
            raise SimError(f"{path}:{n}: expected: corner NAME SECTION VDD TEMP SUFFIX")
        out[w[1]] = Corner(w[1], w[2], float(w[3]), float(w[4]), w[5])
    return out


def corner(name: str) -> Corner:
    cs = corners()
    if name not in cs:
        raise SimError(f"unknown corner '{name}' (known: {', '.join(cs)}; see {CORNERS_FILE})")
    return cs[name]


# ---------------------------------------------------------------- netlists

def schematic_path(cell: str, cells_dir: str | None = None) -> str:
    return os.path.join(cells_dir or os.path.join(REPO, "cells"), f"{cell}.net")


def extracted_path(cell: str, build: str | None = None) -> str:
    return os.path.join(build or os.path.join(REPO, "build"), "ext", f"{cell}.spice")


_KIT_DEVICE = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)


def read_subckt(path: str, name: str | None = None) -> tuple[str, list[str], str]:
    """(name, pins, deck text) of a .subckt in a cell netlist (the only one,
    or `name`), continuation lines joined, every kit MOS as an X call.
    Extracted netlists (X calls with lower-case w=/l=) get pre_layout=0."""
    if not os.path.isfile(path):
        raise SimError(f"{path}: no such netlist")
    lines = spice_lines(path)
    found, out, inside = None, [], False
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            f = s.split()
            if name is None or f[1] == name:
                found, inside = (f[1], [p for p in f[2:] if "=" not in p]), True
                out.append(s)
        elif low.startswith(".ends") and inside:
            out.append(s)
            inside = False
            if name is not None:
                break
        elif inside and s and not s.startswith("*"):
            f = s.split()
            if f[0][0] in "mM" and len(f) >= 6 and _KIT_DEVICE.match(f[5]):
                f[0] = "X" + f[0]
            elif f[0][0] in "xX" and len(f) >= 6 and _KIT_DEVICE.match(f[5]) and \
                    not any(p.lower().startswith("pre_layout=") for p in f):
                f.append("pre_layout=0")
            out.append(" ".join(f))
    if found is None:
        raise SimError(f"{path}: no .subckt{' ' + name if name else ''}")
    return found[0], found[1], "\n".join(out)


# ---------------------------------------------------------------- stimulus

def pwl(points: list[tuple[float, float]]) -> str:
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"PWL({body})"


def pwl_bits(bits, slot: float, vdd: float, edge: float, t0: float = 0.0) -> str:
    """Level bits[k] from t0 + k*slot; each change starts at the slot
    boundary and takes `edge`."""
    pts = [(0.0, vdd * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0 + k * slot
            pts += [(t, vdd * bits[k - 1]), (t + edge, vdd * bits[k])]
    return pwl(pts)


def clock(period: float, delay: float, vdd: float, edge: float) -> str:
    """Full-swing clock, 50 % duty at the 50 % level; first rise at `delay`."""
    return f"PULSE(0 {vdd} {delay:.6e} {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e})"


# ---------------------------------------------------------------- running

def header(c: Corner, subckts: list[str]) -> list[str]:
    return ["* birdiv bench", f".lib {MODEL_LIB} {c.section}", *subckts,
            f"VDD vdd 0 {c.vdd}", f".temp {c.temp}",
            # one thread: ngspice is built with OpenMP, and a second thread only
            # spins; KLU: the sparse solver factors the extracted RC networks in
            # about half the time of the default one (div23_tmr_x1's 12.5 ns
            # clock-to-output run: 20 s -> 14 s, waveforms within 1e-5 V)
            ".options num_threads=1 klu"]


def build_deck(c: Corner, subckts: list[str], body: str, probes: list[str], tstop: float,
               tmax: float = 10e-12, op_only: bool = False, tstep: float = 1e-12) -> str:
    parts = header(c, subckts) + [body, ".control", "set wr_singlescale", "set wr_vecnames",
                                  "set numdgt=10"]
    if op_only:
        parts += ["op", "wrdata out.txt " + " ".join(probes)]
    else:
        parts += [f"tran {tstep:.3e} {tstop:.6e} 0 {tmax:.6e}", "wrdata out.txt " + " ".join(probes)]
    parts += [".endc", ".end", ""]
    return "\n".join(parts)


def _ngspice(deck: str, keep: str | None, files: tuple[str, ...]) -> tuple[str, dict[str, str]]:
    """Run the deck; return (log, {file name: contents}) for the files asked for."""
    with tempfile.TemporaryDirectory(prefix="birdiv_sim_") as d:
        shutil.copy(os.path.join(PDK_ROOT, PDK, "libs.tech", "ngspice", ".spiceinit"), d)
        with open(os.path.join(d, "deck.cir"), "w") as f:
            f.write(deck)
        env = dict(os.environ, PDK=PDK, PDK_ROOT=PDK_ROOT)
        # No time limit: a result never depends on how busy the machine is
        # (a slow run is still a run; a crash is a SimError below).
        p = subprocess.run([NGSPICE, "-b", "deck.cir"], cwd=d, env=env,
                           capture_output=True, text=True)
        log = p.stdout + p.stderr
        if keep:
            os.makedirs(keep, exist_ok=True)
            shutil.copy(os.path.join(d, "deck.cir"), keep)
            with open(os.path.join(keep, "ngspice.log"), "w") as f:
                f.write(log)
        got = {}
        for name in files:
            path = os.path.join(d, name)
            if os.path.isfile(path):
                got[name] = open(path).read()
        if p.returncode != 0 or len(got) != len(files):
            raise SimError(f"ngspice failed (rc {p.returncode}):\n{log[-3000:]}")
        return log, got


def run_deck(deck: str, keep: str | None = None) -> dict[str, list[float]]:
    """{vector name (lower case): values} from `wrdata out.txt` (incl. 'time')."""
    _, got = _ngspice(deck, keep, ("out.txt",))
    rows = got["out.txt"].splitlines()
    header_ = rows[0].split() if rows else []
    cols: list[list[float]] = [[] for _ in header_]
    for n, ln in enumerate(rows[1:], 2):
        vals = ln.split()
        try:
            if len(vals) != len(header_):
                raise ValueError(f"{len(vals)} values under {len(header_)} names")
            nums = [float(v) for v in vals]
        except ValueError as e:   # a row dropped would be a waveform with a hole in it
            raise SimError(f"ngspice's out.txt line {n}: {e}: {ln[:80]}") from None
        for c, v in zip(cols, nums):
            c.append(v)
    if not cols or not cols[0]:
        raise SimError("ngspice wrote no data")
    return {h.lower(): c for h, c in zip(header_, cols)}


def run_lines(deck: str, keep: str | None = None) -> list[str]:
    """The lines a deck's .control block wrote to `results.txt` (with echo ... >> results.txt)."""
    _, got = _ngspice(deck, keep, ("results.txt",))
    return got["results.txt"].splitlines()


# ---------------------------------------------------------------- engine fingerprint

def _kit_dir(*parts: str) -> str:
    return os.path.join(PDK_ROOT, PDK, "libs.tech", "ngspice", *parts)


_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?(\s+\S+)?", re.I)


def _model_files(first: str) -> list[str]:
    """`first` and every file it loads through .include/.inc/.lib FILE SECTION,
    transitively (every section's files: a superset of what one corner loads).
    Names resolve like ngspice's sourcepath: beside the including file, then
    in the kit's models folder."""
    seen: list[str] = []
    todo = [first]
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.append(path)
        for ln in open(path, errors="replace"):
            m = _INCLUDE.match(ln)
            # `.lib NAME` alone opens a section; only `.lib FILE SECTION` loads a file
            if not m or (ln.lstrip()[:4].lower() == ".lib" and not m.group(2)):
                continue
            name = m.group(1)
            for cand in (os.path.join(os.path.dirname(path), name), _kit_dir("models", name)):
                if os.path.isfile(cand):
                    todo.append(os.path.normpath(cand))
                    break
            else:
                raise SimError(f"{path}: loads {name}, which is not in {os.path.dirname(path)} "
                               f"or {_kit_dir('models')}")
    return sorted(seen)


def _osdi_files(spiceinit: str) -> list[str]:
    """The OSDI model binaries the kit's .spiceinit loads ($PDK_ROOT, $PDK
    expanded as ngspice sees them: _ngspice() sets both)."""
    out = []
    for ln in open(spiceinit, errors="replace"):
        w = ln.split(None, 1)
        if len(w) == 2 and w[0].lower() == "osdi":
            path = w[1].strip().strip("'\"").replace("$PDK_ROOT", PDK_ROOT).replace("$PDK", PDK)
            if not os.path.isfile(path):
                raise SimError(f"{spiceinit}: loads {path}, which does not exist")
            out.append(path)
    return out


_FINGERPRINT: str | None = None
_FINGERPRINT_LOCK = threading.Lock()


def engine_fingerprint() -> str:
    """A hex digest of everything outside a deck's text that changes what
    run_deck() returns for it: the `ngspice -v` banner, the kit's .spiceinit,
    the OSDI binaries it loads, and MODEL_LIB with every model file it
    includes. A cache of simulation results keyed by deck text alone would
    hand back figures from another simulator or kit release; keyed by
    (fingerprint, deck) it cannot. Computed once per process (one `ngspice
    -v` and a read of the model files), then reused."""
    global _FINGERPRINT
    with _FINGERPRINT_LOCK:
        if _FINGERPRINT is None:
            h = hashlib.sha256()
            try:
                p = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True,
                                   stdin=subprocess.DEVNULL)
            except OSError as e:
                raise SimError(f"{NGSPICE} -v: {e}") from e
            if p.returncode != 0 or "ngspice" not in p.stdout.lower():
                raise SimError(f"{NGSPICE} -v failed (rc {p.returncode}): {(p.stdout + p.stderr)[-500:]}")
            h.update(b"ngspice -v\0" + p.stdout.encode() + b"\0")
            spiceinit = _kit_dir(".spiceinit")
            if not os.path.isfile(spiceinit):
                raise SimError(f"{spiceinit}: no such file (PDK_ROOT={PDK_ROOT})")
            for path in [spiceinit] + _osdi_files(spiceinit) + _model_files(_kit_dir("models", MODEL_LIB)):
                h.update(os.path.relpath(path, PDK_ROOT).encode() + b"\0")
                with open(path, "rb") as f:
                    h.update(hashlib.sha256(f.read()).digest())
            _FINGERPRINT = h.hexdigest()
        return _FINGERPRINT


# ---------------------------------------------------------------- waveforms

def value_at(t: list[float], v: list[float], when: float) -> float:
    i = bisect.bisect_left(t, when)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (when - t0) / (t1 - t0) if t1 > t0 else v[i]


def crossings(t: list[float], v: list[float], level: float, rising: bool | None = True,
              after: float = 0.0) -> list[float]:
    """Interpolated times where v crosses level (rising, falling, or both)."""
    out = []
    for i in range(1, len(t)):
        if t[i] < after:
            continue
        a, b = v[i - 1] - level, v[i] - level
        if a < 0 <= b and rising is not False:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
        elif a >= 0 > b and rising is not True:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def window(t, v, t0, t1):
    return [x for tt, x in zip(t, v) if t0 <= tt <= t1]
