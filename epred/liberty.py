import math
import numbers
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "capacitive_load_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)
THRESHOLD_ATTRIBUTES = tuple(
    f"{kind}_pct_{edge}"
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")
    for edge in ("rise", "fall")
)
HEADER_ATTRIBUTES = UNIT_ATTRIBUTES + THRESHOLD_ATTRIBUTES + (
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "delay_model",
)
OPERATING_ATTRIBUTES = ("process", "temperature", "voltage")
TIMING_SENSES = ("negative_unate", "positive_unate", "non_unate")
TABLE_GROUPS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DIGITS = 6
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


class LibertyError(RuntimeError):
    pass


@dataclass
class Table:
    index_1: list[float]             # input transition, ns
    index_2: list[float]             # output load, pF
    values: list[list[float]]        # ns, values[i][j] at index_1[i], index_2[j]


@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str | None = None
    cell_rise: Table | None = None
    rise_transition: Table | None = None
    cell_fall: Table | None = None
    fall_transition: Table | None = None


@dataclass
class Pin:
    name: str
    direction: str                   # "input" or "output"
    capacitance: float | None = None             # pF
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_capacitance: float | None = None         # pF
    max_transition: float | None = None          # ns
    arcs: list[Arc] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float                      # um2
    pins: list[Pin]


@dataclass
class Header:
    library: str
    attributes: dict
    operating_conditions: dict       # name, process, temperature, voltage


# HEADER

def _plain(value, where):
    if isinstance(value, (int, float, str)):
        return value
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, list):
        return tuple(_plain(item, where) for item in value)
    raise LibertyError(f"{where}: value {value!r} of unsupported type {type(value).__name__}")


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file missing: {path}")
    text = path.read_text()

    # Parse only the text ahead of the first cell group. liberty-parser needs
    # 1.3 s for a whole 1.7 MB kit file and 15 ms for this part.
    first_cell = FIRST_CELL.search(text)
    if first_cell:
        text = text[:first_cell.start()] + "\n}\n"
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: unreadable Liberty header: {error}") from None
    if library.group_name != "library" or not library.args:
        raise LibertyError(f"{path}: no library group")

    attributes = {}
    for attribute in library.attributes:
        if attribute.name in HEADER_ATTRIBUTES:
            if attribute.name in attributes:
                raise LibertyError(f"{path}: {attribute.name} given twice")
            attributes[attribute.name] = _plain(attribute.value, f"{path}: {attribute.name}")
    missing = [name for name in HEADER_ATTRIBUTES if name not in attributes]
    if missing:
        raise LibertyError(f"{path}: header lacks {', '.join(missing)}")

    groups = library.get_groups("operating_conditions")
    if len(groups) != 1:
        raise LibertyError(f"{path}: expected one operating_conditions group, found {len(groups)}")
    group = groups[0]
    if not group.args:
        raise LibertyError(f"{path}: operating_conditions group has no name")
    conditions = {"name": str(group.args[0])}
    for name in OPERATING_ATTRIBUTES:
        value = group.get_attributes(name)
        if len(value) != 1:
            raise LibertyError(f"{path}: operating_conditions lacks {name}")
        conditions[name] = _plain(value[0], f"{path}: operating_conditions {name}")

    return Header(library=str(library.args[0]), attributes=attributes, operating_conditions=conditions)


# TABLE CHECKS

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return f"{value:.{DIGITS}g}"


def _check_index(index, where, positive):
    if len(index) == 0:
        raise LibertyError(f"{where}: empty index")
    texts = [_number(value, where) for value in index]

    # Compare the printed values as well, because two points that differ only
    # past the sixth digit would be written as a repeated index.
    for points in (list(index), [float(text) for text in texts]):
        for previous, value in zip(points, points[1:]):
            if value <= previous:
                raise LibertyError(f"{where}: index not strictly increasing at {value:g}")
        if points[0] < 0 or (positive and points[0] <= 0):
            raise LibertyError(f"{where}: index starts at {points[0]:g}")
    return texts


def _check_table(table, where, transition=False):
    if not isinstance(table, Table):
        raise LibertyError(f"{where}: not a Table")
    index_1 = _check_index(table.index_1, f"{where} index_1", positive=True)
    index_2 = _check_index(table.index_2, f"{where} index_2", positive=False)
    if len(table.values) != len(index_1) or any(len(row) != len(index_2) for row in table.values):
        shape = [len(row) for row in table.values]
        raise LibertyError(f"{where}: values rows {shape} do not match {len(index_1)}x{len(index_2)} index")
    rows = []
    for row in table.values:
        texts = [_number(value, f"{where} values") for value in row]
        if transition and any(value <= 0 or float(text) <= 0 for value, text in zip(row, texts)):
            raise LibertyError(f"{where}: non-positive transition in {texts}")
        rows.append(texts)
    return index_1, index_2, rows


