import math
import re

from char.constraint import CONSTRAINT_SLEWS_NS
from char.decks import LOADS_PF, SLEWS_NS, DeckError, loads_pf
from char.measure_cell import TABLES
from char.sequential import flop_pins

COMMAND = "make char (char/characterise.py)"
LIBRARY = "baud_slice"
DELAY_TEMPLATE = "delay_template_6x6"
ENERGY_TEMPLATE = "energy_template_6x6"
CONSTRAINT_TEMPLATE = "constraint_template_2x2"
WIDTH_TEMPLATE = "width_template_2"
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
                "removal": "removal_rising", "pulse": "min_pulse_width"}
TIMING_TABLES = TABLES[:4]
POWER_TABLES = TABLES[4:]


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def footprint(cell_name):
    """The library's own footprint: the family without the drive, so that only drives of one function share it."""
    match = re.fullmatch(r"(\w+?)_X\d+", cell_name)
    if not match:
        raise LibertyError(f"{cell_name}: the name gives no family and drive (FAMILY_Xk), so it has no footprint")
    return f"{LIBRARY}_{match.group(1).lower()}"


def check_footprints(cells):
    """Sizing by footprint swaps the cells of one footprint for each other, so they must differ only in drive."""
    owners = {}
    for cell, *_ in cells:
        first = owners.setdefault(footprint(cell.name), cell)
        if (frozenset(first.pins), first.flop) != (frozenset(cell.pins), cell.flop):
            raise LibertyError(f"{first.name} and {cell.name} share footprint {footprint(cell.name)} "
                               "but differ in pins or function")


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


def leakage_groups(lines, leakage):
    lines.append(f"    cell_leakage_power : {number(sum(value for _, value in leakage) / len(leakage))};")
    for state, value in leakage:
        lines.append("    leakage_power () {")
        lines.append(f'      when : "{condition(tuple(state.items()))}";')
        lines.append(f"      value : {number(value)};")
        lines.append("    }")


def capacitances(lines, rise, fall):
    lines.append(f"      capacitance : {number(max(rise, fall))};")
    lines.append(f"      rise_capacitance : {number(rise)};")
    lines.append(f"      fall_capacitance : {number(fall)};")


def cell_group(lines, cell, area, results, leakage):
    if cell.sequential:
        flop_group(lines, cell, area, results)
        return
    loads = loads_pf(cell.name)
    lines.append(f"  cell ({cell.name}) {{")
    lines.append(f"    area : {number(area)};")
    lines.append(f'    cell_footprint : "{footprint(cell.name)}";')
    leakage_groups(lines, leakage)

    for pin in cell.inputs:
        rise, fall = pin_capacitance(results, pin)
        lines.append(f"    pin ({pin}) {{")
        lines.append('      direction : "input";')
        capacitances(lines, rise, fall)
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


