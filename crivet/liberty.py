import math
import re
from dataclasses import dataclass, field

from . import function

TEMPLATE = "delay"
POWER_TEMPLATE = "energy"
CLOCK_TEMPLATE = "clock_delay"
CLOCK_POWER_TEMPLATE = "clock_energy"
PASSIVE_TEMPLATE = "clock_passive"
CONSTRAINT_TEMPLATE = "constraint"
DATA_TEMPLATE = "data_delay"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def get(self, name, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def every(self, name):
        return [value for key, value in self.attributes if key == name]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        found = [group for group in self.children(kind) if name is None or (group.args and group.args[0] == name)]
        return found[0] if found else None


# reader

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text, origin):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{origin}:{line}: cannot read {text[position:position + 20]!r}")
        word = match.group()
        if not (word.isspace() or word.startswith(("/*", "//")) or word == "\\\n"):
            yield word, line
        line += word.count("\n")
        position = match.end()


def plain(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text, origin="liberty"):
    """Reads Liberty text into nested groups; anything that is not Liberty syntax raises LibertyError."""
    stream = list(tokens(text, origin))
    position = 0

    def peek():
        return stream[position] if position < len(stream) else (None, stream[-1][1] if stream else 1)

    def take(expected=None):
        nonlocal position
        word, line = peek()
        if word is None:
            raise LibertyError(f"{origin}:{line}: file ends inside a group")
        if expected and word != expected:
            raise LibertyError(f"{origin}:{line}: expected '{expected}', found '{word}'")
        position += 1
        return word, line

    def arguments():
        take("(")
        values = []
        while peek()[0] != ")":
            word, line = take()
            if word in "{};:":
                raise LibertyError(f"{origin}:{line}: '{word}' inside an argument list")
            if word != ",":
                values.append(plain(word))
        take(")")
        return values

    def body(group):
        while True:
            word, line = peek()
            if word == "}":
                take()
                return
            if word is None:
                raise LibertyError(f"{origin}:{line}: group {group.kind} is not closed")
            name, line = take()
            if not re.match(r"^[A-Za-z_][\w.]*$", name):
                raise LibertyError(f"{origin}:{line}: '{name}' is not an attribute or group name")
            follow = peek()[0]
            if follow == ":":
                take()
                value, line = take()
                if value in "{}();:,":
                    raise LibertyError(f"{origin}:{line}: attribute {name} has no value")
                group.attributes.append((name, plain(value)))
                take(";")
            elif follow == "(":
                values = arguments()
                if peek()[0] == "{":
                    take()
                    inner = Group(name, values)
                    group.groups.append(inner)
                    body(inner)
                else:
                    group.attributes.append((name, values))
                    if peek()[0] == ";":
                        take()
            else:
                raise LibertyError(f"{origin}:{line}: '{name}' is followed by '{follow}'")

    kind, line = take()
    if kind != "library":
        raise LibertyError(f"{origin}:{line}: a Liberty file starts with 'library', not '{kind}'")
    library = Group(kind, arguments())
    take("{")
    body(library)
    if position != len(stream):
        raise LibertyError(f"{origin}:{stream[position][1]}: text after the library group")
    return library


def read(path):
    try:
        text = open(path).read()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: unreadable ({error.strerror or error})") from None
    return parse(text, str(path))


def numbers(value, origin):
    text = " ".join(value) if isinstance(value, list) else value
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{origin}: '{text}' is not a list of numbers") from None


def table(group, origin, template=None):
    """index_1, index_2 and values of a 2-D table as lists, indices from its template where it has none."""
    first = numbers(group.get("index_1") or (template and template.get("index_1")) or [], origin)
    second = numbers(group.get("index_2") or (template and template.get("index_2")) or [], origin)
    rows = [numbers(row, origin) for row in (group.get("values") or [])]
    if not first or not second or len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{origin}: table of {len(rows)} rows for {len(first)} x {len(second)} indices")
    return first, second, rows


