"""Subcircuits and top level of SPICE netlists, as the benches' scripts read them."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from records import MeasureError

# nodes ahead of the value or model, by the element's first letter; x takes all but its last word
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4, "k": 0}
COMMENT = re.compile(r"(\s\$|;).*")
EQUALS = re.compile(r"\s*=\s*")


@dataclass
class Element:
    name: str
    nodes: tuple | None
    rest: tuple

    @property
    def letter(self):
        return self.name[0]

    @property
    def model(self):
        return self.rest[0] if self.letter == "x" else None


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list = field(default_factory=list)

    def instance(self, name):
        found = [element for element in self.elements if element.name == name and element.letter == "x"]
        return found[0] if found else None

    def connected(self):
        """Nets on the elements' nodes, every piece of a net under its own name."""
        return {net(node) for element in self.elements for node in element.nodes or ()}

    def unread(self):
        return [element.name for element in self.elements if element.nodes is None]


@dataclass
class Netlist:
    top: Subcircuit
    cells: dict


def net(node):
    """A net's name without the piece that resistance extraction appends (NET__3)."""
    return node.partition("__")[0]


def statements(text):
    """Lower-case statements with continuations joined and comments and .control blocks dropped."""
    found, control = [], False
    for line in text.lower().splitlines():
        line = COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return [EQUALS.sub("=", statement) for statement in found]


def element(words):
    name = words[0]
    if name[0] == "x":
        positional = []
        for word in words[1:]:
            if "=" in word or word == "params:":
                break
            positional.append(word)
        if not positional:
            return Element(name, None, tuple(words[1:]))
        return Element(name, tuple(positional[:-1]), (positional[-1], *words[1 + len(positional):]))
    count = NODES.get(name[0])
    if count is None or len(words) < count + 1:
        return Element(name, None, tuple(words[1:]))
    return Element(name, tuple(words[1:count + 1]), tuple(words[count + 1:]))


def read_netlist(paths):
    """The top level and every subcircuit of the files together; nested definitions are refused."""
    top, cells, inside = Subcircuit("", ()), {}, None
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from None
        for statement in statements(text):
            words = statement.split()
            if words[0] == ".subckt":
                if inside is not None:
                    raise MeasureError(f"{path}: a .subckt inside {inside.name}")
                if len(words) < 2:
                    raise MeasureError(f"{path}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                inside = Subcircuit(words[1], tuple(ports))
                if inside.name in cells:
                    raise MeasureError(f"{path}: subcircuit {inside.name} is defined twice")
                cells[inside.name] = inside
            elif words[0] == ".ends":
                if inside is None:
                    raise MeasureError(f"{path}: .ends outside a subcircuit")
                inside = None
            elif not words[0].startswith("."):
                (inside or top).elements.append(element(words))
        if inside is not None:
            raise MeasureError(f"{path}: subcircuit {inside.name} has no .ends")
    return Netlist(top, cells)
