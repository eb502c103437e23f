"""Schematic reader of the own checks"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
COMMENT = re.compile(r"(?:^|\s)[$;]")
EQUALS = re.compile(r"\s*=\s*")


class SchematicError(ValueError):
    """A schematic that cannot be read, or a line of it that a check refuses."""


@dataclass
class Located:
    source: str
    line: int

    def error(self, cause):
        return SchematicError(f"schematic {self.source} line {self.line}: {cause}")


@dataclass
class Card(Located):
    name: str
    words: list = field(default_factory=list)


class Diode(NamedTuple):
    anode: str
    cathode: str
    model: str
    copies: int


@dataclass
class Element(Located):
    name: str
    words: list

    def diode(self):
        """Nodes, model and multiplier of a D element."""
        if len(self.words) < 3:
            raise self.error(f"diode {self.name} needs two nodes and a model")
        anode, cathode, model = self.words[:3]
        if "=" in anode + cathode + model:
            raise self.error(f"diode {self.name} needs two nodes and a model before its parameters")
        parameters = {}
        for word in self.words[3:]:
            key, equals, value = word.partition("=")
            if equals:
                if not key or not value:
                    raise self.error(f"diode {self.name} has a parameter cut off ({word})")
                parameters[key.lower()] = value
        value = parameters.get("m", "1")
        copies = float(value) if NUMBER.match(value) else math.nan
        if not math.isfinite(copies) or copies < 1 or copies != int(copies):
            raise self.error(f"diode {self.name} has m={value}, not a whole count")
        return Diode(anode, cathode, model, int(copies))


class Fet(NamedTuple):
    drain: str
    gate: str
    source: str
    bulk: str
    length: float
    width: float
    copies: int
    fingers: int


@dataclass
class Instance(Located):
    name: str
    nodes: list
    model: str
    parameters: dict

    def size(self, key):
        """A required positive parameter in um."""
        if key.lower() not in self.parameters:
            raise self.error(f"instance {self.name} has no {key}")
        value = self.parameters[key.lower()]
        if not NUMBER.match(value):
            raise self.error(f"instance {self.name} has {key}={value}, not a plain number in um")
        result = float(value)
        if not math.isfinite(result) or result <= 0:
            raise self.error(f"instance {self.name} has {key}={value}, not a finite positive number")
        return result

    def count(self, key):
        """A whole count of one or more, one when not given."""
        value = self.parameters.get(key.lower(), "1")
        result = float(value) if NUMBER.match(value) else math.nan
        if not math.isfinite(result) or result < 1 or result != int(result):
            raise self.error(f"instance {self.name} has {key}={value}, not a whole count")
        return int(result)

    def fet(self):
        """Nodes and sizes of a kit transistor instance."""
        if len(self.nodes) != 4:
            raise self.error(f"instance {self.name} of {self.model} has {len(self.nodes)} nodes, not 4 (d g s b)")
        return Fet(*self.nodes, self.size("L"), self.size("W"), self.count("m"), self.count("nf"))


@dataclass
class Subcircuit(Located):
    name: str
    ports: list
    instances: list = field(default_factory=list)
    diodes: list = field(default_factory=list)
    bare: list = field(default_factory=list)
    others: list = field(default_factory=list)


@dataclass
class Schematic:
    source: str
    subcircuits: dict = field(default_factory=dict)
    directives: list = field(default_factory=list)
    elements: list = field(default_factory=list)

    def error(self, cause):
        return SchematicError(f"schematic {self.source}: {cause}")

    def subcircuit(self, name):
        try:
            return self.subcircuits[name.lower()]
        except KeyError:
            raise self.error(f"no .subckt {name}") from None


def logical_lines(text, source):
    """Numbered lines with comments dropped, continuations joined and no space around '='."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = COMMENT.split(raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Located(source, number).error("continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return [(number, EQUALS.sub("=", line)) for number, line in lines]


def _instance(source, number, words):
    """Name, nodes, subcircuit and parameters of an X line."""
    where = Located(source, number)
    name = words[0]
    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise where.error(f"instance {name} has a parameter cut off ({word})")
            parameters[key.lower()] = value
        elif parameters:
            raise where.error(f"instance {name} has {word!r} after its parameters")
        else:
            positional.append(word)
    if not positional:
        raise where.error(f"instance {name} names no subcircuit")
    return Instance(source, number, name, positional[:-1], positional[-1], parameters)


def parse_spice(text, source):
    """Every .subckt of a SPICE text by its lowercase name, with the lines outside them."""
    schematic = Schematic(str(source))
    current, names = None, set()
    for number, line in logical_lines(text, schematic.source):
        where = Located(schematic.source, number)
        words = line.split()
        keyword = words[0].lower()

        # open and close subcircuits
        if keyword == ".subckt":
            if current is not None:
                raise where.error(f".subckt opens inside .subckt {current.name}")
            if len(words) < 2:
                raise where.error(".subckt without a name")
            if words[1].lower() in schematic.subcircuits:
                raise where.error(f".subckt {words[1]} is defined twice")
            ports = []
            for word in words[2:]:
                if word.lower() == "params:":
                    break
                if "=" not in word:
                    ports.append(word)
            current, names = Subcircuit(schematic.source, number, words[1], ports), set()
        elif keyword == ".ends":
            if current is None:
                raise where.error(".ends without .subckt")
            schematic.subcircuits[current.name.lower()] = current
            current = None

        # keep directives and stray elements for the checks to judge
        elif keyword.startswith("."):
            schematic.directives.append(Card(schematic.source, number, words[0], words[1:]))
        elif keyword.startswith("m"):
            raise where.error(f"{words[0]} is an M element, and the kit's transistors are X instances")
        elif current is None:
            schematic.elements.append(Card(schematic.source, number, words[0]))

        # read subcircuit calls, since the kit's transistors are never other elements
        elif keyword.startswith("x"):
            if keyword in names:
                raise where.error(f"instance {words[0]} is named twice")
            names.add(keyword)
            current.instances.append(_instance(schematic.source, number, words))

        # keep the other elements unread, so that the layout checks refuse nothing new
        else:
            element = Element(schematic.source, number, words[0], words[1:])
            if keyword.startswith("d"):
                current.diodes.append(element)
            elif keyword[0] in "rcl":
                current.bare.append(element)
            else:
                current.others.append(element)
    if current is not None:
        raise current.error(f".subckt {current.name} has no .ends")
    return schematic


def read_spice(path):
    """The parsed SPICE file at path."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SchematicError(f"schematic not found: {path}") from None
    except UnicodeDecodeError:
        raise SchematicError(f"schematic {path} cannot be read (not text)") from None
    except OSError as error:
        raise SchematicError(f"schematic {path} cannot be read ({error.strerror})") from None

    # refuse binary data that happens to decode, such as a GDS stream
    if "\x00" in text:
        raise SchematicError(f"schematic {path} cannot be read (not text)")
    return parse_spice(text, path)
