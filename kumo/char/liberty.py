"""Liberty text from the figures of the sessions, in the units and thresholds of the kit's sky130_fd_sc_hd."""

from statistics import mean

from kumo.char import deck as decks
from kumo.errors import KumoError

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9
LIBRARY = "kumo"


def name(corner):
    return f"{LIBRARY}__{corner}"


def _when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def _row(values):
    return ", ".join(f"{v:.6f}" for v in values)


def _enable_when(edge):
    """The level of the data input in an enable point of this edge, as a when."""
    return decks.DATA if edge == "rise" else f"!{decks.DATA}"


class Cell:
    """The figures of one cell at one corner, gathered from its session."""

    def __init__(self, cell, setup, area, outcome=None):
        self.cell, self.setup, self.area = cell, setup, area
        self.leakage = []  # (state, nW)
        self.capacitance = {}  # pin: (rise, fall) in pF, of the state with the larger figure
        self.tables = {}  # (arc kind, related, output, figure, when): [[value for load] for slew]
        self.input_power = {}  # (pin, figure): [value for slew]
        if outcome is not None:
            self._gather(outcome)

    def _gather(self, outcome):
        for point, values in zip(outcome.points, outcome.values):
            if point.kind == "leakage":
                held = [values[name] for name in ("leak_pad_low", "leak_pad_high") if name in values]
                self.leakage.append((point.state, max(held) if held else values["leak_a"]))
            elif point.kind == "capacitance":
                self._keep_larger(point, values)
            elif point.kind == "input_power":
                power = point.arc
                for figure, tag in (("rise_power", "a"), ("fall_power", "b")):
                    row = self.input_power.setdefault((power.pin, figure), [None] * len(power.slews))
                    row[power.slews.position(point.slew)] = values[f"energy_{tag}"] * PJ
            else:
                self._gather_arc(point, values)

    def _keep_larger(self, point, values):
        if values["c_rise"] <= 0 or values["c_fall"] <= 0:
            raise KumoError(f"{self.cell}: the charge into {point.pin} over the swing is "
                            f"{values['c_rise']:g} F rising and {values['c_fall']:g} F falling, "
                            "and both must be above zero")
        found = (values["c_rise"] * PF, values["c_fall"] * PF)
        kept = self.capacitance.get(point.pin)
        if kept is None or sum(found) > sum(kept):
            self.capacitance[point.pin] = found

    def _put(self, arc, figure, slew, load, value, when=""):
        key = (arc.kind, arc.related, arc.output, figure, when)
        table = self.tables.setdefault(key, [[None] * len(arc.loads) for _ in arc.slews])
        table[arc.slews.position(slew)][arc.loads.position(load)] = value

    def _gather_arc(self, point, values):
        arc, slew, load = point.arc, point.slew, point.load
        if arc.kind == "combinational":
            positive = arc.sense == "positive_unate"
            first, second = ("rise", "fall") if positive else ("fall", "rise")
            for edge, tag in ((first, "a"), (second, "b")):
                self._put(arc, f"cell_{edge}", slew, load, values[f"delay_{tag}"] * NS)
                self._put(arc, f"{edge}_transition", slew, load, values[f"slew_{tag}"] * NS)
                self._put(arc, f"{edge}_power", slew, load, values[f"energy_{tag}"] * PJ)
        elif arc.kind == "three_state_enable":
            # Z to 1 and 0 to Z are rises, Z to 0 and 1 to Z falls, so the disable that follows an enable
            # takes the other edge's power table
            other = "fall" if point.edge == "rise" else "rise"
            when = _enable_when(point.edge)
            self._put(arc, f"cell_{point.edge}", slew, load, values["delay_a"] * NS)
            self._put(arc, f"{point.edge}_transition", slew, load, values["slew_a"] * NS)
            self._put(arc, f"{point.edge}_power", slew, load, values["energy_a"] * PJ, when)
            self._put(arc, f"{other}_power", slew, load, values["energy_b"] * PJ, when)
        else:
            # the release does not depend on the load, which the holding source takes out
            for load in arc.loads:
                self._put(arc, f"cell_{point.edge}", slew, load, values["delay_a"] * NS)

    def leakage_nw(self, vdd):
        return [(state, amps * vdd * NW) for state, amps in self.leakage]

    def table(self, arc, figure, when=""):
        key = (arc.kind, arc.related, arc.output, figure, when)
        where = f"{arc.related} to {arc.output}" + (f" when {when}" if when else "")
        if key not in self.tables:
            raise KumoError(f"{self.cell}: no {figure} table for {where} ({arc.kind})")
        rows = self.tables[key]
        if any(v is None for row in rows for v in row):
            raise KumoError(f"{self.cell}: the {figure} table for {where} has gaps")
        return rows

    def input_table(self, power, figure):
        row = self.input_power.get((power.pin, figure))
        if row is None:
            raise KumoError(f"{self.cell}: no {figure} table for {power.pin}")
        if any(v is None for v in row):
            raise KumoError(f"{self.cell}: the {figure} table for {power.pin} has gaps")
        return row


