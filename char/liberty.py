"""Write one Liberty file from the characterisation results of one corner.

Units as the kit's library: time 1 ns, capacitance 1 pF, leakage 1 pW,
internal energy in pJ (pF x V^2). Numbers are printed with 4 significant
digits so a rerun on the same machine writes the same file."""
from __future__ import annotations

LIBRARY = "birdiv"


def num(x: float) -> str:
    s = f"{x:.4g}"
    return "0" if s in ("-0", "0") else s


def max_capacitance(loads, arcs, limit):
    """The largest load on an output at which every arc's rise and fall
    transition at the table's largest input slew stays within `limit`
    (default_max_transition): linear between two loads of the table where
    the worst transition crosses it; the table's last load where none
    reaches it (a larger one would be extrapolation). A pin whose transition
    is past the limit even at the smallest load has no such load: an error."""
    worst = [max(a[k][-1][j] for a in arcs for k in ("rise_transition", "fall_transition")) for j in range(len(loads))]
    if worst[0] > limit:
        raise ValueError(f"transition {worst[0] * 1e9:.3f} ns past default_max_transition {limit * 1e9:.3f} ns "
                         f"even at the smallest load")
    for j in range(1, len(loads)):
        if worst[j] > limit:
            a, b = worst[j - 1], worst[j]
            return loads[j - 1] + (limit - a) / (b - a) * (loads[j] - loads[j - 1])
    return loads[-1]


def values_2d(rows):
    return ", \\\n".join('"' + ", ".join(num(v) for v in row) + '"' for row in rows)


