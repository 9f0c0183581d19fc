"""Liberty header reading and writing"""

import hashlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..errors import ObolError
from ..model import Cell, TimingGroup

# header attributes, in written order
HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "default_max_transition", "default_operating_conditions",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage",
]
NUMERIC = {
    "default_max_transition", "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
    "output_threshold_pct_rise", "slew_derate_from_library", "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage",
}
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass
class Header:
    """Header values of one corner, read from the kit's Liberty file."""
    source: Path
    attributes: dict[str, str]
    capacitive_load_unit: str
    voltage_maps: list[tuple[str, str]]
    operating_conditions: str            # whole group text
    driver_template: str                 # lu_table_template group text
    driver_waveform: str                 # normalized_driver_waveform group text

    def number(self, name: str) -> float:
        return float(self.attributes[name])


def _closing(text: str, start: int, source, what: str) -> int:
    """Position of the brace that closes the one at `start`."""
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position
    raise ObolError(f"{source}: unbalanced braces in group {what!r}")


def _group(text: str, opener: str, source: Path) -> str:
    """Text of the first group whose head matches opener, braces balanced."""
    match = re.search(opener, text)
    if not match:
        raise ObolError(f"{source}: header has no group matching {opener!r}")
    return text[match.start():_closing(text, text.index("{", match.start()), source, opener) + 1]


def read_header(corner: str, path: Path | None = None) -> Header:
    source = path or kit.kit_liberty(corner)
    if not source.is_file():
        raise ObolError(f"missing kit Liberty file: {source}")
    text = source.read_text()

    # cut the header off at the first cell
    head = text.split("\n    cell (", 1)[0] if "\n    cell (" in text else re.split(r"\bcell\s*\(", text, 1)[0]
    head = re.sub(r"/\*.*?\*/", "", head, flags=re.S)

    # read simple attributes
    attributes = {}
    for name in HEADER_ATTRIBUTES:
        match = re.search(rf"^\s*{name}\s*:\s*([^;]+);", head, re.M)
        if not match:
            raise ObolError(f"{source}: header has no {name}")
        value = match.group(1).strip()
        if name in NUMERIC:
            try:
                float(value)
            except ValueError:
                raise ObolError(f"{source}: {name} is not a number: {value}") from None
        attributes[name] = value
    if attributes["default_operating_conditions"].strip('"') != corner:
        raise ObolError(f"{source}: default_operating_conditions is {attributes['default_operating_conditions']}, not {corner}")

    # read complex attributes and groups
    load_unit = re.search(r"capacitive_load_unit\s*\(([^)]*)\)", head)
    if not load_unit:
        raise ObolError(f"{source}: header has no capacitive_load_unit")
    maps = re.findall(r'voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([-\d.eE+]+)\s*\)', head)
    if not maps:
        raise ObolError(f"{source}: header has no voltage_map")
    return Header(
        source=source,
        attributes=attributes,
        capacitive_load_unit=load_unit.group(1).strip(),
        voltage_maps=maps,
        operating_conditions=_group(head, rf'operating_conditions\s*\(\s*"?{corner}"?\s*\)', source),
        driver_template=_group(head, r'lu_table_template\s*\(\s*"?driver_waveform_template"?\s*\)', source),
        driver_waveform=_group(head, r"normalized_driver_waveform\s*\(", source),
    )