def _template(*indices):
    return "kumo_" + "_".join(index.name.replace(" ", "_") for index in indices)


def _table_lines(kind, template, arc, rows, indent):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{',
             f'{pad}    index_1 ("{_row(arc.slews)}");',
             f'{pad}    index_2 ("{_row(arc.loads)}");',
             f"{pad}    values ( \\"]
    body = [f'{pad}        "{_row(row)}"' for row in rows]
    lines += [line + (", \\" if i < len(body) - 1 else " \\") for i, line in enumerate(body)]
    lines += [f"{pad}    );", f"{pad}}}"]
    return lines


def _row_lines(kind, template, slews, row, indent):
    pad = " " * indent
    return [f'{pad}{kind} ("{template}") {{', f'{pad}    index_1 ("{_row(slews)}");',
            f'{pad}    values ("{_row(row)}");', f"{pad}}}"]


def _header(corner, templates, row_templates):
    lines = [f'library ("{name(corner.name)}") {{',
             '    technology ("cmos");',
             '    delay_model : "table_lookup";',
             '    time_unit : "1ns";',
             '    voltage_unit : "1V";',
             '    current_unit : "1mA";',
             '    leakage_power_unit : "1nW";',
             '    pulling_resistance_unit : "1kohm";',
             '    capacitive_load_unit (1.0, "pf");',
             '    default_cell_leakage_power : 0.0;',
             '    default_fanout_load : 1.0;',
             '    default_inout_pin_cap : 0.0;',
             '    default_input_pin_cap : 0.0;',
             '    default_output_pin_cap : 0.0;',
             '    default_max_transition : 1.5;',
             f'    default_operating_conditions : "{corner.name}";',
             f"    nom_process : 1.0;",
             f"    nom_temperature : {corner.temp:g};",
             f"    nom_voltage : {corner.vdd:g};",
             f'    operating_conditions ("{corner.name}") {{',
             "        process : 1.0;",
             f"        temperature : {corner.temp:g};",
             f"        voltage : {corner.vdd:g};",
             '        tree_type : "balanced_tree";',
             "    }",
             f'    voltage_map ("VPWR", {corner.vdd:g});',
             '    voltage_map ("VGND", 0.0);',
             "    input_threshold_pct_fall : 50.0;",
             "    input_threshold_pct_rise : 50.0;",
             "    output_threshold_pct_fall : 50.0;",
             "    output_threshold_pct_rise : 50.0;",
             "    slew_derate_from_library : 1.0;",
             "    slew_lower_threshold_pct_fall : 20.0;",
             "    slew_lower_threshold_pct_rise : 20.0;",
             "    slew_upper_threshold_pct_fall : 80.0;",
             "    slew_upper_threshold_pct_rise : 80.0;"]
    for template, arc in templates.items():
        for group, variable, suffix in (("lu_table_template", "input_net_transition", ""),
                                        ("power_lut_template", "input_transition_time", "_power")):
            lines += [f'    {group} ("{template}{suffix}") {{',
                      f'        variable_1 : "{variable}";',
                      '        variable_2 : "total_output_net_capacitance";',
                      f'        index_1 ("{_row(arc.slews)}");',
                      f'        index_2 ("{_row(arc.loads)}");',
                      "    }"]
    for template, slews in row_templates.items():
        lines += [f'    power_lut_template ("{template}") {{', '        variable_1 : "input_transition_time";',
                  f'        index_1 ("{_row(slews)}");', "    }"]
    return lines