def interpolate(first, second, rows, x, y):
    """Bilinear lookup with linear extrapolation past the edges, as timing tools do."""
    def bracket(index, value):
        for position in range(len(index) - 2):
            if value < index[position + 1]:
                return position
        return len(index) - 2

    i = bracket(first, x)
    j = bracket(second, y)
    tx = (x - first[i]) / (first[i + 1] - first[i])
    ty = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - tx) * (1 - ty) * rows[i][j] + tx * (1 - ty) * rows[i + 1][j]
            + (1 - tx) * ty * rows[i][j + 1] + tx * ty * rows[i + 1][j + 1])


# writer

def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"{value} is not a finite number")
    return f"{value:.6g}"


def check_table(name, rows, slews, loads, origin, rising_with_load=True):
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{origin} {name}: {len(rows)} rows for {len(slews)} x {len(loads)} indices")
    # a delay can be negative, where a slow input edge moves a light output past its midpoint first
    signed = name.startswith("cell_")
    for row in rows:
        for value in row:
            if not math.isfinite(value) or (value < 0 and not signed):
                raise LibertyError(f"{origin} {name}: value {value} is not a finite{'' if signed else ', positive'} time")
        if rising_with_load and any(later < earlier for earlier, later in zip(row, row[1:])):
            raise LibertyError(f"{origin} {name}: falls as the load grows ({', '.join(map(number, row))})")


def check_index(name, index):
    if len(index) < 2 or any(value <= 0 or not math.isfinite(value) for value in index):
        raise LibertyError(f"{name} index {index} must hold at least two positive values")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{name} index {index} must rise strictly")


def indices(slews, loads, indent):
    return [f'{indent}index_1 ("{", ".join(map(number, slews))}");', f'{indent}index_2 ("{", ".join(map(number, loads))}");']


def values_block(rows, indent):
    lines = [f'{indent}values ( \\']
    for position, row in enumerate(rows):
        end = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f'{indent}  "{", ".join(number(value) for value in row)}"{end}')
    lines.append(f"{indent});")
    return lines


def write(library):
    """Liberty text of one corner. library: name, corner (process, vdd, temp), slews, loads, cells."""
    slews, loads = library["slews"], library["loads"]
    check_index("slew", slews)
    check_index("load", loads)
    corner = library["corner"]
    index = [f'    index_1 ("{", ".join(map(number, slews))}");', f'    index_2 ("{", ".join(map(number, loads))}");']
    out = [
        f"library ({library['name']}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  capacitive_load_unit (1, pf);",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        f"  nom_process : 1;",
        f"  nom_voltage : {number(corner['vdd'])};",
        f"  nom_temperature : {number(corner['temp'])};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(slews[-1])};",
        f"  default_max_capacitance : {number(loads[-1])};",
        f"  voltage_map (VDD, {number(corner['vdd'])});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({library['name']}) {{",
        f"    process : 1;",
        f"    voltage : {number(corner['vdd'])};",
        f"    temperature : {number(corner['temp'])};",
        "  }",
        f"  default_operating_conditions : {library['name']};",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        *index,
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        *index,
        "  }",
    ]
    clocked = any("ff" in cell or "latch" in cell for cell in library["cells"])
    if clocked:
        clock_slews, data_slews, clock_loads = library["clock_slews"], library["data_slews"], library["clock_loads"]
        check_index("clock slew", clock_slews)
        check_index("data slew", data_slews)
        check_index("clock load", clock_loads)
        load_index = f'    index_2 ("{", ".join(map(number, clock_loads))}");'
        clock_index = [f'    index_1 ("{", ".join(map(number, clock_slews))}");', load_index]
        out += [f"  lu_table_template ({CLOCK_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;", *clock_index, "  }",
                f"  power_lut_template ({CLOCK_POWER_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
                "    variable_2 : total_output_net_capacitance;", *clock_index, "  }",
                f"  power_lut_template ({PASSIVE_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
                clock_index[0], "  }",
                f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
                f'    index_1 ("{", ".join(map(number, data_slews))}");', "  }",
                f"  lu_table_template ({DATA_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{", ".join(map(number, data_slews))}");',
                load_index, "  }"]
    for cell in library["cells"]:
        if "ff" in cell or "latch" in cell:
            out += clocked_lines(cell, library["clock_slews"], library["data_slews"], library["clock_loads"])
            continue
        out += cell_lines(cell, slews, loads)
    out.append("}")
    return "\n".join(out) + "\n"