def lef_area(cell: str, path: Path | None = None) -> float:
    """Cell area in um2 from the SIZE of the kit's LEF macro."""
    source = path or kit.cell_lef()
    name = kit.full_name(cell)
    text = source.read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise ObolError(f"{source}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise ObolError(f"{source}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


@dataclass
class Tables:
    """Delay and transition tables of one timing group, in ns, indexed [transition][load]."""
    transitions: list[float]     # ns
    loads: list[float]           # pF
    cell_rise: list[list[float]]
    rise_transition: list[list[float]]
    cell_fall: list[list[float]]
    fall_transition: list[list[float]]

    def check(self, where: str) -> None:
        shape = (len(self.transitions), len(self.loads))
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            table = getattr(self, name)
            if len(table) != shape[0] or any(len(row) != shape[1] for row in table):
                raise ObolError(f"{where}: {name} is not {shape[0]} by {shape[1]}")
            if any(not math.isfinite(value) for row in table for value in row):
                raise ObolError(f"{where}: {name} holds a value that is not a number")
            # allow negative delays only
            # A slow input into a small load gives a negative delay, but never a negative transition.
            if name.endswith("transition") and any(not value > 0 for row in table for value in row):
                raise ObolError(f"{where}: {name} holds a value that is not positive")
        for axis in (self.transitions, self.loads):
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise ObolError(f"{where}: an index is not increasing")


@dataclass
class CellView:
    cell: Cell
    functions: dict[str, str]                       # output -> expression
    area: float                                     # um2
    capacitance: dict[str, tuple[float, float]]     # input -> (rise, fall) pF
    max_capacitance: dict[str, float]               # output -> pF
    groups: list[tuple[TimingGroup, Tables]] = field(default_factory=list)


def _reindent(text: str, depth: int) -> list[str]:
    """Group text re-indented by brace depth, two spaces a level."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("}"):
            depth -= 1
        lines.append("  " * depth + line)
        depth += line.count("{") - line.count("}") + (1 if line.startswith("}") else 0)
    return lines


def _number(value: float) -> str:
    return f"{value:.6g}" if abs(value) >= 1e-4 else f"{value:.6e}"


def _index(values: list[float]) -> str:
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _template_name(tables: Tables, templates: dict) -> str:
    return templates[(tuple(tables.transitions), tuple(tables.loads))]


def template_name(transitions: list[float], loads: list[float]) -> str:
    """A grid's template name, taken from its indexes so that any subset of cells keeps it."""
    text = _index(transitions) + _index(loads)
    return "obol_delay_" + hashlib.sha256(text.encode()).hexdigest()[:10]


def _table(name: str, tables: Tables, values: list[list[float]], indent: str, template: str) -> list[str]:
    rows = [indent + "    " + _index(row) for row in values]
    return [
        f'{indent}{name} ("{template}") {{',
        f"{indent}  index_1({_index(tables.transitions)});",
        f"{indent}  index_2({_index(tables.loads)});",
        f"{indent}  values( \\",
        *[row + (", \\" if number < len(rows) - 1 else " \\") for number, row in enumerate(rows)],
        f"{indent}  );",
        f"{indent}}}",
    ]


def _sdf_condition(group: TimingGroup) -> str:
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in group.side)


def write(corner: str, header: Header, views: list[CellView], command: str, source: str, note: str = "") -> str:
    """Whole Liberty text of one corner; `source` names the revision and ngspice that made it."""
    if not source.strip():
        raise ObolError(f"obol_sc_hd__{corner}: no source revision to name in the header")
    name = f"obol_sc_hd__{corner}"
    lines = [
        "/*",
        f" * {name}: sky130_fd_sc_hd cells characterised by obol-noise with ngspice.",
        f" * Generated file, written by: {command}",
        f" * Source: {source}",
        f" * Header values are read from {header.source.name} of the kit. Every table, capacitance",
        " * and limit below is measured in the project's own ngspice runs.",
    ]
    lines += [f" * {line}" for line in note.splitlines()]
    lines += [" */", f"library ({name}) {{"]

    # header values from the kit
    lines.append('  technology ("cmos");')
    for attribute in HEADER_ATTRIBUTES:
        lines.append(f"  {attribute} : {header.attributes[attribute]};")
    lines.append(f"  capacitive_load_unit ({header.capacitive_load_unit});")
    for supply, value in header.voltage_maps:
        lines.append(f"  voltage_map ({supply}, {value});")
    for group in (header.operating_conditions, header.driver_template, header.driver_waveform):
        lines += _reindent(group, 1)

    # write a template for each grid
    # ABC's reader asserts when a table's index differs from its template's.
    templates: dict[tuple, str] = {}
    for view in views:
        for _, tables in view.groups:
            key = (tuple(tables.transitions), tuple(tables.loads))
            if key not in templates:
                templates[key] = template_name(tables.transitions, tables.loads)
                lines += [
                    f"  lu_table_template ({templates[key]}) {{",
                    "    variable_1 : input_net_transition;",
                    "    variable_2 : total_output_net_capacitance;",
                    f"    index_1 ({_index(tables.transitions)});",
                    f"    index_2 ({_index(tables.loads)});",
                    "  }",
                ]
    for view in views:
        lines += _cell(view, templates)
    lines.append("}")
    return "\n".join(lines) + "\n"


