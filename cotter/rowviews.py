"""A cell's row views: its LEF macro, and the row figures of its GDS.

rules/read_kit.py reads the kit's cells with it to write the row template, and
decks/row_qa.py reads any library's cells with it to hold them to that template.
"""

import re
from collections import namedtuple
from decimal import Context, Decimal, Inexact, InvalidOperation, Overflow
from pathlib import Path

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)


class ViewError(Exception):
    """One or more messages, each naming the file and line it concerns."""

    def __init__(self, messages):
        if isinstance(messages, str):
            messages = [messages]
        super().__init__("\n".join(messages))
        self.messages = list(messages)


# LEF reading

Block = namedtuple("Block", "keyword name header line statements blocks")
Statement = namedtuple("Statement", "words line")

TOKEN = re.compile(r'"[^"]*"|"|#|;|[^\s;"#]+')

# blocks that open inside each kind of block, and whether they carry a name
CHILD_BLOCKS = {
    "LIBRARY": {"UNITS": False, "PROPERTYDEFINITIONS": False, "LAYER": True, "VIA": True,
                "VIARULE": True, "SITE": True, "MACRO": True},
    "MACRO": {"PIN": True, "OBS": False},
    "PIN": {"PORT": False},
}
# blocks closed by a bare END
BARE_END = ("PORT", "OBS")

MACRO_WORDS = {"CLASS", "FIXEDMASK", "FOREIGN", "ORIGIN", "EEQ", "SIZE", "SYMMETRY", "SITE",
               "DENSITY", "PROPERTY", "SOURCE", "LEQ", "POWER"}
PIN_WORDS = {"TAPERRULE", "DIRECTION", "USE", "NETEXPR", "SUPPLYSENSITIVITY",
             "GROUNDSENSITIVITY", "SHAPE", "MUSTJOIN", "PROPERTY"}
PORT_WORDS = {"LAYER", "RECT", "POLYGON", "CLASS", "WIDTH"}
OBS_WORDS = {"LAYER", "RECT", "POLYGON", "PATH", "VIA", "WIDTH", "DESIGNRULEWIDTH", "EXCEPTPGNET"}


def tokenize(text, path):
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            word = match.group()
            if word == "#":
                break
            if word == '"':
                raise ViewError(f"{path}:{number}: unterminated string")
            tokens.append((word, number))
    return tokens


class LefReader:
    def __init__(self, path):
        self.path = path
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ViewError(f"{path}: cannot read ({error.strerror})")
        except UnicodeDecodeError:
            raise ViewError(f"{path}: not a text file")
        self.tokens = tokenize(text, path)
        self.position = 0
        self.last_line = len(text.splitlines())

    def fail(self, line, message):
        raise ViewError(f"{self.path}:{line}: {message}")

    def at_end(self):
        return self.position >= len(self.tokens)

    def take(self, opened_at, what):
        if self.at_end():
            self.fail(self.last_line, f"file ends inside {what} opened at line {opened_at}")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def read(self):
        library = Block("LIBRARY", None, [], 1, [], [])
        while not self.at_end():
            word, line = self.tokens[self.position]
            if word.upper() == "END":
                self.position += 1
                name, _ = self.take(line, "END LIBRARY")
                if name.upper() != "LIBRARY":
                    self.fail(line, f"END {name} outside any block")
                if not self.at_end():
                    self.fail(self.tokens[self.position][1], "text after END LIBRARY")
                return library
            self.read_item(library)
        # END LIBRARY is optional from LEF 5.6 on
        return library

    def read_item(self, parent):
        word, line = self.tokens[self.position]
        children = CHILD_BLOCKS.get(parent.keyword, {})
        keyword = word.upper()
        if keyword in children:
            parent.blocks.append(self.read_block(keyword, children[keyword]))
        else:
            parent.statements.append(self.read_statement())

    def read_block(self, keyword, named):
        line = self.tokens[self.position][1]
        self.position += 1
        name, header = None, []
        if named:
            name, _ = self.take(line, keyword)
            while not self.at_end() and self.tokens[self.position][1] == line:
                header.append(self.tokens[self.position][0])
                self.position += 1
        block = Block(keyword, name, header, line, [], [])
        what = f"{keyword} {name}" if named else keyword
        while True:
            if self.at_end():
                self.fail(self.last_line, f"file ends inside {what} opened at line {line}")
            word, end_line = self.tokens[self.position]
            if word.upper() == "END":
                self.position += 1
                if keyword in BARE_END:
                    return block
                expected = name if named else keyword
                closing, _ = self.take(line, what)
                matches = closing == expected if named else closing.upper() == expected
                if not matches:
                    self.fail(end_line, f"END {closing} where END {expected} was due")
                return block
            self.read_item(block)

    def read_statement(self):
        start, line = self.tokens[self.position]
        self.position += 1
        words = [start]
        while True:
            word, word_line = self.take(line, f"the statement '{start}'")
            if word == ";":
                return Statement(words, line)
            if word.upper() == "END" and word_line != line:
                self.fail(line, f"statement '{' '.join(words)}' has no ';'")
            words.append(word)


