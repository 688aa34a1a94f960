from char.decks import LOADS_PF, SLEWS_NS, loads_pf
from char.measure_cell import TABLES

COMMAND = "make char (char/characterise.py)"
DELAY_TEMPLATE = "delay_template_6x6"
ENERGY_TEMPLATE = "energy_template_6x6"
TIMING_TABLES = TABLES[:4]
POWER_TABLES = TABLES[4:]


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def condition(side):
    return "&".join(pin if value else f"!{pin}" for pin, value in side)


def sdf_condition(side):
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in side)


def worst(tables_list, name):
    """Pointwise greatest of one table over several side states."""
    first = tables_list[0][name]
    return [[max(tables[name][i][j] for tables in tables_list) for j in range(len(first[0]))]
            for i in range(len(first))]


def merge_arcs(results):
    """Timing groups of one output: conditional groups where side states differ, and a worst group beside them."""
    groups = []
    by_pin = {}
    for result in results:
        by_pin.setdefault((result.arc.output, result.arc.related), []).append(result)
    for (output, related), found in by_pin.items():
        if len(found) == 1:
            groups.append((output, related, found[0].arc.sense, "", "", found[0].tables))
            continue
        for result in found:
            groups.append((output, related, result.arc.sense, condition(result.arc.side),
                           sdf_condition(result.arc.side), result.tables))
        senses = {result.arc.sense for result in found}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        groups.append((output, related, sense, "", "", {name: worst([r.tables for r in found], name) for name in TABLES}))
    return groups


def pin_capacitance(results, pin):
    found = [result for result in results if result.arc.related == pin]
    if not found:
        raise LibertyError(f"input {pin} moves no output, so it has no measured capacitance")
    rise = max(result.rise_capacitance for result in found)
    fall = max(result.fall_capacitance for result in found)
    return rise, fall


def table(lines, indent, name, template, values, loads):
    pad = " " * indent
    lines.append(f"{pad}{name} ({template}) {{")
    lines.append(f'{pad}  index_1 ("{row(SLEWS_NS)}");')
    lines.append(f'{pad}  index_2 ("{row(loads)}");')
    lines.append(f"{pad}  values ( \\")
    for index, values_row in enumerate(values):
        end = ", \\" if index < len(values) - 1 else " \\"
        lines.append(f'{pad}    "{row(values_row)}"{end}')
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def cell_group(lines, cell, area, results, leakage):
    loads = loads_pf(cell.name)
    lines.append(f"  cell ({cell.name}) {{")
    lines.append(f"    area : {number(area)};")
    lines.append(f"    cell_leakage_power : {number(sum(value for _, value in leakage) / len(leakage))};")
    for state, value in leakage:
        lines.append("    leakage_power () {")
        lines.append(f'      when : "{condition(tuple(state.items()))}";')
        lines.append(f"      value : {number(value)};")
        lines.append("    }")

    for pin in cell.inputs:
        rise, fall = pin_capacitance(results, pin)
        lines.append(f"    pin ({pin}) {{")
        lines.append('      direction : "input";')
        lines.append(f"      capacitance : {number(max(rise, fall))};")
        lines.append(f"      rise_capacitance : {number(rise)};")
        lines.append(f"      fall_capacitance : {number(fall)};")
        lines.append("    }")

    groups = merge_arcs(results)
    for output in cell.outputs:
        lines.append(f"    pin ({output.name}) {{")
        lines.append('      direction : "output";')
        lines.append(f'      function : "{output.function}";')
        lines.append(f"      max_capacitance : {number(loads[-1])};")
        for group_output, related, sense, when, sdf, tables in groups:
            if group_output != output.name:
                continue
            lines.append("      timing () {")
            lines.append(f'        related_pin : "{related}";')
            if when:
                lines.append(f'        when : "{when}";')
                lines.append(f'        sdf_cond : "{sdf}";')
            lines.append(f"        timing_sense : {sense};")
            lines.append("        timing_type : combinational;")
            for name in TIMING_TABLES:
                table(lines, 8, name, DELAY_TEMPLATE, tables[name], loads)
            lines.append("      }")
        for related in cell.inputs:
            found = [result for result in results if result.arc.related == related and result.arc.output == output.name]
            if not found:
                continue
            lines.append("      internal_power () {")
            lines.append(f'        related_pin : "{related}";')
            for name in POWER_TABLES:
                table(lines, 8, name, ENERGY_TEMPLATE, worst([result.tables for result in found], name), loads)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")


def template(lines, kind, name):
    lines.append(f"  {kind} ({name}) {{")
    lines.append("    variable_1 : input_net_transition;")
    lines.append("    variable_2 : total_output_net_capacitance;")
    lines.append(f'    index_1 ("{row(SLEWS_NS)}");')
    lines.append(f'    index_2 ("{row(LOADS_PF)}");')
    lines.append("  }")


def library_text(corner, cells):
    """cells: (cell, area, results, leakage) in the order they are to appear."""
    name = f"baud_slice_{corner.name}"
    lines = [f"/* generated by {COMMAND}; do not edit */", f"library ({name}) {{"]
    lines += [
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {number(SLEWS_NS[-1])};",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    template(lines, "lu_table_template", DELAY_TEMPLATE)
    template(lines, "power_lut_template", ENERGY_TEMPLATE)
    for cell, area, results, leakage in cells:
        cell_group(lines, cell, area, results, leakage)
    lines.append("}")
    return "\n".join(lines) + "\n"