def _cell(view: CellView, templates: dict) -> list[str]:
    cell = view.cell
    lines = [
        f'  cell ("{cell.name}") {{',
        f"    area : {_number(view.area)};",
        '    driver_waveform_rise : "ramp";',
        '    driver_waveform_fall : "ramp";',
    ]

    # supply pins
    supplies = {
        "VGND": ("primary_ground", "VNB", None),
        "VNB": ("pwell", None, "device_layer"),
        "VPB": ("nwell", None, "device_layer"),
        "VPWR": ("primary_power", "VPB", None),
    }
    for supply in SUPPLY_PINS:
        if supply not in cell.ports:
            raise ObolError(f"{cell.name}: no supply port {supply}")
        kind, bias, connection = supplies[supply]
        lines.append(f'    pg_pin ("{supply}") {{')
        lines.append(f"      pg_type : {kind};")
        if bias:
            lines.append(f'      related_bias_pin : "{bias}";')
        if connection:
            lines.append(f"      physical_connection : {connection};")
        lines.append(f"      voltage_name : {supply};")
        lines.append("    }")

    # input pins
    for pin in cell.inputs:
        if pin not in view.capacitance:
            raise ObolError(f"{cell.name}: no capacitance measured for pin {pin}")
        rise, fall = view.capacitance[pin]
        lines += [
            f'    pin ("{pin}") {{',
            "      direction : input;",
            f"      capacitance : {_number(max(rise, fall))};",
            f"      rise_capacitance : {_number(rise)};",
            f"      fall_capacitance : {_number(fall)};",
            '      related_power_pin : "VPWR";',
            '      related_ground_pin : "VGND";',
            "    }",
        ]

    # output pins with their timing groups
    for output in cell.outputs:
        lines += [
            f'    pin ("{output}") {{',
            "      direction : output;",
            f'      function : "{view.functions[output]}";',
            f"      max_capacitance : {_number(view.max_capacitance[output])};",
            '      related_power_pin : "VPWR";',
            '      related_ground_pin : "VGND";',
        ]
        for group, tables in view.groups:
            if group.output != output:
                continue
            tables.check(f"{cell.name} {group.pin} when {group.when}")
            lines += [
                "      timing () {",
                f'        related_pin : "{group.pin}";',
                f"        timing_sense : {group.sense};",
                "        timing_type : combinational;",
            ]
            if group.side:
                lines.append(f'        when : "{group.when}";')
                lines.append(f'        sdf_cond : "{_sdf_condition(group)}";')
            template = _template_name(tables, templates)
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(name, tables, getattr(tables, name), "        ", template)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# reading written libraries

def _bodies(text: str, head: str, source: str) -> list[tuple[re.Match, str]]:
    """Each group whose head matches, with its text between the braces; nested matches are skipped."""
    found = []
    end = 0
    for match in re.finditer(head, text):
        if match.start() < end:
            continue
        start = text.find("{", match.end() - 1)
        if start < 0:
            raise ObolError(f"{source}: group {match.group(0).strip()!r} has no body")
        position = _closing(text, start, source, match.group(0).strip())
        found.append((match, text[start + 1:position]))
        end = position + 1
    return found


def _numbers(text: str, source: str) -> list[float]:
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise ObolError(f"{source}: index {text!r} holds a value that is not a number") from None


def cell_texts(path: Path) -> dict[str, str]:
    """Each cell group's whole text, by cell name."""
    path = Path(path)
    if not path.is_file():
        raise ObolError(f"no Liberty file {path}")
    text = path.read_text()
    cells = {match.group(1): match.group(0) + body + "}"
             for match, body in _bodies(text, r'(?m)^  cell \("?(\w+)"?\) \{$', str(path))}
    if not cells:
        raise ObolError(f"{path} holds no cell")
    return cells


def _timing_groups(path: Path):
    """Each timing group of a written library: its key (cell, pin, output, when), a place name and its text."""
    keys = set()
    for name, cell_text in cell_texts(path).items():
        cell = kit.short_name(name)
        for pin_match, pin_body in _bodies(cell_text, r'\bpin \("?(\w+)"?\) \{', str(path)):
            for _, timing in _bodies(pin_body, r"\btiming \(\) \{", str(path)):
                where = f"{path}: {name} pin {pin_match.group(1)}"
                related = re.findall(r'related_pin : "(\w+)";', timing)
                if len(related) != 1:
                    raise ObolError(f"{where}: a timing group names {len(related)} related pins")
                when = re.findall(r'\bwhen : "([^"]*)";', timing)
                if len(when) > 1:
                    raise ObolError(f"{where}: a timing group holds {len(when)} when states")
                key = (cell, related[0], pin_match.group(1), when[0] if when else "")
                if key in keys:
                    raise ObolError(f"{where}: two timing groups of related pin {related[0]} when {key[3] or '-'}")
                keys.add(key)
                yield key, f"{where}, related pin {related[0]}", timing
    if not keys:
        raise ObolError(f"{path} holds no timing group")


