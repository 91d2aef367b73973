import numpy as np

from .liberty import unquote

PG_TYPES = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def format_number(value):
    if not np.isfinite(value):
        raise ValueError("a table value is not finite")
    return f"{value:.7g}"


def row(values):
    return ", ".join(format_number(v) for v in values)


def index_row(values):
    """An index axis printed with the fewest significant digits, seven to twelve, that keep it strictly increasing.

    The kit's driver waveform at ss_n40C_1v60 indexes 1.774768 and 1.7747683 ns, which seven digits print alike,
    and OpenSTA warns of a non-increasing index.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("an index needs one or more values in a row")
    if not np.all(np.isfinite(values)):
        raise ValueError("an index value is not finite")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"the index {', '.join(f'{v:.12g}' for v in values)} does not increase")
    for digits in range(7, 13):
        printed = [f"{v:.{digits}g}" for v in values]
        if np.all(np.diff([float(text) for text in printed]) > 0):
            return ", ".join(printed)
    raise ValueError(f"the index {', '.join(f'{v:.12g}' for v in values)} needs more than 12 digits to increase")


def template_name(table):
    if table.ndim == 1:
        return f"unfloat_disable_{table.shape[0]}"
    return f"unfloat_delay_{table.shape[0]}x{table.shape[1]}"


def table_text(name, index_1, index_2, values, time_unit, capacitance_unit, indent):
    """A delay or slew table, over slew and load, or over slew alone where index_2 is None."""
    pad = " " * indent
    values = np.asarray(values)
    lines = [f'{pad}{name} ("{template_name(values)}") {{', f'{pad}    index_1 ("{index_row(np.asarray(index_1) / time_unit)}");']
    if values.ndim == 2:
        lines.append(f'{pad}    index_2 ("{index_row(np.asarray(index_2) / capacitance_unit)}");')
        lines.append(f"{pad}    values ( \\")
        body = [f'{pad}        "{row(r)}"' for r in values / time_unit]
        lines.append(", \\\n".join(body) + " \\")
        lines.append(f"{pad}    );")
    else:
        lines.append(f'{pad}    values ("{row(values / time_unit)}");')
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def scalar_text(name, indent):
    pad = " " * indent
    return f'{pad}{name} ("scalar") {{\n{pad}    values ("0");\n{pad}}}'


def timing_sense(cell, timing_type):
    if timing_type == "combinational":
        return "negative_unate" if cell.inverting else "positive_unate"
    enable_rises = cell.enable_active_high
    if timing_type == "three_state_enable":
        return "positive_unate" if enable_rises else "negative_unate"
    return "negative_unate" if enable_rises else "positive_unate"


def timing_group(cell, related_pin, timing_type, tables, index_1, index_2, header):
    lines = [
        "            timing () {",
        f'                related_pin : "{related_pin}";',
        f"                timing_sense : {timing_sense(cell, timing_type)};",
        f"                timing_type : {timing_type};",
    ]
    for name in TABLES:
        if name in tables:
            lines.append(table_text(name, index_1, index_2, tables[name], header.time_unit, header.capacitance_unit, 16))

    # Z floats once the driver has let go, so a disable arc has no slew of its own; the scalar zero transitions, the
    # kit's form, keep OpenSTA from warning about a delay group without its transition group
    if timing_type == "three_state_disable":
        lines += [scalar_text("rise_transition", 16), scalar_text("fall_transition", 16)]
    lines.append("            }")
    return "\n".join(lines)


def cell_text(kit, cell, header, area, groups, capacitance):
    """One cell group; groups holds (related pin, timing type, tables, index_1, index_2) for each arc written."""
    max_slew = max(group[3][-1] for group in groups)
    loads = [group[4][-1] for group in groups if group[4] is not None]
    c_unit = header.capacitance_unit
    supplies = kit.supplies
    lines = [f'    cell ("{cell.name}") {{', f"        area : {format_number(area)};"]
    for role in ("ground", "pwell", "nwell", "power"):
        port = supplies[role]
        lines += [
            f'        pg_pin ("{port}") {{',
            f"            pg_type : {PG_TYPES[role]};",
            f'            voltage_name : "{port}";',
            "        }",
        ]
    for pin, rise, fall in (
        (cell.data, capacitance["data_rise"], capacitance["data_fall"]),
        (cell.enable, capacitance["enable_rise"], capacitance["enable_fall"]),
    ):
        lines += [
            f'        pin ("{pin}") {{',
            "            direction : input;",
            f"            capacitance : {format_number(max(rise, fall) / c_unit)};",
            f"            rise_capacitance : {format_number(rise / c_unit)};",
            f"            fall_capacitance : {format_number(fall / c_unit)};",
            f"            max_transition : {format_number(max_slew / header.time_unit)};",
            f'            related_power_pin : "{supplies["power"]}";',
            f'            related_ground_pin : "{supplies["ground"]}";',
            "        }",
        ]
    lines += [
        f'        pin ("{cell.output}") {{',
        "            direction : output;",
        f'            function : "{cell.function}";',
        f'            three_state : "{cell.three_state}";',
        f"            capacitance : {format_number(capacitance['output'] / c_unit)};",
    ]

    # the disable table has no load axis, so a cell whose only arc is its disable arc has no largest load to give
    if loads:
        lines.append(f"            max_capacitance : {format_number(max(loads) / c_unit)};")
    lines += [
        f'            related_power_pin : "{supplies["power"]}";',
        f'            related_ground_pin : "{supplies["ground"]}";',
    ]
    for related_pin, timing_type, tables, index_1, index_2 in groups:
        lines.append(timing_group(cell, related_pin, timing_type, tables, index_1, index_2, header))
    lines += ["        }", "    }", ""]
    return "\n".join(lines)


def header_text(kit, header, variant, shapes):
    """Library header from the kit file's conditions, under the kit's library name with the variant suffix."""
    name = f"{header.library}_unfloat_{variant}"
    lines = [
        f'library ("{name}") {{',
        f'    comment : "generated by unfloat-audit write from its own ngspice runs at {header.corner}, merged by make";',
        '    technology ("cmos");',
        "    delay_model : table_lookup;",
    ]
    for key, value in header.units.items():
        if isinstance(value, (list, tuple)):
            unit = f'{value[0]}, "{unquote(value[1])}"'
            lines.append(f"    {key} ({unit});")
        else:
            lines.append(f'    {key} : "{unquote(value)}";')
    for key, value in header.thresholds.items():
        lines.append(f"    {key} : {format_number(value)};")
    lines += [
        f"    slew_derate_from_library : {format_number(header.slew_derate)};",
        f"    nom_process : {format_number(header.process_factor)};",
        f"    nom_voltage : {format_number(header.voltage)};",
        f"    nom_temperature : {format_number(header.temperature)};",
        f'    default_operating_conditions : "{header.corner}";',
        f'    operating_conditions ("{header.corner}") {{',
        f"        process : {format_number(header.process_factor)};",
        f"        voltage : {format_number(header.voltage)};",
        f"        temperature : {format_number(header.temperature)};",
        "    }",
    ]
    for role in ("power", "ground", "nwell", "pwell"):
        volts = header.voltage if role in ("power", "nwell") else 0.0
        lines.append(f'    voltage_map ("{kit.supplies[role]}", {format_number(volts)});')
    for shape in sorted(set(shapes), key=lambda shape: (len(shape), shape)):
        if len(shape) == 1:
            lines += [
                f"    lu_table_template (unfloat_disable_{shape[0]}) {{",
                "        variable_1 : input_net_transition;",
                f'        index_1 ("{", ".join(str(k + 1) for k in range(shape[0]))}");',
                "    }",
            ]
            continue
        lines += [
            f"    lu_table_template (unfloat_delay_{shape[0]}x{shape[1]}) {{",
            "        variable_1 : input_net_transition;",
            "        variable_2 : total_output_net_capacitance;",
            f'        index_1 ("{", ".join(str(k + 1) for k in range(shape[0]))}");',
            f'        index_2 ("{", ".join(str(k + 1) for k in range(shape[1]))}");',
            "    }",
        ]
    if header.waveform.from_library:
        waveform = header.waveform
        lines += [
            "    lu_table_template (unfloat_driver_waveform) {",
            "        variable_1 : input_net_transition;",
            "        variable_2 : normalized_voltage;",
            f'        index_1 ("{", ".join(str(k + 1) for k in range(len(waveform.slews)))}");',
            f'        index_2 ("{", ".join(str(k + 1) for k in range(len(waveform.levels)))}");',
            "    }",
            "    normalized_driver_waveform (unfloat_driver_waveform) {",
            f'        index_1 ("{index_row(waveform.slews / header.time_unit)}");',
            f'        index_2 ("{index_row(waveform.levels)}");',
            "        values ( \\",
            ", \\\n".join(f'            "{row(r / header.time_unit)}"' for r in waveform.times) + " \\",
            "        );",
            "    }",
        ]
    lines.append("")
    return "\n".join(lines)


EDGE_NAMES = {"rise": "0 to Z", "fall": "1 to Z"}


def offgrid_row(cell, timing_type, scope, failed):
    name, check = max(failed, key=lambda item: item[1]["worst_share"])
    where = f"slew {check['slew'] * 1e12:.1f} ps"
    if check["load"] is not None and np.isfinite(check["load"]):
        where += f", load {check['load'] * 1e15:.3f} fF"
    return (
        f"offgrid:{cell.name}.{timing_type}/{scope} {name} misses the off-grid bound by a factor of "
        f"{check['worst_share']:.2f} ({check['worst_error'] * 1e12:+.2f} ps at {where})"
    )


def first_failing_limit(disable):
    """The first limit that did not converge, by slew and then edge, 0 to Z first."""
    failed = [limit for limit in disable["limits"] if not limit["converged"]]
    if not failed:
        return None
    return min(failed, key=lambda limit: (limit["slew"], list(EDGE_NAMES).index(limit["edge"])))


def limit_figure(limit):
    """The figure that failed at a limit: its reasons, with the loads it reached and its constants there."""
    loads = ", ".join(f"{load * 1e15:.1f}" for load in limit["loads"])
    constants = ", ".join(f"{value * 1e12:.2f}" for value in limit["constants"])
    return (
        f"{'; '.join(limit['reasons'])} (loads {loads} fF, constants {constants} ps, "
        f"limit {limit['c_inf'] * 1e12:.2f} ps)"
    )


def disable_row(cell, disable, scope):
    """Pending row of a disable arc left out: the first slew and edge whose limit over the load did not converge, with
    the figure that failed, and each edge whose opening, solver or held-run check missed."""
    misses = [disable["opening_misses"][edge] for edge in sorted(disable["opening_misses"])]
    misses += [disable["solver_misses"][edge] for edge in sorted(disable["solver_misses"])]
    misses += [f"{EDGE_NAMES[edge]}: {disable['held_misses'][edge]}" for edge in sorted(disable["held_misses"])]
    misses += [f"synthetic drivers at this corner: {failure}" for failure in disable["synthetic_misses"]]
    first = first_failing_limit(disable)
    if first is not None and not first["reasons"]:
        raise ValueError(f"{cell.name}/{scope}: a disable limit that did not converge gives no reason")
    if first is None and not misses:
        raise ValueError(f"{cell.name}/{scope}: the disable tables did not converge but every limit did and no check missed")
    parts = []
    if first is not None:
        failed = sum(not limit["converged"] for limit in disable["limits"])
        parts.append(
            f"{failed} of {len(disable['limits'])} limits over the load do not converge, the first at slew "
            f"{first['slew'] * 1e12:.1f} ps, {EDGE_NAMES[first['edge']]}: {limit_figure(first)}"
        )
    return f"disable:{cell.name}/{scope} three_state_disable left out: " + "; ".join(parts + misses)


def disable_values(disable):
    """Whether every limit of both edges converged, both edges held their solver, opening and held-run checks, and
    the synthetic drivers passed at the corner."""
    converged = all([disable["converged"]["cell_rise"], disable["converged"]["cell_fall"]])
    checks = not disable["solver_misses"] and not disable["opening_misses"] and not disable["held_misses"]
    return converged and checks and not disable["synthetic_misses"]


def select_groups(cell, record, scope):
    """Timing groups that meet their bounds, and a pending row for each arc left out."""
    groups = []
    left_out = []
    index_1, index_2 = np.array(record["index_1"]), np.array(record["index_2"])
    for arc, timing_type, related in (("combinational", "combinational", cell.data), ("enable", "three_state_enable", cell.enable)):
        checks = record["offgrid"][arc]
        failed = [(name, checks[name]) for name in TABLES if not checks[name]["passed"]]
        if failed:
            left_out.append(offgrid_row(cell, timing_type, scope, failed))
            continue
        tables = {name: np.array(t) for name, t in record["arcs"][arc].items()}
        groups.append((related, timing_type, tables, index_1, index_2))

    disable = record["disable"]
    if disable_values(disable):
        checks = disable["offgrid"]
        if checks is None:
            raise ValueError(f"{cell.name}/{scope}: the disable tables converged but hold no off-grid check")
        failed = [(name, checks[name]) for name in ("cell_rise", "cell_fall") if not checks[name]["passed"]]
        if failed:
            left_out.append(offgrid_row(cell, "three_state_disable", scope, failed))
        else:
            tables = {name: np.array(t) for name, t in disable["tables"].items()}
            groups.append((cell.enable, "three_state_disable", tables, np.array(disable["index_1"]), None))
    else:
        left_out.append(disable_row(cell, disable, scope))
    return groups, left_out