def check_words(block, allowed, path):
    for statement in block.statements:
        keyword = statement.words[0].upper()
        if keyword not in allowed and not keyword.startswith("ANTENNA"):
            raise ViewError(f"{path}:{statement.line}: unknown statement '{statement.words[0]}' "
                            f"in {block.keyword} {block.name or ''}".rstrip())


def find_statements(block, keyword):
    return [statement for statement in block.statements if statement.words[0].upper() == keyword]


def one_statement(block, keyword, path, required=True):
    found = find_statements(block, keyword)
    if len(found) > 1:
        raise ViewError(f"{path}:{found[1].line}: {keyword} given twice in "
                        f"{block.keyword} {block.name}")
    if not found:
        if required:
            raise ViewError(f"{path}:{block.line}: {block.keyword} {block.name} has no {keyword}")
        return None
    return found[0]


NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d{1,3})?")
# exact for any LEF number, so that none is rounded onto the grid
EXACT = Context(prec=200, traps=[InvalidOperation, Overflow, Inexact])
# largest coordinate of the layout database, in database units
LARGEST = 2 ** 31 - 1


def decimal(word, statement, path):
    if not NUMBER.fullmatch(word):
        raise ViewError(f"{path}:{statement.line}: cannot read "
                        f"'{' '.join(statement.words)} ;' ({word!r} is not a number)")
    return Decimal(word)


def statement_words(statement, counts, path):
    """Fail unless the statement has one of the counts of words after its keyword."""
    if len(statement.words) - 1 not in counts:
        raise ViewError(f"{path}:{statement.line}: cannot read '{' '.join(statement.words)} ;' "
                        f"({statement.words[0]} takes {' or '.join(str(count) for count in counts)} "
                        f"word{'s' if counts[-1] > 1 else ''})")


def read_size(statement, path):
    words = statement.words
    if len(words) != 4 or words[2].upper() != "BY":
        raise ViewError(f"{path}:{statement.line}: cannot read '{' '.join(words)} ;' "
                        "(expected SIZE width BY height)")
    return decimal(words[1], statement, path), decimal(words[3], statement, path)


Macro = namedtuple("Macro", "name line classes origin size site pins obstruction foreign")
Pin = namedtuple("Pin", "name use shapes")

# words after the keyword of the statements that the readers use
MACRO_COUNTS = {"CLASS": (1, 2), "SITE": (1, 2, 3, 4, 5, 6, 7, 8, 9), "FOREIGN": (1, 3, 4), "SYMMETRY": (1, 2, 3)}
PIN_COUNTS = {"DIRECTION": (1, 2), "USE": (1,), "SHAPE": (1,)}


def check_counts(block, counts, path):
    for statement in block.statements:
        keyword = statement.words[0].upper()
        if keyword in counts:
            statement_words(statement, counts[keyword], path)


