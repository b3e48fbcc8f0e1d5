"""Liberty parts for one cell and corner, joined into one library for each corner."""

import argparse
import re
import sys
from pathlib import Path

from tunedgatecells import expr
from tunedgatecells.expr import InputError
from tunedgatecells.views import characterise, states

LIBRARY = "tunedgatecells"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_SLEW_2"
ENERGY_SLEWS = tuple(characterise.probe_points()[index].slew for index in characterise.ENERGY_PROBES)
MAX_CAPACITANCE = 0.3
GENERATOR = "tunedgatecells.views.liberty"


class LibertyError(InputError):
    pass


def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def table(kind, template, values, indent):
    slews, loads = characterise.SLEWS_NS, characterise.LOADS_PF
    if len(values) != len(slews) * len(loads):
        raise LibertyError(f"{kind}: {len(values)} values, the grid has {len(slews) * len(loads)}")
    pad = " " * indent
    rows = [values[index * len(loads):(index + 1) * len(loads)] for index in range(len(slews))]
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{numbers(slews)}");',
             f'{pad}  index_2 ("{numbers(loads)}");',
             f"{pad}  values ( \\"]
    for number, values_row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{numbers(values_row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def area_of(lef):
    try:
        text = Path(lef).read_text()
    except OSError:
        raise LibertyError(f"{lef} is missing: run `tunedgatecells layout` first") from None
    match = re.search(r"^\s*SIZE\s+([0-9]+(?:\.[0-9]+)?)\s+BY\s+([0-9]+(?:\.[0-9]+)?)\s*;", text, re.M)
    if match is None:
        raise LibertyError(f"{lef} has no SIZE statement that reads as two numbers")
    return float(match.group(1)) * float(match.group(2))


def liberty_function(name, root):
    try:
        gate = expr.parse_gate(states.expression_of(name, root))
    except InputError as error:
        raise LibertyError(str(error)) from None
    return "!" + render(gate.pull_down_tree)


def render(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return "!" + render(tree[1])
    operator = "*" if kind == "and" else "+"
    return "(" + operator.join(render(child) for child in tree[1]) + ")"


def part(figures, area, function):
    """The cell group of one cell at one corner."""
    if figures.get("mode") != "grid":
        raise LibertyError(f"{figures.get('cell')}: Liberty needs the full grid, these figures are {figures.get('mode')}")
    name = figures["cell"]
    lines = [f"  cell ({name}) {{",
             f"    area : {area:.6g};",
             f"    cell_leakage_power : {figures['leakage_mean_pw']:.6g};"]
    for entry in figures["leakage"]:
        lines += ["    leakage_power () {",
                  f"      value : {entry['power_pw']:.6g};",
                  f'      when : "{entry["when"]}";',
                  "    }"]

    lines += [f"    pin ({figures['output']}) {{",
              '      direction : "output";',
              f'      function : "{function}";',
              f"      max_capacitance : {MAX_CAPACITANCE:g};"]
    for arc in figures["arcs"]:
        lines += ["      timing () {",
                  f'        related_pin : "{arc["related_pin"]}";',
                  f"        timing_sense : {arc['sense']};",
                  "        timing_type : combinational;"]
        lines += table("cell_rise", DELAY_TEMPLATE, arc["rise"]["delay"], 8)
        lines += table("rise_transition", DELAY_TEMPLATE, arc["rise"]["transition"], 8)
        lines += table("cell_fall", DELAY_TEMPLATE, arc["fall"]["delay"], 8)
        lines += table("fall_transition", DELAY_TEMPLATE, arc["fall"]["transition"], 8)
        lines.append("      }")
    for arc in figures["arcs"]:
        if arc["rise"]["energy_slews_ns"] != list(ENERGY_SLEWS) or arc["fall"]["energy_slews_ns"] != list(ENERGY_SLEWS):
            raise LibertyError(f"{name}: the energy of {arc['related_pin']} was taken at other slews than {ENERGY_SLEWS}")
        falls = {entry["when"]: entry["energy"] for entry in arc["fall"]["state_energy"]}
        rises = {entry["when"]: entry["energy"] for entry in arc["rise"]["state_energy"]}
        for when in sorted(set(rises) ^ set(falls)):
            edge = "rising" if when in rises else "falling"
            raise LibertyError(f"{name}: state {when} of {arc['related_pin']} has a {edge} energy only")
        for when, values in [*rises.items(), *falls.items()]:
            if len(values) != len(ENERGY_SLEWS):
                raise LibertyError(f"{name}: state {when} of {arc['related_pin']} has {len(values)} energies "
                                   f"for {len(ENERGY_SLEWS)} slews")
        for entry in arc["rise"]["state_energy"]:
            lines += ["      internal_power () {",
                      f'        related_pin : "{arc["related_pin"]}";',
                      f'        when : "{entry["when"]}";']
            for kind, values in (("rise_power", entry["energy"]), ("fall_power", falls[entry["when"]])):
                lines += [f"        {kind} ({POWER_TEMPLATE}) {{",
                          f'          index_1 ("{numbers(ENERGY_SLEWS)}");',
                          f'          values ("{numbers(values)}");',
                          "        }"]
            lines.append("      }")
    lines.append("    }")

    for pin in figures["inputs"]:
        values = figures["pins"][pin]
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  f"      max_transition : {characterise.SLEWS_NS[-1]:g};",
                  f"      capacitance : {values['capacitance']:.6g};",
                  f"      rise_capacitance : {values['rise_capacitance']:.6g};",
                  f"      fall_capacitance : {values['fall_capacitance']:.6g};",
                  "    }"]
    lines.append("  }")
    return "\n".join(lines) + "\n"


def header(corner):
    name = f"{LIBRARY}_{corner['name']}"
    slews, loads = numbers(characterise.SLEWS_NS), numbers(characterise.LOADS_PF)
    return f"""/* Generated by {GENERATOR} from our own ngspice runs; do not edit */
library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : {MAX_CAPACITANCE:g};
  default_max_fanout : 8;
  default_max_transition : {characterise.SLEWS_NS[-1]:g};
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {corner['temp']:g};
  nom_voltage : {corner['vdd']:g};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : {characterise.SLEW_LOW * 100:g};
  slew_lower_threshold_pct_rise : {characterise.SLEW_LOW * 100:g};
  slew_upper_threshold_pct_fall : {characterise.SLEW_HIGH * 100:g};
  slew_upper_threshold_pct_rise : {characterise.SLEW_HIGH * 100:g};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {corner['temp']:g};
    voltage : {corner['vdd']:g};
  }}
  default_operating_conditions : {name};
  lu_table_template ({DELAY_TEMPLATE}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  power_lut_template ({POWER_TEMPLATE}) {{
    variable_1 : input_transition_time;
    index_1 ("{numbers(ENERGY_SLEWS)}");
  }}
"""


def read_figures(path):
    return characterise.load(path, LibertyError)


def write_part(name, corner, root=Path(".")):
    root = Path(root)
    figures = read_figures(root / "build" / "views" / "char" / corner / f"{name}.json")
    text = part(figures, area_of(root / "build" / "layout" / f"{name}.lef"), liberty_function(name, root))
    target = root / "build" / "views" / "lib" / corner / f"{name}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def join(corner, cells, root=Path(".")):
    """One library for a corner, its cells in name order."""
    root = Path(root)
    if not cells:
        raise LibertyError("no cell to join")
    parts, corner_figures = [], None
    for name in sorted(cells):
        path = root / "build" / "views" / "lib" / corner / f"{name}.lib"
        try:
            parts.append(path.read_text())
        except OSError:
            raise LibertyError(f"{path} is missing: run `tunedgatecells views {name}` first") from None
        figures = read_figures(root / "build" / "views" / "char" / corner / f"{name}.json")
        for other in sorted((root / "build" / "views" / "char").glob(f"*/{name}.json")):
            if read_figures(other)["netlist_sha256"] != figures["netlist_sha256"]:
                raise LibertyError(f"{other} and the {corner} figures of {name} come from different netlists: "
                                   f"characterise every corner again")
        if corner_figures is None:
            corner_figures = figures["corner"]
        elif figures["corner"] != corner_figures:
            raise LibertyError(f"{name} was characterised at {figures['corner']}, the others at {corner_figures}")
    target = root / "build" / "views" / "lib" / f"{LIBRARY}_{corner}.lib"
    target.write_text(header(corner_figures) + "".join(parts) + "}\n")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tunedgatecells.views.liberty")
    parser.add_argument("--join", metavar="CORNER", required=True, help="corner whose parts are joined")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        print(f"liberty: {join(arguments.join, arguments.cells)}")
    except InputError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
