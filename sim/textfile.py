"""Small text-file helpers shared by the Python stages (standard library only).

  * save(): write a file atomically (a .tmp beside it, then os.replace), so
    an earlier good file is only ever replaced by a complete new one;
  * spice_lines(): the lines of a SPICE netlist with `+` continuation lines
    joined onto the line they continue.
"""
from __future__ import annotations

import os


def save(path: str, text: str) -> None:
    """Write `text` to `path` through `path`.tmp and os.replace."""
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def spice_lines(path: str) -> list[str]:
    """Lines of a SPICE file (newlines stripped), each `+` continuation line
    appended to the line before it with one space in place of the `+`."""
    lines: list[str] = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines
