"""A small Liberty reader: groups, simple and complex attributes."""

import os
import re
from pathlib import Path

KIT_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))',
                   re.S)


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} groups {kind} {name or ''}")
        return found[0]


def _tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position and text[position:match.start()].strip():
            raise LibertyError(f"unreadable text near '{text[position:position + 30]}'")
        position = match.end()
        comment, string, punctuation, _, word = match.groups()
        if comment:
            continue
        if string:
            yield string[1:-1]
        elif punctuation:
            yield punctuation
        elif word:
            yield word
    if text[position:].strip():
        raise LibertyError(f"unreadable text near '{text[position:position + 30]}'")


def parse(text):
    tokens = list(_tokens(text))
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("file ends inside a group")
        position += 1
        return tokens[position - 1]

    def group_body(group):
        while True:
            token = take()
            if token == "}":
                return group
            head = token
            token = take()
            if token == ":":
                value = take()
                following = take()
                if following != ";":
                    raise LibertyError(f"attribute {head} lacks ';'")
                group.attributes[head] = value
            elif token == "(":
                arguments = []
                while True:
                    token = take()
                    if token == ")":
                        break
                    if token != ",":
                        arguments.append(token)
                token = take()
                if token == "{":
                    group.groups.append(group_body(Group(head, arguments)))
                elif token == ";":
                    group.complex.setdefault(head, []).append(arguments)
                else:
                    raise LibertyError(f"{head}(...) followed by '{token}'")
            else:
                raise LibertyError(f"'{head}' followed by '{token}'")

    if take() != "library" or take() != "(":
        raise LibertyError("file does not start with library (")
    name = take()
    if take() != ")" or take() != "{":
        raise LibertyError("library header is malformed")
    library = group_body(Group("library", [name]))
    if position != len(tokens):
        raise LibertyError("text after the library group")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return parse(path.read_text())


def numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError as error:
        raise LibertyError(f"not a list of numbers: '{text[:40]}'") from error


def table(group):
    values = [numbers(row) for row in group.complex["values"][0]]
    index_1 = numbers(group.complex["index_1"][0][0]) if "index_1" in group.complex else None
    index_2 = numbers(group.complex["index_2"][0][0]) if "index_2" in group.complex else None
    return index_1, index_2, values


def kit_cell_text(cell, liberty=KIT_LIBERTY):
    """The text of one cell group of a large Liberty file, cut out without parsing the rest."""
    path = Path(os.path.expandvars(liberty))
    text = path.read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise LibertyError(f"{cell} is not in {path}")
    depth, position = 0, text.index("{", start)
    while True:
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
        position += 1


def read_grid(cell, liberty=KIT_LIBERTY):
    """Input slews (ns) and output loads (pF) of the cell's first delay table."""
    library = parse(f'library (grid) {{ {kit_cell_text(cell, liberty)} }}')
    for pin in library.one("cell").find("pin"):
        for timing in pin.find("timing"):
            for kind in ("cell_rise", "cell_fall"):
                for found in timing.find(kind):
                    index_1, index_2, _ = table(found)
                    if index_1 and index_2:
                        return index_1, index_2
    raise LibertyError(f"{cell} has no delay table with two indices")