def read_grids(path: Path) -> dict[tuple[str, str, str, str], tuple[list[float], list[float]]]:
    """Transitions and loads of every timing group that a written library holds.

    Keys are (cell, pin, output, when) with the cell's short name; the four tables
    of a group must share one grid.
    """
    grids = {}
    for key, where, timing in _timing_groups(path):
        tables = re.findall(r'index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);', timing)
        if len(tables) != 4:
            raise ObolError(f"{where}: {len(tables)} tables, expected 4")
        if len(set(tables)) != 1:
            raise ObolError(f"{where}: the tables' indexes differ")
        grids[key] = (_numbers(tables[0][0], where), _numbers(tables[0][1], where))
    return grids


def delay_at(table: tuple[list[float], list[float], list[list[float]]], load: float, where: str) -> float:
    """A cell_rise or cell_fall table of read_delays at its smallest transition and a load in farads, in seconds."""
    from .characterise import bilinear

    transitions, loads, values = table
    picofarads = load * 1e12
    if not loads[0] <= picofarads <= loads[-1]:
        raise ObolError(f"load {load * 1e15:g} fF is outside the {where} table")
    return bilinear(transitions, loads, values, transitions[0], picofarads) * 1e-9


def _pin_capacitances(path: Path, direction: str, names: tuple[str, ...]) -> dict[tuple[str, str], dict[str, float]]:
    """The named capacitances in pF of every pin of one direction, keyed by (cell, pin) with the cell's short name."""
    found = {}
    for name, cell_text in cell_texts(path).items():
        cell = kit.short_name(name)
        for pin_match, body in _bodies(cell_text, r'\bpin \("?(\w+)"?\) \{', str(path)):
            if f"direction : {direction};" not in body:
                continue
            where = f"{path}: {name} pin {pin_match.group(1)}"
            values = {}
            for attribute in names:
                numbers = re.findall(rf"\b{attribute} : ([^;]*);", body)
                if len(numbers) != 1:
                    raise ObolError(f"{where}: {len(numbers)} {attribute} values")
                try:
                    values[attribute] = float(numbers[0])
                except ValueError:
                    values[attribute] = math.nan
                if not (math.isfinite(values[attribute]) and values[attribute] > 0.0):
                    raise ObolError(f"{where}: {attribute} {numbers[0].strip()!r} is not a positive capacitance")
            found[(cell, pin_match.group(1))] = values
    if not found:
        raise ObolError(f"{path} holds no {direction} pin")
    return found


def read_pin_capacitances(path: Path) -> dict[tuple[str, str], dict[str, float]]:
    """rise_capacitance and fall_capacitance in pF of every input pin, keyed by (cell, pin) with the cell's short name."""
    found = _pin_capacitances(path, "input", ("rise_capacitance", "fall_capacitance"))
    return {key: {"rise": values["rise_capacitance"], "fall": values["fall_capacitance"]} for key, values in found.items()}


def read_max_capacitances(path: Path) -> dict[tuple[str, str], float]:
    """max_capacitance in pF of every output pin, keyed by (cell, pin) with the cell's short name."""
    return {key: values["max_capacitance"] for key, values in _pin_capacitances(path, "output", ("max_capacitance",)).items()}


def read_delays(path: Path) -> dict[tuple[str, str, str, str], dict[str, tuple[list[float], list[float], list[list[float]]]]]:
    """cell_rise and cell_fall of every timing group, keyed as read_grids keys them."""
    delays = {}
    for key, where, timing in _timing_groups(path):
        found = {}
        for table_match, body in _bodies(timing, r'\b(cell_rise|cell_fall) \("?\w+"?\) \{', where):
            table = table_match.group(1)
            if table in found:
                raise ObolError(f"{where}: a second {table} table")
            indexes = re.findall(r'index_([12])\("([^"]*)"\);', body)
            rows = re.findall(r'"([^"]*)"', body[body.find("values"):])
            if [number for number, _ in indexes] != ["1", "2"] or not rows:
                raise ObolError(f"{where}: {table} needs index_1, index_2 and values")
            transitions = _numbers(indexes[0][1], where)
            loads = _numbers(indexes[1][1], where)
            values = [_numbers(row, where) for row in rows]
            if len(values) != len(transitions) or any(len(row) != len(loads) for row in values):
                raise ObolError(f"{where}: {table} values do not fit its indexes")
            found[table] = (transitions, loads, values)
        if set(found) != {"cell_rise", "cell_fall"}:
            raise ObolError(f"{where}: cell_rise or cell_fall is missing")
        delays[key] = found
    return delays
