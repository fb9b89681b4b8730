"""Read a .route file (every shape the GDS writer wrote, integers in nm):
  cell NAME width W height H
  rect LAYER NET x0 y0 x1 y1
  label LAYER TEXT x y
  pin NAME DIRECTION
"""


class Route:
    def __init__(self, path):
        self.cell = None
        self.width = self.height = None
        self.rects = []    # (layer, net, x0, y0, x1, y1), x0<x1, y0<y1
        self.labels = []   # (layer, text, x, y)
        self.pins = {}     # name -> input|output|power|ground
        self.lef_class = ""  # the LEF CORE subclass (WELLTAP, SPACER, ...), "" for plain CORE
        with open(path) as f:
            for n, raw in enumerate(f, 1):
                w = raw.split()
                if not w or w[0].startswith("#"):
                    continue
                try:
                    if w[0] == "cell":
                        self.cell = w[1]
                        kv = dict(zip(w[2::2], w[3::2]))
                        self.width, self.height = int(kv["width"]), int(kv["height"])
                    elif w[0] == "rect":
                        x0, y0, x1, y1 = map(int, w[3:7])
                        self.rects.append((w[1], w[2], min(x0, x1), min(y0, y1),
                                           max(x0, x1), max(y0, y1)))
                    elif w[0] == "pin":
                        self.pins[w[1]] = w[2]
                    elif w[0] == "class":
                        (self.lef_class,) = w[1:]
                    elif w[0] == "label":
                        self.labels.append((w[1], w[2], int(w[3]), int(w[4])))
                    else:
                        raise ValueError("unknown record " + w[0])
                except (IndexError, ValueError, KeyError) as e:
                    raise ValueError(f"{path}:{n}: bad record ({e}): {raw.strip()}")

    def nets_on(self, layer):
        return {r[1] for r in self.rects if r[0] == layer}
