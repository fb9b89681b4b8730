"""Read spec/: the targets (spec/targets.toml) and the brief's items
(spec/brief.toml), checked for the fields each kind needs, so that a typo in
the spec is a one-line error naming the file and entry, never a row that
silently vanishes from the list of what is not met."""
import os
import tomllib

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(REPO, "spec")

SIDES = (">=", ">", "<=", "<")

# figure -> fields a target of that figure must have (besides id, source, figure)
FIGURES = {
    "fmax_ratio": ("cells", "mode", "corners", "side", "limit"),
    "rated_ratio": ("cells", "corners", "side", "limit"),
    "rated_reported": ("cells", "corners"),
    "area_ratio": ("cells", "side", "limit"),
    "area_um2": ("cells", "side", "limit"),
    "copy_swing": ("cells", "corners", "side", "limit"),
    "power_ratio": ("cells", "corners", "side", "limit"),
    "pin_cap": ("cells", "corners", "side", "limit"),
    "qcrit_ratio": ("cells", "corners", "side", "limit"),
    "strike_hold": ("cells", "corners", "charge_fC"),
    "qcrit_complete": ("cells", "corners"),
    "fmin_stated": ("cells", "corners"),
    "ci_wall": ("cores", "side", "limit"),
    "ci_cpu": ("cores", "side", "limit"),
}

# brief item kind -> fields it must have (besides id, kind, brief, where)
KINDS = {
    "cell": ("name",),
    "corner": ("name", "section", "vdd", "temp"),
    "view": ("view",),
    "usage": (),
    "check": ("tests",),
    "report": ("path",),
}


def kit_lef(kit):
    """The kit LEF that sizes the yardstick ([kit] lef, under $PDK_ROOT/ihp-sg13g2)."""
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", kit["lef"])


def holds(value, side, limit):
    """Whether a measured value is on a target's side of its limit."""
    return {">=": value >= limit, ">": value > limit, "<=": value <= limit, "<": value < limit}[side]


class SpecError(ValueError):
    """A spec file is missing, unreadable or an entry lacks a field."""


def _load(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise SpecError(f"{path}: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: {e}") from None   # tomllib names the line and column


def _entries(path, data, name):
    """The [[name]] tables of a spec file: a file without one (a misspelt
    table name, an emptied file) is an error, never an empty list that
    would print `unmet: 0`."""
    entries = data.get(name)
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[{name}]] table")
    return entries


def _check(path, entries, key, table, common):
    seen = set()
    for n, e in enumerate(entries, 1):
        where = f"{path}: entry {n} ({e.get('id', 'no id')})"
        for f in common:
            if f not in e:
                raise SpecError(f"{where}: no '{f}'")
        if e["id"] in seen:
            raise SpecError(f"{where}: id used twice")
        seen.add(e["id"])
        kind = e[key]
        if kind not in table:
            raise SpecError(f"{where}: unknown {key} '{kind}' (known: {', '.join(table)})")
        for f in table[kind]:
            if f not in e:
                raise SpecError(f"{where}: {key} {kind} needs '{f}'")
        if "side" in e and e["side"] not in SIDES:
            raise SpecError(f"{where}: side '{e['side']}' is not one of {' '.join(SIDES)}")


def targets(spec_dir=SPEC):
    """(kit settings, [target dicts]) from targets.toml."""
    path = os.path.join(spec_dir, "targets.toml")
    data = _load(path)
    entries = _entries(path, data, "target")
    _check(path, entries, "figure", FIGURES, ("id", "source", "figure"))
    if "toggle" not in data.get("kit", {}) or "lef" not in data.get("kit", {}):
        raise SpecError(f"{path}: [kit] needs 'toggle' and 'lef'")
    return data["kit"], entries


def brief(spec_dir=SPEC):
    """({view: path pattern}, [item dicts]) from brief.toml."""
    path = os.path.join(spec_dir, "brief.toml")
    data = _load(path)
    entries = _entries(path, data, "item")
    _check(path, entries, "kind", KINDS, ("id", "kind", "brief", "where"))
    views = data.get("views", {})
    for e in entries:
        if e["kind"] == "view" and e["view"] not in views:
            raise SpecError(f"{path}: item {e['id']}: view '{e['view']}' not in [views]")
    return views, entries
