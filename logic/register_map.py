# ------------------------------------------------------------------------------
# register_map.py    register table of doc/register_map.rst
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "register_map.rst"

REGISTER_COLUMNS = ("Address", "Register", "Field", "Bits", "Access", "Reset", "Meaning")
STATE_COLUMNS = ("Code", "State", "Meaning")

ACCESS = ("RW", "RO", "WO", "RW1C", "WSC")
READABLE = ("RW", "RO", "RW1C", "WSC")
WRITABLE = ("RW", "WO", "RW1C", "WSC")

WIDTH = 8
ADDRESSES = 16


class RegisterMapError(ValueError):
    pass


@dataclass(frozen=True)
class Field:
    address: int
    register: str
    name: str
    high: int
    low: int
    access: str
    reset: int
    meaning: str

    @property
    def width(self):
        return self.high - self.low + 1

    @property
    def mask(self):
        return ((1 << self.width) - 1) << self.low

    @property
    def reserved(self):
        return self.name == "reserved"

    def value(self, data):
        return (data & self.mask) >> self.low

    def place(self, value):
        return (value << self.low) & self.mask


# ------------------------------------------------------------------------------
# Simple tables
# ------------------------------------------------------------------------------

def _border(line):
    """A simple table's border has two columns or more; a title's underline has one."""
    return bool(re.fullmatch(r" *=+( +=+)+ *", line))


def _columns(border):
    return [(match.start(), match.end()) for match in re.finditer(r"=+", border)]


def _cells(line, columns, number):
    """Splits one row at the border's columns; the last column runs to the end of the line."""
    cells = []
    for index, (start, end) in enumerate(columns):
        last = index == len(columns) - 1
        cells.append(line[start:] if last else line[start:end])
        gap = line[end:columns[index + 1][0]] if not last else ""
        if gap.strip():
            raise RegisterMapError(f"line {number}: text between columns: {line.strip()!r}")
    if line[:columns[0][0]].strip():
        raise RegisterMapError(f"line {number}: text left of the table: {line.strip()!r}")
    return [cell.strip() for cell in cells]


def simple_tables(text):
    """Every reStructuredText simple table in text as (header, rows, first line number).

    A row whose first cell is empty continues the last cell of the row above."""
    lines = text.splitlines()
    tables = []
    index = 0
    while index < len(lines):
        if not _border(lines[index]):
            index += 1
            continue
        columns = _columns(lines[index].rstrip())
        start = index + 1
        borders = [index]
        cursor = index + 1
        while cursor < len(lines) and len(borders) < 3:
            if _border(lines[cursor]):
                if _columns(lines[cursor].rstrip()) != columns:
                    raise RegisterMapError(f"line {cursor + 1}: border does not match line {index + 1}")
                borders.append(cursor)
            elif not lines[cursor].strip():
                raise RegisterMapError(f"line {cursor + 1}: blank line inside the table of line {index + 1}")
            cursor += 1
        if len(borders) < 3:
            raise RegisterMapError(f"line {index + 1}: table without its closing border")
        header = [_cells(lines[number], columns, number + 1) for number in range(start, borders[1])]
        if len(header) != 1:
            raise RegisterMapError(f"line {index + 1}: table header must be one line")
        rows = []
        for number in range(borders[1] + 1, borders[2]):
            cells = _cells(lines[number], columns, number + 1)
            if cells[0]:
                rows.append((number + 1, cells))
            elif not rows or any(cells[1:-1]) or not cells[-1]:
                raise RegisterMapError(f"line {number + 1}: continuation of no row: {lines[number].strip()!r}")
            else:
                rows[-1][1][-1] = f"{rows[-1][1][-1]} {cells[-1]}".strip()
        tables.append((tuple(header[0]), rows, index + 1))
        index = borders[2] + 1
    return tables


def find_table(text, columns):
    found = [table for table in simple_tables(text) if table[0] == tuple(columns)]
    if not found:
        raise RegisterMapError(f"no table with the columns {', '.join(columns)}")
    if len(found) > 1:
        raise RegisterMapError(f"{len(found)} tables with the columns {', '.join(columns)}")
    return found[0][1]


# ------------------------------------------------------------------------------
# Register table
# ------------------------------------------------------------------------------

def _addresses(cell, number):
    match = re.fullmatch(r"0x([0-9A-F])(?:-0x([0-9A-F]))?", cell)
    if not match:
        raise RegisterMapError(f"line {number}: address {cell!r} is not 0xN or 0xN-0xM")
    first = int(match.group(1), 16)
    last = int(match.group(2), 16) if match.group(2) else first
    if last < first:
        raise RegisterMapError(f"line {number}: address range {cell!r} runs backwards")
    return range(first, last + 1)


def _bits(cell, number):
    match = re.fullmatch(r"([0-7])(?::([0-7]))?", cell)
    if not match:
        raise RegisterMapError(f"line {number}: bits {cell!r} are not N or H:L within 7:0")
    high = int(match.group(1))
    low = int(match.group(2)) if match.group(2) else high
    if low > high:
        raise RegisterMapError(f"line {number}: bits {cell!r} run backwards")
    return high, low