def _cell_lines(data, corner):
    setup = data.setup
    lines = [f'    cell ("{data.cell}") {{', f"        area : {data.area:.4f};"]
    leakage = data.leakage_nw(corner.vdd)
    if leakage:
        if setup.inputs:
            for state, value in leakage:
                lines += ["        leakage_power () {", f"            value : {value:.6g};",
                          f'            when : "{_when(state)}";', "        }"]
        lines.append(f"        cell_leakage_power : {mean(v for _, v in leakage):.6g};")
    lines += ['        pg_pin ("VPWR") {', '            pg_type : "primary_power";',
              '            voltage_name : "VPWR";', "        }",
              '        pg_pin ("VGND") {', '            pg_type : "primary_ground";',
              '            voltage_name : "VGND";', "        }"]
    for pin, direction in setup.directions.items():
        lines += _pin_lines(data, pin, direction)
    lines.append("    }")
    return lines


def _pin_lines(data, pin, direction):
    setup = data.setup
    lines = [f'        pin ("{pin}") {{', f'            direction : "{direction}";',
             '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
    if pin in data.capacitance:
        rise, fall = data.capacitance[pin]
        lines += [f"            capacitance : {(rise + fall) / 2:.6g};",
                  f"            rise_capacitance : {rise:.6g};",
                  f"            fall_capacitance : {fall:.6g};"]
    related = [arc for arc in setup.arcs if arc.related == pin]
    if related and direction == "input":
        lines.append(f"            max_transition : {max(max(arc.slews) for arc in related):g};")
    for power in setup.input_power:
        if power.pin == pin:
            lines += ["            internal_power () {", f'                when : "{_when(power.side)}";']
            for figure in ("rise_power", "fall_power"):
                lines += _row_lines(figure, _template(power.slews) + "_power", power.slews,
                                    data.input_table(power, figure), 16)
            lines.append("            }")
    if pin in setup.outputs:
        attributes = setup.outputs[pin]
        lines.append(f'            function : "{attributes["function"]}";')
        if "three_state" in attributes:
            lines.append(f'            three_state : "{attributes["three_state"]}";')
        arcs = [arc for arc in setup.arcs if arc.output == pin]
        if arcs:
            lines.append(f"            max_capacitance : {max(max(arc.loads) for arc in arcs):g};")
        for arc in arcs:
            lines += _timing_lines(data, arc)
        for arc in arcs:
            if arc.kind == "combinational":
                lines += _power_lines(data, arc)
            elif arc.kind == "three_state_enable":
                for edge in decks.EDGES:
                    lines += _power_lines(data, arc, _enable_when(edge))
    lines.append("        }")
    return lines


def _power_lines(data, arc, when=""):
    lines = ["            internal_power () {", f'                related_pin : "{arc.related}";']
    if when:
        lines.append(f'                when : "{when}";')
    for figure in ("rise_power", "fall_power"):
        lines += _table_lines(figure, _template(arc.slews, arc.loads) + "_power", arc,
                              data.table(arc, figure, when), 16)
    lines.append("            }")
    return lines


def _timing_lines(data, arc):
    lines = ["            timing () {", f'                related_pin : "{arc.related}";',
             f'                timing_sense : "{arc.sense}";', f'                timing_type : "{arc.kind}";']
    if arc.kind == "three_state_disable":
        figures = ("cell_rise", "cell_fall")
        lines.append(f"                /* PAD held at VPWR/2 by a source, until the driver's current into it has "
                     f"fallen to {decks.RELEASE_SHARE:.0%} */")
    else:
        figures = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for figure in figures:
        lines += _table_lines(figure, _template(arc.slews, arc.loads), arc, data.table(arc, figure), 16)
    if arc.kind == "three_state_disable":
        # PAD floats after the arc, so it has no transition of its own; the kit writes 0 too
        for figure in ("rise_transition", "fall_transition"):
            lines += [f'                {figure} ("scalar") {{', '                    values ("0.0");',
                      "                }"]
    lines.append("            }")
    return lines


def text(corner, cells, generator):
    """The whole library of one corner; cells is a list of Cell in library order."""
    templates, row_templates = {}, {}
    for data in cells:
        for arc in data.setup.arcs:
            templates.setdefault(_template(arc.slews, arc.loads), arc)
        for power in data.setup.input_power:
            row_templates.setdefault(_template(power.slews) + "_power", power.slews)
    lines = [f"/* Generated by {generator}; do not edit. */", *_header(corner, templates, row_templates)]
    for data in cells:
        lines += _cell_lines(data, corner)
    lines.append("}")
    return "\n".join(lines) + "\n"