class Writer:
    def __init__(self, corner, slews, loads_x1, constraint_slews):
        self.c = corner
        self.slews, self.loads_x1, self.cslews = slews, loads_x1, constraint_slews
        self.out = []

    def w(self, depth, text):
        self.out.append("  " * depth + text)

    def header(self):
        c = self.c
        name = f"{LIBRARY}_{c.suffix}"
        self.w(0, f"library ({name}) {{")
        for k, v in [("comment", '"Birdiv radiation-tolerant dividers, characterised from Magic extraction (R and C), ngspice"'),
                     ("delay_model", "table_lookup"), ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'),
                     ("current_unit", '"1uA"'), ("leakage_power_unit", '"1pW"'),
                     ("pulling_resistance_unit", '"1kohm"')]:
            self.w(1, f"{k} : {v};")
        self.w(1, "capacitive_load_unit (1,pf);")
        self.w(1, "in_place_swap_mode : match_footprint;")
        for k in ("input_threshold_pct", "output_threshold_pct"):
            for d in ("rise", "fall"):
                self.w(1, f"{k}_{d} : 50;")
        for d in ("rise", "fall"):
            self.w(1, f"slew_lower_threshold_pct_{d} : 20;")
            self.w(1, f"slew_upper_threshold_pct_{d} : 80;")
        self.w(1, "slew_derate_from_library : 1;")
        self.w(1, "nom_process : 1;")
        self.w(1, f"nom_temperature : {num(c.temp)};")
        self.w(1, f"nom_voltage : {num(c.vdd)};")
        self.w(1, f"default_max_transition : {num(self.slews[-1] * 1e9)};")
        self.w(1, f"operating_conditions ({name}) {{")
        self.w(2, f"process : 1; temperature : {num(c.temp)}; voltage : {num(c.vdd)};")
        self.w(1, "}")
        self.w(1, f"default_operating_conditions : {name};")
        self.w(1, "voltage_map (VDD, " + num(c.vdd) + ");")
        self.w(1, "voltage_map (VSS, 0);")
        slews_ns = [s * 1e9 for s in self.slews]
        loads_pf = [x * 1e12 for x in self.loads_x1]
        cslews_ns = [s * 1e9 for s in self.cslews]
        self.template("lu_table_template", "delay_5x5", "input_net_transition", slews_ns,
                      "total_output_net_capacitance", loads_pf)
        self.template("power_lut_template", "energy_5x5", "input_transition_time", slews_ns,
                      "total_output_net_capacitance", loads_pf)
        self.template("lu_table_template", "constraint_2x2", "related_pin_transition", cslews_ns,
                      "constrained_pin_transition", cslews_ns)

    def template(self, group, name, variable_1, index_1, variable_2, index_2):
        """A library-level table template (indices already in library units)."""
        self.w(1, f"{group} ({name}) {{")
        self.w(2, f"variable_1 : {variable_1};")
        self.w(2, f"variable_2 : {variable_2};")
        self.w(2, f'index_1 ("{", ".join(num(v) for v in index_1)}");')
        self.w(2, f'index_2 ("{", ".join(num(v) for v in index_2)}");')
        self.w(1, "}")

    def table(self, depth, group, template, rows, loads=None, scale=1e9):
        self.w(depth, f"{group} ({template}) {{")
        if loads is not None:
            self.w(depth + 1, f'index_2 ("{", ".join(num(x * 1e12) for x in loads)}");')
        self.w(depth + 1, "values ( \\")
        self.out.append(values_2d([[v * scale for v in row] for row in rows]) + " \\")
        self.w(depth + 1, ");")
        self.w(depth, "}")

    def cell(self, spec, area, res):
        """res: results of one cell (see char.py)."""
        d = 1
        self.w(d, f"cell ({spec.name}) {{")
        self.w(d + 1, f"area : {num(area)};")
        self.w(d + 1, f'cell_footprint : "{spec.footprint}";')
        if spec.kind == "phys" or spec.dont_use:
            self.w(d + 1, "dont_use : true;")
        leak = res.get("leakage", {})
        if not leak and res.get("has_devices", True):
            raise ValueError(f"{spec.name}: no leakage measured")
        if leak:
            self.w(d + 1, f"cell_leakage_power : {num(sum(leak.values()) / len(leak) * 1e12)};")
            for when, p in sorted(leak.items()):
                if when:
                    self.w(d + 1, "leakage_power () {")
                    self.w(d + 2, f"value : {num(p * 1e12)};")
                    self.w(d + 2, f'when : "{when}";')
                    self.w(d + 1, "}")
        self.w(d + 1, 'pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }')
        self.w(d + 1, 'pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }')
        if spec.kind in ("dff", "toggle"):
            nxt = spec.data if spec.kind == "dff" else "IQN"
            self.w(d + 1, "ff (IQ, IQN) {")
            self.w(d + 2, f'clocked_on : "{spec.clock}";')
            self.w(d + 2, f'next_state : "{nxt}";')
            self.w(d + 1, "}")
        for pin in spec.inputs:
            self.input_pin(d + 1, spec, pin, res)
        for pin in spec.outputs:
            self.output_pin(d + 1, spec, pin, res)
        self.w(d, "}")

    def input_pin(self, d, spec, pin, res):
        if pin not in res["caps"]:
            raise ValueError(f"{spec.name}: no capacitance measured for pin {pin}")
        caps = res["caps"][pin]
        self.w(d, f"pin ({pin}) {{")
        self.w(d + 1, "direction : input;")
        self.w(d + 1, 'related_power_pin : "VDD"; related_ground_pin : "VSS";')
        self.w(d + 1, f"capacitance : {num(max(caps) * 1e12)};")
        self.w(d + 1, f"rise_capacitance : {num(caps[0] * 1e12)};")
        self.w(d + 1, f"fall_capacitance : {num(caps[1] * 1e12)};")
        if pin == spec.clock:
            self.w(d + 1, "clock : true;")
            mpw = res["min_pulse_width"]
            self.w(d + 1, f"min_pulse_width_high : {num(mpw['high'] * 1e9)};")
            self.w(d + 1, f"min_pulse_width_low : {num(mpw['low'] * 1e9)};")
            # a clock edge direction that always switches the output (a
            # toggle's rise) has its energy in the clock-to-output arc: no
            # rise_power of its own (measure._clock_pin)
            self.w(d + 1, "internal_power () {")
            for kind, e in zip(("rise_power", "fall_power"), res["clock_energy"]):
                if e is not None:
                    self.w(d + 2, f"{kind} (scalar) {{ values (\"{num(e * 1e12)}\"); }}")
            self.w(d + 1, "}")
        if pin == spec.data and spec.clock:
            for kind in ("setup", "hold"):
                self.w(d + 1, "timing () {")
                self.w(d + 2, f'related_pin : "{spec.clock}";')
                self.w(d + 2, f"timing_type : {kind}_rising;")
                self.table(d + 2, "rise_constraint", "constraint_2x2", res[kind]["rise"])
                self.table(d + 2, "fall_constraint", "constraint_2x2", res[kind]["fall"])
                self.w(d + 1, "}")
        self.w(d, "}")

    def output_pin(self, d, spec, pin, res):
        loads = [x * spec.drive for x in self.loads_x1]
        self.w(d, f"pin ({pin}) {{")
        self.w(d + 1, "direction : output;")
        self.w(d + 1, 'related_power_pin : "VDD"; related_ground_pin : "VSS";')
        arcs = [a for a in res["arcs"] if a["out"] == pin]
        if arcs:
            try:
                cmax = max_capacitance(loads, arcs, self.slews[-1])
            except ValueError as e:
                raise ValueError(f"{spec.name} pin {pin}: {e}") from None
        else:   # a tie cell's output: nothing switches, the table's last load
            cmax = loads[-1]
        self.w(d + 1, f"max_capacitance : {num(cmax * 1e12)};")
        fn = {"dff": "IQ", "toggle": "IQ"}.get(spec.kind, spec.functions.get(pin))
        if fn is not None:
            self.w(d + 1, f'function : "{fn}";')
        for arc in res["arcs"]:
            if arc["out"] != pin:
                continue
            self.w(d + 1, "timing () {")
            self.w(d + 2, f'related_pin : "{arc["in"]}";')
            self.w(d + 2, f"timing_sense : {arc['sense']};")
            if arc["type"]:
                self.w(d + 2, f"timing_type : {arc['type']};")
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                self.table(d + 2, key, "delay_5x5", arc[key], loads)
            self.w(d + 1, "}")
            self.w(d + 1, "internal_power () {")
            self.w(d + 2, f'related_pin : "{arc["in"]}";')
            self.table(d + 2, "rise_power", "energy_5x5", arc["rise_energy"], loads, scale=1e12)
            self.table(d + 2, "fall_power", "energy_5x5", arc["fall_energy"], loads, scale=1e12)
            self.w(d + 1, "}")
        self.w(d, "}")

    def text(self):
        return "\n".join(self.out) + "\n}\n"
