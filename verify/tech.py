"""Parse tech/tall12.tech, the one file that holds layers, kit rules and
template numbers. Every verify script takes its numbers from here so that a
change in the template never has to be repeated in a script."""
import os
import sys

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_TECH = os.path.join(REPO, "tech", "tall12.tech")


class Tech:
    def __init__(self, path=DEFAULT_TECH):
        self.path = path
        self.name = None
        self.layers = {}   # name -> (gds layer, datatype)
        self.rules = {}    # kit rule name (e.g. M1_b) -> value in um
        self.tpl = {}      # template value name -> value in um
        with open(path) as f:
            for n, raw in enumerate(f, 1):
                words = raw.split("#", 1)[0].split()
                if not words:
                    continue
                key = words[0]
                try:
                    if key == "name":
                        self.name = words[1]
                    elif key == "layer":
                        self.layers[words[1]] = (int(words[2]), int(words[3]))
                    elif key == "rule":
                        self.rules[words[1]] = float(words[2])
                    elif key == "tpl":
                        self.tpl[words[1]] = float(words[2])
                    else:
                        raise ValueError("unknown keyword " + key)
                except (IndexError, ValueError) as e:
                    raise ValueError(f"{path}:{n}: {e}: {raw.strip()}")

    def layer(self, name):
        return self.layers[name]

    def nm(self, value_um):
        """um -> integer nm (all our coordinates are on a 5 nm grid)."""
        return int(round(value_um * 1000))

    def layer_name(self, gds, dt):
        for k, v in self.layers.items():
            if v == (gds, dt):
                return k
        return None


def load(path=None):
    return Tech(path or os.environ.get("BIRDIV_TECH", DEFAULT_TECH))


def build_dir():
    return os.environ.get("BIRDIV_BUILD", os.path.join(REPO, "build"))


def cells_dir():
    """Hand-written netlists; BIRDIV_CELLS overrides (for testing the scripts)."""
    return os.environ.get("BIRDIV_CELLS", os.path.join(REPO, "cells"))


if __name__ == "__main__":
    t = load(sys.argv[1] if len(sys.argv) > 1 else None)
    print(t.name, len(t.layers), "layers", len(t.rules), "rules", len(t.tpl), "tpl")