def cell_lines(cell, slews, loads):
    name = cell["name"]
    out = [f"  cell ({name}) {{", f"    area : {number(cell['area'])};"]
    if cell.get("role") in ("tap", "filler"):
        out += [f'    cell_footprint : "{cell["role"]}";', "    dont_touch : true;", "    dont_use : true;"]
    states = cell.get("leakage", [])
    if states:
        out.append(f"    cell_leakage_power : {number(sum(value for _, value in states) / len(states))};")
        for when, value in states:
            out += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    else:
        out.append("    cell_leakage_power : 0;")
    out += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
            "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    inputs = [pin["name"] for pin in cell.get("pins", []) if pin["direction"] == "input"]
    for pin in cell.get("pins", []):
        out += pin_lines(name, pin, slews, loads, inputs)
    out.append("  }")
    return out


def table_group(name, template, rows, slews, loads, origin):
    check_table(name, rows, slews, loads, origin)
    return [f"        {name} ({template}) {{", *indices(slews, loads, "          "), *values_block(rows, "          "),
            "        }"]


def check_when(when, inputs, related, origin):
    """A condition on the cell's inputs other than the related pin."""
    try:
        names = function.Expression(when).inputs()
    except function.FunctionError as error:
        raise LibertyError(f"{origin}: when of the arc from {related}: {error}") from None
    if strays := [name for name in names if name not in inputs or name == related]:
        raise LibertyError(f"{origin}: when '{when}' of the arc from {related} names {', '.join(strays)}, "
                           f"which is not a side input")


def max_capacitance(pin, loads, origin):
    """A characterised load, so that no table is read past its last column."""
    value = pin.get("max_capacitance", loads[-1])
    if not any(math.isclose(value, load, rel_tol=1e-9) for load in loads):
        raise LibertyError(f"{origin}: max_capacitance {value} is not one of the loads {', '.join(map(number, loads))}")
    return value