# LOOKUP

def _interval(index, value):
    # Outside the grid the first or last interval is kept, as in OpenSTA's
    # findValueIndex, so the lookup extrapolates linearly from it.
    if value <= index[0]:
        return 0
    if value >= index[-1]:
        return len(index) - 2
    low = 0
    high = len(index) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if value >= index[middle]:
            low = middle
        else:
            high = middle
    return low


def _fraction(index, position, value):
    return (value - index[position]) / (index[position + 1] - index[position])


def check_table(table, where):
    """Stops with `where` on a table that is not a whole table of finite numbers on strictly
    increasing indices."""
    _check_table(table, where)


def lookup(table, transition, load, checked=False):
    """Table value at (transition, load), interpolated and extrapolated as OpenSTA does.

    The table is checked first unless `checked` says that check_table has passed it already.
    """
    if not checked:
        _check_table(table, "lookup")
    index_1, index_2, values = table.index_1, table.index_2, table.values

    if len(index_1) == 1 and len(index_2) == 1:
        return float(values[0][0])
    if len(index_1) == 1:
        j = _interval(index_2, load)
        dx2 = _fraction(index_2, j, load)
        return (1 - dx2) * values[0][j] + dx2 * values[0][j + 1]
    if len(index_2) == 1:
        i = _interval(index_1, transition)
        dx1 = _fraction(index_1, i, transition)
        return (1 - dx1) * values[i][0] + dx1 * values[i + 1][0]

    i = _interval(index_1, transition)
    j = _interval(index_2, load)
    dx1 = _fraction(index_1, i, transition)
    dx2 = _fraction(index_2, j, load)
    return ((1 - dx1) * (1 - dx2) * values[i][j]
            + dx1 * (1 - dx2) * values[i + 1][j]
            + dx1 * dx2 * values[i + 1][j + 1]
            + (1 - dx1) * dx2 * values[i][j + 1])


# GRID REFINEMENT

def midpoint_errors(table, model):
    """(i, j, transition, load, table_value, model_value, relative_error) at each cell centre.

    relative_error is |table_value - model_value| / |model_value|.
    """
    _check_table(table, "midpoint_errors")
    if len(table.index_1) < 2 or len(table.index_2) < 2:
        raise LibertyError("midpoint_errors: a table needs two points on each axis")
    errors = []
    for i in range(len(table.index_1) - 1):
        for j in range(len(table.index_2) - 1):
            transition = (table.index_1[i] + table.index_1[i + 1]) / 2
            load = (table.index_2[j] + table.index_2[j + 1]) / 2
            table_value = lookup(table, transition, load)
            model_value = float(model(transition, load))
            if not math.isfinite(model_value) or model_value == 0:
                raise LibertyError(f"midpoint_errors: model gives {model_value!r} "
                                   f"at transition {transition:g}, load {load:g}")
            error = abs(table_value - model_value) / abs(model_value)
            errors.append((i, j, transition, load, table_value, model_value, error))
    return errors


def refine_index(index, model_errors, bound):
    """Index with the midpoint added to every interval whose error is above bound."""
    if len(index) < 2:
        raise LibertyError("refine_index: index needs two points")
    if len(model_errors) != len(index) - 1:
        raise LibertyError(f"refine_index: {len(model_errors)} errors for {len(index) - 1} intervals")
    if not math.isfinite(bound) or bound <= 0:
        raise LibertyError(f"refine_index: bound {bound!r} is not a positive number")
    for previous, value in zip(index, index[1:]):
        if not value > previous:
            raise LibertyError(f"refine_index: index not strictly increasing at {value!r}")
    if not all(math.isfinite(error) for error in model_errors):
        raise LibertyError(f"refine_index: non-finite error in {model_errors}")

    refined = [index[0]]
    for low, high, error in zip(index, index[1:], model_errors):
        if error > bound:
            refined.append((low + high) / 2)
        refined.append(high)
    return refined


# WRITER

def _attribute_value(value, where):
    if isinstance(value, str):
        return value if IDENTIFIER.fullmatch(value) else f'"{value}"'
    if isinstance(value, bool):
        raise LibertyError(f"{where}: boolean value")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {value!r} is not a finite number")
        return repr(value)
    raise LibertyError(f"{where}: value {value!r} of unsupported type {type(value).__name__}")