def required_constraints(cell):
    """(kind, pin, related, edge) of every constraint that a flop's Liberty holds, in the order written."""
    try:
        pins = flop_pins(cell)
    except DeckError as error:
        raise LibertyError(str(error)) from None
    asserted = "rise" if pins.clear_level else "fall"
    released = "fall" if pins.clear_level else "rise"
    found = []
    for pin in pins.data:
        found += [(kind, pin, pins.clock, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]
    found += [(kind, pins.clear, pins.clock, released) for kind in ("recovery", "removal")]
    found += [("pulse", pins.clock, pins.clock, "rise"), ("pulse", pins.clock, pins.clock, "fall"),
              ("pulse", pins.clear, pins.clear, asserted)]
    return found


def constraint_name(kind, pin, related, edge):
    return f"{kind} of {pin} {edge} against {related}" if kind != "pulse" else f"pulse of {pin} {edge}"


def checked_values(cell, name, kind, values):
    """The values of one constraint as rows: one row for a pulse width, one row a constrained pin slew otherwise."""
    size = len(CONSTRAINT_SLEWS_NS)
    rows = [values] if kind == "pulse" else values
    shaped = isinstance(rows, (tuple, list)) and len(rows) == (1 if kind == "pulse" else size)
    if not shaped or not all(isinstance(found, (tuple, list)) and len(found) == size for found in rows):
        shape = f"{size} values" if kind == "pulse" else f"{size} rows of {size} values"
        raise LibertyError(f"{cell.name}: {name} has values {values!r}, not {shape}")
    try:
        rows = [[float(value) for value in found] for found in rows]
    except (TypeError, ValueError):
        raise LibertyError(f"{cell.name}: {name} has values {values!r}, not numbers") from None
    if not all(math.isfinite(value) for found in rows for value in found):
        raise LibertyError(f"{cell.name}: {name} has a value that is not finite")
    return rows


def checked_floors(cell, name, result):
    """The slews at which a pulse width is the stimulus floor; a result without floors has none."""
    floors = tuple(result.floors)
    if not floors:
        return ()
    flags = len(floors) == len(CONSTRAINT_SLEWS_NS) and all(isinstance(floor, bool) for floor in floors)
    if result.kind != "pulse" or not flags:
        raise LibertyError(f"{cell.name}: {name} has floors {result.floors!r}, not one flag a slew of a pulse width")
    return tuple(slew for slew, floor in zip(CONSTRAINT_SLEWS_NS, floors) if floor)


def constraint_tables(cell, constraints):
    """Each required constraint's rows and floor slews, keyed as required_constraints names them; a missing one
    is an error."""
    required = required_constraints(cell)
    given = {}
    for result in constraints:
        entry = (result.kind, result.pin, result.related, result.edge)
        name = constraint_name(*entry)
        if entry not in required:
            raise LibertyError(f"{cell.name}: {name} is not a constraint of this flop")
        if entry in given:
            raise LibertyError(f"{cell.name}: {name} is given twice")
        given[entry] = (checked_values(cell, name, result.kind, result.values), checked_floors(cell, name, result))
    missing = [constraint_name(*entry) for entry in required if entry not in given]
    if missing:
        raise LibertyError(f"{cell.name}: no {', no '.join(missing)}")
    return {entry: given[entry] for entry in required}


def floor_comment(slews):
    """A comment that OpenSTA and liberty-parser skip, since an attribute of our own would make OpenSTA warn."""
    at = " and ".join(f"{number(slew)} ns" for slew in slews)
    return f"/* stimulus floor at {at} slew, the narrowest full-swing pulse, which already works */"


def constraint_table(lines, name, kind, rows, floors=()):
    template_name = WIDTH_TEMPLATE if kind == "pulse" else CONSTRAINT_TEMPLATE
    lines.append(f"        {name} ({template_name}) {{")
    lines.append(f'          index_1 ("{row(CONSTRAINT_SLEWS_NS)}");')
    if kind != "pulse":
        lines.append(f'          index_2 ("{row(CONSTRAINT_SLEWS_NS)}");')
    quoted = ", ".join(f'"{row(values)}"' for values in rows)
    lines.append(f"          values ({quoted});")
    if floors:
        lines.append(f"          {floor_comment(floors)}")
    lines.append("        }")


def flop_group(lines, cell, area, result):
    pins = flop_pins(cell)
    tables = constraint_tables(cell, result.constraints)
    loads = loads_pf(cell.name)
    lines.append(f"  cell ({cell.name}) {{")
    lines.append(f"    area : {number(area)};")
    lines.append(f'    cell_footprint : "{footprint(cell.name)}";')
    leakage_groups(lines, result.leakage)
    lines.append("    ff (IQ, IQN) {")
    lines.append(f'      clocked_on : "{cell.flop.clocked_on}";')
    lines.append(f'      next_state : "{cell.flop.next_state}";')
    lines.append(f'      clear : "{cell.flop.clear}";')
    lines.append("    }")

    for pin in cell.inputs:
        if pin not in result.capacitance:
            raise LibertyError(f"{cell.name}: input {pin} has no measured capacitance")
        lines.append(f"    pin ({pin}) {{")
        lines.append('      direction : "input";')
        if pin in pins.data:
            lines.append("      nextstate_type : data;")
        if pin == pins.clock:
            lines.append("      clock : true;")
        capacitances(lines, *result.capacitance[pin])
        groups = {}
        for (kind, constrained, related, edge), (rows, floors) in tables.items():
            if constrained == pin:
                groups.setdefault((kind, related), []).append((edge, rows, floors))
        for (kind, related), edges in groups.items():
            lines.append("      timing () {")
            lines.append(f'        related_pin : "{related}";')
            lines.append(f"        timing_type : {TIMING_TYPES[kind]};")
            for edge, rows, floors in sorted(edges, key=lambda item: item[0] != "rise"):
                constraint_table(lines, f"{edge}_constraint", kind, rows, floors)
            lines.append("      }")
        lines.append("    }")

    lines.append(f"    pin ({pins.output}) {{")
    lines.append('      direction : "output";')
    lines.append(f'      function : "{cell.outputs[0].function}";')
    lines.append(f"      max_capacitance : {number(loads[-1])};")
    lines.append("      timing () {")
    lines.append(f'        related_pin : "{pins.clock}";')
    lines.append("        timing_sense : non_unate;")
    lines.append("        timing_type : rising_edge;")
    for name in TIMING_TABLES:
        table(lines, 8, name, DELAY_TEMPLATE, result.clock[name], loads)
    lines.append("      }")
    lines.append("      timing () {")
    lines.append(f'        related_pin : "{pins.clear}";')
    lines.append(f"        timing_sense : {'negative_unate' if pins.clear_level else 'positive_unate'};")
    lines.append("        timing_type : clear;")
    for name in ("cell_fall", "fall_transition"):
        table(lines, 8, name, DELAY_TEMPLATE, result.clear[name], loads)
    lines.append("      }")
    lines.append("      internal_power () {")
    lines.append(f'        related_pin : "{pins.clock}";')
    for name in POWER_TABLES:
        table(lines, 8, name, ENERGY_TEMPLATE, result.clock[name], loads)
    lines.append("      }")
    lines.append("    }")
    lines.append("  }")


def constraint_templates(lines):
    lines.append(f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{")
    lines.append("    variable_1 : constrained_pin_transition;")
    lines.append("    variable_2 : related_pin_transition;")
    lines.append(f'    index_1 ("{row(CONSTRAINT_SLEWS_NS)}");')
    lines.append(f'    index_2 ("{row(CONSTRAINT_SLEWS_NS)}");')
    lines.append("  }")
    lines.append(f"  lu_table_template ({WIDTH_TEMPLATE}) {{")
    lines.append("    variable_1 : constrained_pin_transition;")
    lines.append(f'    index_1 ("{row(CONSTRAINT_SLEWS_NS)}");')
    lines.append("  }")


def template(lines, kind, name, slew_axis):
    lines.append(f"  {kind} ({name}) {{")
    lines.append(f"    variable_1 : {slew_axis};")
    lines.append("    variable_2 : total_output_net_capacitance;")
    lines.append(f'    index_1 ("{row(SLEWS_NS)}");')
    lines.append(f'    index_2 ("{row(LOADS_PF)}");')
    lines.append("  }")


def library_text(corner, cells):
    """cells: (cell, area, results, leakage) in the order they are to appear. The results of a flop are a
    FlopResult, which holds its leakage too."""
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
    check_footprints(cells)
    template(lines, "lu_table_template", DELAY_TEMPLATE, "input_net_transition")

    # Power tables name the input slew input_transition_time. OpenSTA's report_power stops on
    # input_net_transition there (STA-0226, unsupported table axes), though read_liberty takes it.
    template(lines, "power_lut_template", ENERGY_TEMPLATE, "input_transition_time")

    if any(cell.sequential for cell, *_ in cells):
        constraint_templates(lines)
    for cell, area, results, leakage in cells:
        cell_group(lines, cell, area, results, leakage)
    lines.append("}")
    return "\n".join(lines) + "\n"
