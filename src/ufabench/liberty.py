"""Liberty files of the library from the characterisation results, in the kit Liberty's units
(ns, pF, pJ, pW) and thresholds (50 % delay, 20-80 % transition), so they load beside
sg13g2_stdcell. Deterministic: cells, pins, arcs in a fixed order, every number printed with
the same format."""
from __future__ import annotations

import re

from .characterise import LOADS_PF, SLEWS_NS

CORNER_NAMES = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
LIB = "ufa_sg13g2"


def num(x: float) -> str:
    """Five significant digits, never exponent noise like -0."""
    s = f"{x:.5g}"
    return "0" if s in ("-0", "0") else s


def _index() -> list[str]:
    return [f'index_1 ("{", ".join(num(v) for v in SLEWS_NS)}");',
            f'index_2 ("{", ".join(num(v) for v in LOADS_PF)}");']


def _table(name: str, template: str, rows: list[list[float]], scale: float, ind: str) -> list[str]:
    out = [f"{ind}{name} ({template}) {{"] + [f"{ind}  {l}" for l in _index()]
    out.append(f"{ind}  values ( \\")
    for k, row in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        out.append(f'{ind}    "{", ".join(num(v * scale) for v in row)}"{end}')
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def liberty_function(expr: str) -> str:
    """Verilog expression of cell.yaml -> Liberty function syntax."""
    return "(" + re.sub(r"\s+", "", expr.replace("~", "!")) + ")"


def _max_tables(tables: list[list[list[float]]]) -> list[list[float]]:
    return [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def default_arcs(arcs: list[dict]) -> list[dict]:
    """Per (input, output) the state-independent arc a tool uses when no `when` applies: the
    worst of the state arcs; non_unate where the states disagree on the sense."""
    out = []
    keys = []
    for a in arcs:
        if (a["pin"], a["output"]) not in keys:
            keys.append((a["pin"], a["output"]))
    for pin, o in keys:
        group = [a for a in arcs if a["pin"] == pin and a["output"] == o]
        senses = {a["sense"] for a in group}
        d = {"pin": pin, "output": o, "when": "", "sdf_cond": "",
             "sense": senses.pop() if len(senses) == 1 else "non_unate"}
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            d[k] = _max_tables([a[k] for a in group])
        out.append(d)
    return out


def cell_group(cell, area: float, char: dict) -> list[str]:
    """One `cell ( ... )` group."""
    L = [f"  cell ({cell.name}) {{", f"    area : {num(area)};"]
    leak = char["leakage_W"]
    L.append(f"    cell_leakage_power : {num(sum(leak.values()) / len(leak) * 1e12)};")
    for bits in sorted(leak):
        when = "&".join(p if b == "1" else f"!{p}" for p, b in zip(cell.inputs, bits))
        L += ["    leakage_power () {", f"      value : {num(leak[bits] * 1e12)};",
              f'      when : "{when}";', "    }"]
    for p in cell.inputs:
        c = char["pin_cap_F"][p]
        rise, fall = c["rise"] * 1e12, c["fall"] * 1e12
        L += [f"    pin ({p}) {{", '      direction : "input";', f"      max_transition : {num(SLEWS_NS[-1])};",
              f"      capacitance : {num((rise + fall) / 2)};", f"      rise_capacitance : {num(rise)};",
              f"      fall_capacitance : {num(fall)};", "    }"]
    arcs = char["arcs"]
    for o in cell.outputs:
        L += [f"    pin ({o}) {{", '      direction : "output";',
              f'      function : "{liberty_function(cell.function[o])}";',
              f"      min_capacitance : {num(LOADS_PF[0])};", f"      max_capacitance : {num(LOADS_PF[-1])};"]
        mine = [a for a in arcs if a["output"] == o]
        for a in mine + default_arcs(mine):
            L += ["      timing () {", f'        related_pin : "{a["pin"]}";']
            if a["when"]:
                L.append(f'        sdf_cond : "{a["sdf_cond"]}";')
            L += [f"        timing_sense : {a['sense']};", "        timing_type : combinational;"]
            if a["when"]:
                L.append(f'        when : "{a["when"]}";')
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(k, "TIMING_DELAY_7x7ds1", a[k], 1e9, "        ")
            L.append("      }")
        for a in mine:
            L += ["      internal_power () {", f'        related_pin : "{a["pin"]}";',
                  f'        when : "{a["when"]}";']
            for k in ("rise_power", "fall_power"):
                L += _table(k, "POWER_7x7ds1", a[k], 1e12, "        ")
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def library(corner: str, cells: list[tuple]) -> str:
    """The whole file for one corner; cells is [(cell, area_um2, char_result)] in name order."""
    name = f"{LIB}_{CORNER_NAMES[corner]}"
    ch0 = cells[0][2]
    L = [f"/* {name}: ufabench full-adder cells for IHP SG13G2, characterised with ngspice on",
         "   their Magic-extracted netlists; generated by `make lib`, do not edit. */",
         f"library ({name}) {{",
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";',
         '  pulling_resistance_unit : "1kohm";',
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.006;",
         "  default_input_pin_cap : 0.006;",
         "  default_output_pin_cap : 0;",
         f"  default_max_transition : {num(SLEWS_NS[-1])};"]
    for what in ("input_threshold_pct", "output_threshold_pct"):
        L += [f"  {what}_fall : 50;", f"  {what}_rise : 50;"]
    L += ["  nom_process : 1;", f"  nom_temperature : {num(ch0['temp'])};", f"  nom_voltage : {num(ch0['vdd'])};",
          "  slew_derate_from_library : 1;",
          "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
          "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
          f"  operating_conditions ({name}) {{", "    process : 1;",
          f"    temperature : {num(ch0['temp'])};", f"    voltage : {num(ch0['vdd'])};", "  }",
          f"  default_operating_conditions : {name};",
          "  lu_table_template (TIMING_DELAY_7x7ds1) {", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;"] + [f"    {l}" for l in _index()] + ["  }",
          "  power_lut_template (POWER_7x7ds1) {", "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;"] + [f"    {l}" for l in _index()] + ["  }"]
    for cell, area, ch in cells:
        L += cell_group(cell, area, ch)
    L.append("}")
    return "\n".join(L) + "\n"