def read_cell_lef(path):
    """Sites {name: (width, height)} and macros {name: Macro} of a cell LEF, in um.

    Every number must lie on the grid of the LEF's UNITS DATABASE MICRONS, where it is given.
    """
    library = LefReader(path).read()
    sites = {}
    for block in library.blocks:
        if block.keyword == "SITE":
            sites[block.name] = read_size(one_statement(block, "SIZE", path), path)

    macros = {}
    for block in library.blocks:
        if block.keyword != "MACRO":
            continue
        check_words(block, MACRO_WORDS, path)
        check_counts(block, MACRO_COUNTS, path)
        classes = [word.upper() for word in one_statement(block, "CLASS", path).words[1:]]
        size = read_size(one_statement(block, "SIZE", path), path)
        origin_statement = one_statement(block, "ORIGIN", path, required=False)
        origin = (Decimal(0), Decimal(0))
        if origin_statement:
            if len(origin_statement.words) != 3:
                raise ViewError(f"{path}:{origin_statement.line}: cannot read "
                                f"'{' '.join(origin_statement.words)} ;'")
            origin = tuple(decimal(word, origin_statement, path) for word in origin_statement.words[1:])
        site_statement = one_statement(block, "SITE", path, required=False)
        site = site_statement.words[1] if site_statement else None
        foreign = None
        foreign_statement = one_statement(block, "FOREIGN", path, required=False)
        if foreign_statement:
            words = foreign_statement.words
            offset = tuple(decimal(word, foreign_statement, path) for word in words[2:4]) or (Decimal(0), Decimal(0))
            foreign = (words[1], offset, words[4].upper() if len(words) > 4 else "N")

        pins, obstruction = [], []
        for pin_block in block.blocks:
            if pin_block.keyword == "OBS":
                check_words(pin_block, OBS_WORDS, path)
                obstruction.extend(read_port(pin_block, path, refused=("PATH", "VIA")))
                continue
            check_words(pin_block, PIN_WORDS, path)
            check_counts(pin_block, PIN_COUNTS, path)
            if any(pin.name == pin_block.name for pin in pins):
                raise ViewError(f"{path}:{pin_block.line}: PIN {pin_block.name} given twice in MACRO {block.name}")
            use = one_statement(pin_block, "USE", path, required=False)
            shapes = []
            for port in pin_block.blocks:
                check_words(port, PORT_WORDS, path)
                shapes.extend(read_port(port, path))
            pins.append(Pin(pin_block.name, use.words[1].upper() if use else None, shapes))
        if block.name in macros:
            raise ViewError(f"{path}:{block.line}: MACRO {block.name} given twice")
        macros[block.name] = Macro(block.name, block.line, classes, origin, size, site, pins, obstruction, foreign)
    check_lef_units(library, sites, macros, path)
    return sites, macros


def check_lef_units(library, sites, macros, path):
    """Fail when a number is finer than the LEF's UNITS DATABASE MICRONS."""
    per_micron = None
    for block in library.blocks:
        if block.keyword != "UNITS":
            continue
        for statement in block.statements:
            if [word.upper() for word in statement.words[:2]] == ["DATABASE", "MICRONS"]:
                statement_words(statement, (2,), path)
                per_micron = decimal(statement.words[2], statement, path)
    if per_micron is None:
        return

    def check(value, line):
        scaled = EXACT.multiply(value, per_micron)
        if scaled != scaled.to_integral_value():
            raise ViewError(f"{path}:{line}: {value} um is finer than UNITS DATABASE MICRONS {per_micron}")

    for width, height in sites.values():
        check(width, 0), check(height, 0)
    for macro in macros.values():
        for value in (*macro.size, *macro.origin):
            check(value, macro.line)
        for _, points, line in [shape for pin in macro.pins for shape in pin.shapes] + macro.obstruction:
            for x, y in points:
                check(x, line), check(y, line)


def read_port(port, path, refused=()):
    """(layer, points in um, line) of each RECT and POLYGON of a PORT or OBS.

    A statement named in refused (an OBS's PATH or VIA) fails, because its geometry is not read.
    """
    shapes, layer = [], None
    for statement in port.statements:
        keyword = statement.words[0].upper()
        if keyword in refused:
            raise ViewError(f"{path}:{statement.line}: {keyword} in {port.keyword} is not read; "
                            "give its geometry as RECT or POLYGON")
        if keyword == "LAYER":
            layer = statement.words[1] if len(statement.words) > 1 else None
            continue
        if keyword not in ("RECT", "POLYGON"):
            continue
        values = statement.words[1:]
        if values and values[0].upper() == "MASK":
            values = values[2:]
        numbers = [decimal(word, statement, path) for word in values]
        if layer is None:
            raise ViewError(f"{path}:{statement.line}: {keyword} before any LAYER")
        if keyword == "RECT" and len(numbers) != 4:
            raise ViewError(f"{path}:{statement.line}: cannot read '{' '.join(statement.words)} ;'")
        if keyword == "POLYGON" and (len(numbers) < 6 or len(numbers) % 2):
            raise ViewError(f"{path}:{statement.line}: cannot read '{' '.join(statement.words)} ;'")
        if keyword == "RECT":
            x0, y0, x1, y1 = numbers
            points = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
        else:
            points = list(zip(numbers[0::2], numbers[1::2]))
        shapes.append((layer, points, statement.line))
    return shapes



# Units

class Units:
    """Integer database units of the GDS, written back as microns."""

    def __init__(self, dbu, path):
        per_micron = round(1 / dbu) if dbu > 0 else 0
        if per_micron < 1 or abs(per_micron * dbu - 1) > 1e-9:
            raise ViewError(f"{path}: database unit {dbu} um is not a whole fraction of a micron")
        self.per_micron = per_micron

    def on_grid(self, microns):
        """The value in database units, or None where it lies off the grid."""
        try:
            value = EXACT.multiply(Decimal(microns), self.per_micron)
        except (Inexact, Overflow, InvalidOperation):
            return None
        return int(value) if value == value.to_integral_value() else None

    def check_range(self, microns, where):
        if abs(Decimal(microns)) * self.per_micron > LARGEST:
            raise ViewError(f"{where}: {microns} um is out of the layout database's range")

    def to_dbu(self, microns, where):
        self.check_range(microns, where)
        value = self.on_grid(microns)
        if value is None:
            raise ViewError(f"{where}: {microns} um is off the {self.um(1)} um database grid")
        return value

    def snapped(self, microns, where, off_grid, line):
        """The value in database units, rounded where it lies off the grid, with its line noted in off_grid."""
        self.check_range(microns, where)
        value = self.on_grid(microns)
        if value is None:
            off_grid.append(line)
            return round(Decimal(microns) * self.per_micron)
        return value

    def um(self, value):
        number = (Decimal(value) / self.per_micron).normalize()
        if number == 0:
            return "0.0"
        text = format(number, "f")
        return text if "." in text else text + ".0"


# GDS figures of one cell

Shape = namedtuple("Shape", "y_bottom y_top left right box holes")
Tie = namedtuple("Tie", "net strip activ contacts")


def region_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def shape_of(polygon, width):
    box = polygon.bbox()
    return Shape(box.bottom, box.top, -box.left, box.right - width, polygon.is_box(), polygon.holes())


def shapes_of(region, width):
    return sorted(shape_of(polygon, width) for polygon in region.each())


def full_width_band(region, width, y):
    """Bottom and top of the band around y over which region covers x = 0 to width."""
    edges = set()
    for polygon in region.each():
        edges.update(point.y for point in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            edges.update(point.y for point in polygon.each_point_hole(hole))
    edges = sorted(edges)

    def covered(bottom, top):
        return (db.Region(db.Box(0, bottom, width, top)) - region).is_empty()

    below = [edge for edge in edges if edge <= y]
    above = [edge for edge in edges if edge > y]
    if not below or not above:
        return None
    bottom, top = below[-1], above[0]
    if not covered(bottom, top):
        if bottom != y or len(below) < 2 or not covered(below[-2], bottom):
            return None
        bottom, top = below[-2], bottom
    lower = [edge for edge in edges if edge < bottom]
    while lower and covered(lower[-1], bottom):
        bottom = lower.pop()
    upper = [edge for edge in edges if edge > top]
    while upper and covered(top, upper[0]):
        top = upper.pop(0)
    return bottom, top


def measure_cell(layout, cell, width, height, rail_nets):
    metal = region_of(layout, cell, METAL1)
    activ = region_of(layout, cell, ACTIV)
    contacts = region_of(layout, cell, CONT)

    rails, ties = {}, []
    for net, y in ((rail_nets[0], 0), (rail_nets[1], height)):
        rail = full_width_band(metal, width, y)
        rails[net] = rail
        strip = full_width_band(activ, width, y)
        joined = None
        if strip:
            touching = activ.interacting(db.Region(db.Box(0, strip[0], width, strip[1])))
            joined = shapes_of(touching, width)
        under = []
        if rail:
            for polygon in contacts.each():
                box = polygon.bbox()
                if rail[0] <= (box.bottom + box.top) / 2 <= rail[1]:
                    under.append((box.left, box.bottom, box.right, box.top, polygon.is_box()))
        ties.append(Tie(net, strip, joined, sorted(under)))

    return {
        "rails": rails,
        "nwell": shapes_of(region_of(layout, cell, NWELL), width),
        "psd": shapes_of(region_of(layout, cell, PSD), width),
        "ties": ties,
    }


def describe_shape(shape):
    if shape.box:
        return "box"
    if shape.holes:
        return f"not a box, {shape.holes} hole{'s' if shape.holes > 1 else ''}"
    return "not a box"


def describe_overhang(shape, units):
    if shape.left == shape.right:
        return units.um(shape.left)
    return f"{units.um(shape.left)}/{units.um(shape.right)} (left/right)"


def describe_region(shape, units):
    text = (f"y {units.um(shape.y_bottom)} to {units.um(shape.y_top)}, "
            f"x_overhang = {describe_overhang(shape, units)}")
    return text if shape.box else f"{text}, {describe_shape(shape)}"


def describe_regions(shapes, expected, units):
    if len(shapes) != len(expected):
        if not shapes:
            return "none"
        return f"{len(shapes)} regions: " + "; ".join(describe_region(shape, units) for shape in shapes)
    parts = []
    for number, (shape, rule) in enumerate(zip(shapes, expected), 1):
        changes = []
        if shape.y_bottom != rule.y_bottom:
            changes.append(f"y_bottom = {units.um(shape.y_bottom)}")
        if shape.y_top != rule.y_top:
            changes.append(f"y_top = {units.um(shape.y_top)}")
        if (shape.left, shape.right) != (rule.left, rule.right):
            changes.append(f"x_overhang = {describe_overhang(shape, units)}")
        if not shape.box or shape.holes:
            changes.append(describe_shape(shape))
        if changes and len(expected) > 1:
            changes[0] = f"region {number} {changes[0]}"
        parts.extend(changes)
    return ", ".join(parts)


def describe_activ(shapes, units):
    return "Activ reaches " + "; ".join(
        f"y {units.um(shape.y_bottom)} to {units.um(shape.y_top)}"
        + ("" if (shape.left, shape.right) == (0, 0) else f", x_overhang = {describe_overhang(shape, units)}")
        + ("" if shape.box else f", {describe_shape(shape)}")
        for shape in shapes)


# Pin shapes and tracks

def lef_region(shapes, units, layer, path, off_grid=None):
    """Region in database units of the LEF shapes (layer, points, line) on one layer.

    A point off the database grid fails, or, given a list off_grid, is rounded and its line noted there.
    """
    region = db.Region()
    for shape_layer, points, line in shapes:
        if shape_layer != layer:
            continue
        where = f"{path}:{line}"
        if off_grid is None:
            corners = [db.Point(units.to_dbu(x, where), units.to_dbu(y, where)) for x, y in points]
        else:
            corners = [db.Point(units.snapped(x, where, off_grid, line), units.snapped(y, where, off_grid, line))
                       for x, y in points]
        region.insert(db.Polygon(corners))
    return region.merged()


def crossings(polygon, x_offset, x_pitch, y_offset, y_pitch):
    """Track crossings inside the polygon or on its edge, left to right and bottom to top."""
    box = polygon.bbox()
    x = x_offset + -((x_offset - box.left) // x_pitch) * x_pitch
    while x <= box.right:
        y = y_offset + -((y_offset - box.bottom) // y_pitch) * y_pitch
        while y <= box.top:
            if polygon.inside(db.Point(x, y)):
                yield x, y
            y += y_pitch
        x += x_pitch


def via_room(polygon, x, y, landings):
    """Whether one of the via landings (x0, y0, x1, y1 about the cut), centred on (x, y), lies in the polygon."""
    shape = db.Region(polygon)
    return any((db.Region(db.Box(x + x0, y + y0, x + x1, y + y1)) - shape).is_empty()
               for x0, y0, x1, y1 in landings)


def holds_crossing(polygon, x_offset, x_pitch, y_offset, y_pitch, landings=()):
    """Whether the polygon holds a track crossing, with room for one of the landings on it if any are given."""
    return any(not landings or via_room(polygon, x, y, landings)
               for x, y in crossings(polygon, x_offset, x_pitch, y_offset, y_pitch))
