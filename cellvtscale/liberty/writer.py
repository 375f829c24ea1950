import statistics

from . import views


def number(value):
    return f"{value:.6g}"


def _list(values):
    return ", ".join(number(value) for value in values)


def _table(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_list(row)}"' for row in values)
    return (f'{pad}{name} ("{template}") {{\n'
            f'{pad}  index_1 ("{_list(slews)}");\n'
            f'{pad}  index_2 ("{_list(loads)}");\n'
            f'{pad}  values ( \\\n{rows});\n'
            f'{pad}}}\n')


def _state(values):
    return "&".join(name if level else f"!{name}" for name, level in values)


def timing_when(arc):
    """The `when` of an arc's timing group, empty where it has none."""
    return arc.state.when() if arc.state is not None and arc.state.values else ""


def power_when(arc, event):
    """The `when` of an internal_power group: the event's side state where the arc's power is written per event."""
    return _state(event.side) if event is not None else timing_when(arc)


def leakage_when(state):
    return _state(state.items())


def templates(slews, loads_count):
    size = f"{len(slews)}x{loads_count}"
    delay, energy = f"delay_{size}", f"energy_{size}"
    text = (f'  lu_table_template ("{delay}") {{\n'
            f'    variable_1 : input_net_transition;\n'
            f'    variable_2 : total_output_net_capacitance;\n'
            f'    index_1 ("{_list(slews)}");\n'
            f'    index_2 ("{_list(range(1, loads_count + 1))}");\n'
            f'  }}\n'
            f'  power_lut_template ("{energy}") {{\n'
            f'    variable_1 : input_transition_time;\n'
            f'    variable_2 : total_output_net_capacitance;\n'
            f'    index_1 ("{_list(slews)}");\n'
            f'    index_2 ("{_list(range(1, loads_count + 1))}");\n'
            f'  }}\n')
    return delay, energy, text


def _scaled(rows, factor):
    return [[value * factor for value in row] for row in rows]


def cell_text(view, tables, area, units):
    """The cell group of one characterised cell, in the header's units."""
    grid = tables.grid
    slews = [slew * units.time for slew in grid.slews]
    outputs = list(view.outputs)
    delay, energy, template_text = templates(slews, len(grid.columns))
    lines = [f'  cell ("{view.name}") {{', f"    area : {number(area)};"]
    leakage = tables.leakage
    lines.append(f"    cell_leakage_power : {number(statistics.fmean(power for _, power in leakage) * units.leakage)};")
    for state, power in leakage:
        lines += ["    leakage_power () {", f'      when : "{leakage_when(state)}";',
                  f"      value : {number(power * units.leakage)};", "    }"]
    for name, pg_type, voltage in view.pg_pins:
        lines += [f'    pg_pin ("{name}") {{', f'      pg_type : "{pg_type}";', f'      voltage_name : "{voltage}";', "    }"]
    power, ground = _rails(view)
    for pin in view.inputs:
        rise, fall = (value * units.capacitance for value in tables.capacitance[pin])
        lines += [f'    pin ("{pin}") {{', '      direction : "input";', f'      related_power_pin : "{power}";',
                  f'      related_ground_pin : "{ground}";', f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(slews[-1])};", "    }"]
    for output in outputs:
        position = outputs.index(output)
        loads = [column[position] * units.capacitance for column in grid.columns]
        lines += [f'    pin ("{output}") {{', '      direction : "output";', f'      function : "{view.outputs[output]}";',
                  f'      related_power_pin : "{power}";', f'      related_ground_pin : "{ground}";',
                  f"      max_capacitance : {number(loads[-1])};"]
        body = []
        for arc, found in tables.arcs:
            if arc.output != output:
                continue
            condition = []
            if arc.state is not None and arc.state.values:
                condition = [f'        when : "{arc.state.when()}";', f'        sdf_cond : "{arc.state.sdf_cond()}";']
            body += ["      timing () {", f'        related_pin : "{arc.pin}";', f'        timing_sense : "{arc.sense}";',
                     '        timing_type : "combinational";', *condition]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                body.append(_table(kind, delay, slews, loads, _scaled(found[kind], units.time), 8).rstrip("\n"))
            body.append("      }")
            for event, energies in found["power"]:
                when = power_when(arc, event)
                body += ["      internal_power () {", f'        related_pin : "{arc.pin}";',
                         *([f'        when : "{when}";'] if when else [])]
                for kind in ("rise_power", "fall_power"):
                    body.append(_table(kind, energy, slews, loads, _scaled(energies[kind], units.energy), 8).rstrip("\n"))
                body.append("      }")
        lines += body + ["    }"]
    lines.append("  }")
    return template_text, "\n".join(lines) + "\n"


def _rails(view):
    kinds = {pg_type: name for name, pg_type, _ in view.pg_pins}
    if "primary_power" not in kinds or "primary_ground" not in kinds:
        raise views.ViewError(f"{view.name} has no primary power or ground pg_pin")
    return kinds["primary_power"], kinds["primary_ground"]


def library_text(header, view, tables, area, command, process_value, units):
    corner = tables.corner
    opening = views.matched_header(header, corner.name, corner.vdd, corner.temperature, process_value,
                                   f"{view.name}__{corner.name}", command)
    template_text, cell = cell_text(view, tables, area, units)
    return opening + template_text + cell + "}\n"