def pin_lines(cell, pin, slews, loads, inputs):
    origin = f"{cell}/{pin['name']}"
    out = [f"    pin ({pin['name']}) {{", f"      direction : {pin['direction']};",
           "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    if pin["direction"] == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if not pin.get(key, 0) > 0:
                raise LibertyError(f"{origin}: input without a positive {key}")
            out.append(f"      {key} : {number(pin[key])};")
        out.append(f"      max_transition : {number(slews[-1])};")
        out.append("    }")
        return out
    out.append(f'      function : "{pin["function"]}";')
    out.append(f"      max_capacitance : {number(max_capacitance(pin, loads, origin))};")
    for arc in pin.get("timing", []):
        out += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
        if arc.get("when"):
            check_when(arc["when"], inputs, arc["related"], origin)
            out.append(f'        when : "{arc["when"]}";')
        for name in TABLES:
            if name not in arc:
                raise LibertyError(f"{origin}: arc from {arc['related']} has no {name} table")
            out += table_group(name, TEMPLATE, arc[name], slews, loads, origin)
        out.append("      }")
    for power in pin.get("power", []):
        out += ["      internal_power () {", f'        related_pin : "{power["related"]}";']
        if power.get("when"):
            check_when(power["when"], inputs, power["related"], origin)
            out.append(f'        when : "{power["when"]}";')
        for name in ("rise_power", "fall_power"):
            rows = power[name]
            if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                raise LibertyError(f"{origin} {name}: {len(rows)} rows for {len(slews)} x {len(loads)} indices")
            out.append(f"        {name} ({POWER_TEMPLATE}) {{")
            out += indices(slews, loads, "          ")
            out += values_block(rows, "          ")
            out.append("        }")
        out.append("      }")
    out.append("    }")
    return out


def row(values, origin, count):
    if len(values) != count:
        raise LibertyError(f"{origin}: {len(values)} values for {count} indices")
    return [f'            values ("{", ".join(number(value) for value in values)}");']


def clocked_lines(cell, clock_slews, data_slews, loads):
    """A flip-flop or a latch, with its constraints and clock pin."""
    name = cell["name"]
    out = [f"  cell ({name}) {{", f"    area : {number(cell['area'])};"]
    if cell.get("dont_use"):
        out.append("    dont_use : true;")
    states = cell.get("leakage", [])
    if not states:
        raise LibertyError(f"{name}: no leakage state")
    out.append(f"    cell_leakage_power : {number(sum(value for _, value in states) / len(states))};")
    for when, value in states:
        out += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    out += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
            "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    if "latch" in cell:
        latch = cell["latch"]
        out += [f"    latch ({latch['state']}, {latch['inverse']}) {{", f'      enable : "{latch["enable"]}";',
                f'      data_in : "{latch["data_in"]}";', "    }"]
    else:
        ff = cell["ff"]
        out += [f"    ff ({ff['state']}, {ff['inverse']}) {{", f'      clocked_on : "{ff["clocked_on"]}";',
                f'      next_state : "{ff["next_state"]}";', "    }"]
    for pin in cell["pins"]:
        origin = f"{name}/{pin['name']}"
        out += [f"    pin ({pin['name']}) {{", f"      direction : {pin['direction']};",
                "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if pin["direction"] == "input":
            if pin.get("clock"):
                out.append("      clock : true;")
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if not pin.get(key, 0) > 0:
                    raise LibertyError(f"{origin}: input without a positive {key}")
                out.append(f"      {key} : {number(pin[key])};")
            out.append(f"      max_transition : {number(pin['max_transition'])};")
            for constraint in pin.get("constraints", []):
                out += ["      timing () {", f'        related_pin : "{constraint["related"]}";',
                        f"        timing_type : {constraint['type']};"]
                for key in ("rise_constraint", "fall_constraint"):
                    out.append(f"        {key} ({CONSTRAINT_TEMPLATE}) {{")
                    out.append(f'          index_1 ("{", ".join(map(number, data_slews))}");')
                    out += [line[2:] for line in row(constraint[key], f"{origin} {constraint['type']}", len(data_slews))]
                    out.append("        }")
                out.append("      }")
            if "min_pulse_width" in pin:
                widths = pin["min_pulse_width"]
                out += ["      timing () {", f'        related_pin : "{pin["name"]}";', "        timing_type : min_pulse_width;",
                        f'        rise_constraint (scalar) {{ values ("{number(widths["high"])}"); }}',
                        f'        fall_constraint (scalar) {{ values ("{number(widths["low"])}"); }}', "      }"]
            if "passive_power" in pin:
                out.append("      internal_power () {")
                for key in ("rise_power", "fall_power"):
                    out += [f"        {key} ({PASSIVE_TEMPLATE}) {{", f'          index_1 ("{", ".join(map(number, clock_slews))}");',
                            *[line[2:] for line in row(pin["passive_power"][key], f"{origin} {key}", len(clock_slews))],
                            "        }"]
                out.append("      }")
            out.append("    }")
            continue
        out += [f'      function : "{pin["function"]}";', f"      max_capacitance : {number(max_capacitance(pin, loads, origin))};"]
        for arc in pin["timing"]:
            out += ["      timing () {", f'        related_pin : "{arc["related"]}";', f"        timing_sense : {arc['sense']};"]
            if arc.get("type"):
                out.append(f"        timing_type : {arc['type']};")
            template, index = (DATA_TEMPLATE, data_slews) if arc.get("data") else (CLOCK_TEMPLATE, clock_slews)
            for table in TABLES:
                out += table_group(table, template, arc[table], index, loads, origin)
            out.append("      }")
        for power in pin["power"]:
            out += ["      internal_power () {", f'        related_pin : "{power["related"]}";']
            for key in ("rise_power", "fall_power"):
                rows = power[key]
                if len(rows) != len(clock_slews) or any(len(values) != len(loads) for values in rows):
                    raise LibertyError(f"{origin} {key}: {len(rows)} rows for {len(clock_slews)} x {len(loads)} indices")
                out += [f"        {key} ({CLOCK_POWER_TEMPLATE}) {{", *indices(clock_slews, loads, "          "),
                        *values_block(rows, "          "), "        }"]
            out.append("      }")
        out.append("    }")
    out.append("  }")
    return out