def _header_lines(header):
    missing = [name for name in HEADER_ATTRIBUTES if name not in header.attributes]
    if missing:
        raise LibertyError(f"header lacks {', '.join(missing)}")

    # Table values are held in ns and pF, so any other unit would rescale them.
    if str(header.attributes["time_unit"]) != "1ns":
        raise LibertyError(f"time_unit {header.attributes['time_unit']!r}, tables are in ns")
    load_unit = header.attributes["capacitive_load_unit"]
    if not isinstance(load_unit, tuple) or len(load_unit) != 2 or load_unit[0] != 1 \
            or str(load_unit[1]).lower() != "pf":
        raise LibertyError(f"capacitive_load_unit {load_unit!r}, tables are in pF")

    lines = []
    for name, value in header.attributes.items():
        if isinstance(value, tuple):
            items = ",".join(_attribute_value(item, name) for item in value)
            lines.append(f"  {name} ({items});")
        else:
            lines.append(f"  {name} : {_attribute_value(value, name)};")

    conditions = header.operating_conditions
    missing = [name for name in ("name",) + OPERATING_ATTRIBUTES if name not in conditions]
    if missing:
        raise LibertyError(f"operating_conditions lacks {', '.join(missing)}")
    lines.append(f"  operating_conditions ({conditions['name']}) {{")
    for name in OPERATING_ATTRIBUTES:
        lines.append(f"    {name} : {_attribute_value(conditions[name], name)};")
    lines.append("  }")
    lines.append(f"  default_operating_conditions : {conditions['name']};")
    return lines


def _quoted_list(texts):
    return '"' + ", ".join(texts) + '"'


def _cell_lines(cell, templates):
    where = f"cell {cell.name}"
    if not cell.pins:
        raise LibertyError(f"{where}: no pins")
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(cell.area, where + ' area')};"]
    inputs = {pin.name for pin in cell.pins if pin.direction == "input"}

    for pin in cell.pins:
        pin_where = f"{where} pin {pin.name}"
        if pin.direction not in ("input", "output"):
            raise LibertyError(f"{pin_where}: direction {pin.direction!r}")
        if pin.direction == "output" and not pin.function:
            raise LibertyError(f"{pin_where}: output without function")
        lines.append(f"    pin ({pin.name}) {{")
        lines.append(f"      direction : {pin.direction};")
        for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                     "max_transition", "max_capacitance"):
            value = getattr(pin, name)
            if value is not None:
                lines.append(f"      {name} : {_number(value, f'{pin_where} {name}')};")
        if pin.function:
            lines.append(f'      function : "{pin.function}";')

        for arc in pin.arcs:
            arc_where = f"{pin_where} arc from {arc.related_pin}"
            if arc.related_pin not in inputs:
                raise LibertyError(f"{arc_where}: related pin is not an input of the cell")
            if arc.timing_sense not in TIMING_SENSES:
                raise LibertyError(f"{arc_where}: timing_sense {arc.timing_sense!r}")
            if all(getattr(arc, name) is None for name in TABLE_GROUPS):
                raise LibertyError(f"{arc_where}: no tables")
            lines.append("      timing () {")
            lines.append(f'        related_pin : "{arc.related_pin}";')
            lines.append(f"        timing_sense : {arc.timing_sense};")
            lines.append(f"        timing_type : {arc.timing_type};")
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for name in TABLE_GROUPS:
                table = getattr(arc, name)
                if table is None:
                    continue
                index_1, index_2, rows = _check_table(table, f"{arc_where} {name}",
                                                      transition=name.endswith("transition"))
                key = (tuple(index_1), tuple(index_2))
                if key not in templates:
                    templates[key] = f"epred_delay_{len(index_1)}x{len(index_2)}_{len(templates) + 1}"
                lines.append(f"        {name} ({templates[key]}) {{")
                lines.append(f"          index_1 ({_quoted_list(index_1)});")
                lines.append(f"          index_2 ({_quoted_list(index_2)});")
                rows_text = ", \\\n            ".join(_quoted_list(row) for row in rows)
                lines.append(f"          values ({rows_text});")
                lines.append("        }")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def _template_lines(templates):
    lines = []
    for (index_1, index_2), name in templates.items():
        lines += [
            f"  lu_table_template ({name}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_quoted_list(index_1)});",
            f"    index_2 ({_quoted_list(index_2)});",
            "  }",
        ]
    return lines


def write_liberty(path, name, header, cells):
    if not IDENTIFIER.fullmatch(name):
        raise LibertyError(f"library name {name!r} is not an identifier")
    if not cells:
        raise LibertyError(f"library {name}: no cells")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"library {name}: repeated cell name in {names}")

    # Build every section before the file is opened, so a refused table
    # leaves no partial library behind.
    templates = {}
    cell_lines = []
    for cell in cells:
        cell_lines += _cell_lines(cell, templates)
    lines = [f"library ({name}) {{"] + _header_lines(header) + _template_lines(templates)
    lines += cell_lines + ["}"]

    # A run killed while writing leaves only the temporary file, never a cut library.
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