def _field(cells, number):
    address, register, name, bits, access, reset, meaning = cells
    if not all((address, register, name, bits, access, reset)):
        missing = [column for column, cell in zip(REGISTER_COLUMNS, cells) if not cell]
        raise RegisterMapError(f"line {number}: no {', '.join(missing)}")
    if not re.fullmatch(r"[A-Z][A-Z0-9_]*|-", register):
        raise RegisterMapError(f"line {number}: register name {register!r}")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise RegisterMapError(f"line {number}: field name {name!r}")
    if access not in ACCESS:
        raise RegisterMapError(f"line {number}: access {access!r} is none of {', '.join(ACCESS)}")
    if not re.fullmatch(r"[0-9]+", reset):
        raise RegisterMapError(f"line {number}: reset value {reset!r} is not a decimal number")
    high, low = _bits(bits, number)
    value = int(reset)
    if value >> (high - low + 1):
        raise RegisterMapError(f"line {number}: reset value {value} does not fit bits {bits}")
    if name == "reserved" and (access != "RO" or value != 0):
        raise RegisterMapError(f"line {number}: reserved bits must be RO with reset 0")
    if name != "reserved" and not meaning:
        raise RegisterMapError(f"line {number}: field {name} has no meaning")
    if (register == "-") != (name == "reserved" and high == 7 and low == 0):
        raise RegisterMapError(f"line {number}: only a wholly reserved address has no register name")
    return [Field(each, register, name, high, low, access, value, meaning) for each in _addresses(address, number)]


class RegisterMap:
    def __init__(self, fields):
        self.fields = tuple(fields)

    def at(self, address):
        return [field for field in self.fields if field.address == address]

    def named(self, name):
        found = [field for field in self.fields if field.name == name]
        if len(found) != 1:
            raise KeyError(name)
        return found[0]

    @property
    def registers(self):
        return {field.address: field.register for field in self.fields}

    def address(self, register):
        found = {field.address for field in self.fields if field.register == register}
        if len(found) != 1:
            raise KeyError(register)
        return found.pop()

    def readable(self, address):
        return [field for field in self.at(address) if field.access in READABLE]

    def writable(self, address):
        return [field for field in self.at(address) if field.access in WRITABLE]

    def read_reset(self, address):
        """The byte read at address after reset; WSC fields always read 0."""
        return sum(field.place(field.reset) for field in self.readable(address) if field.access != "WSC")


def _check(fields):
    seen = {}
    for field in fields:
        if field.name != "reserved":
            if field.name in seen:
                raise RegisterMapError(f"field {field.name} is listed twice")
            seen[field.name] = field
    names = {}
    for field in fields:
        if names.setdefault(field.address, field.register) != field.register:
            raise RegisterMapError(f"address 0x{field.address:X} has two register names")
    registers = {}
    for address, register in names.items():
        if register != "-" and registers.setdefault(register, address) != address:
            raise RegisterMapError(f"register {register} has two addresses")
    for address in range(ADDRESSES):
        at = [field for field in fields if field.address == address]
        if not at:
            raise RegisterMapError(f"address 0x{address:X} is not in the table")
        for bit in range(WIDTH):
            covering = [field for field in at if field.low <= bit <= field.high]
            read = [field.name for field in covering if field.access in READABLE]
            written = [field.name for field in covering if field.access in WRITABLE]
            if len(read) != 1:
                raise RegisterMapError(f"bit {bit} of 0x{address:X} has {len(read)} readable fields {read}")
            if len(written) > 1:
                raise RegisterMapError(f"bit {bit} of 0x{address:X} has {len(written)} written fields {written}")
        for field in at:
            if field.access == "WO":
                partner = [other for other in at if other.access == "RO" and other.mask == field.mask]
                if len(partner) != 1 or partner[0].reserved:
                    raise RegisterMapError(f"WO field {field.name} has no RO field on its bits")


def parse(text):
    fields = []
    for number, cells in find_table(text, REGISTER_COLUMNS):
        fields += _field(cells, number)
    _check(fields)
    return RegisterMap(fields)


def parse_states(text):
    """State code by name, from the table of sequencer states."""
    states = {}
    for number, (code, name, meaning) in find_table(text, STATE_COLUMNS):
        if not re.fullmatch(r"[0-9]+", code) or int(code) > 15:
            raise RegisterMapError(f"line {number}: state code {code!r} is not 0 to 15")
        if not re.fullmatch(r"[A-Z]+", name) or not meaning:
            raise RegisterMapError(f"line {number}: state {name!r} without a name or meaning")
        if name in states or int(code) in states.values():
            raise RegisterMapError(f"line {number}: state {name} or code {code} listed twice")
        states[name] = int(code)
    return states


def load(path=DOCUMENT):
    path = Path(path)
    if not path.is_file():
        raise RegisterMapError(f"no register map at {path}")
    text = path.read_text()
    return parse(text), parse_states(text)
