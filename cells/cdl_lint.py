#!/usr/bin/env python3
"""Flag inner subcircuit nodes that only one device terminal touches."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

USAGE = "usage: python3 cells/cdl_lint.py FILE..."

IGNORED_CARDS = {".param", ".include", ".inc", ".lib", ".endl", ".option", ".options"}
TWO_TERMINAL = {"r", "c", "l", "d"}

PARAMETER = re.compile(r"[A-Za-z_][\w.]*=(.+)")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[A-Za-z]*")
NAME = re.compile(r"[A-Za-z_]\w*")


class ParseError(Exception):
    def __init__(self, line, reason):
        super().__init__(reason)
        self.line = line
        self.reason = reason


@dataclass
class Terminal:
    node: str
    instance: str
    line: int


@dataclass
class Subcircuit:
    name: str
    line: int
    ports: list
    terminals: list = field(default_factory=list)


def strip_inline_comment(text):
    # a '$' only opens a comment at the start of a token, so names like a$b survive
    return re.sub(r"(^|\s)\$.*", "", text)


def logical_lines(text):
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = strip_inline_comment(raw).strip()
        if not line or line.startswith("*"):
            continue

        if line.startswith("+"):
            if pending is None:
                raise ParseError(number, "continuation line with nothing before it")
            pending = (pending[0], pending[1] + " " + line[1:])
            continue

        if pending is not None:
            yield pending
        pending = (number, line)

    if pending is not None:
        yield pending


def split_tokens(text, number):
    tokens = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise ParseError(number, "unbalanced '}'")
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quote or depth:
        raise ParseError(number, "unclosed quote or brace")
    if current:
        tokens.append(current)

    # rejoin "w = 1", "w= 1" and "w =1"
    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def check_value(value, token, number):
    if value[0] in "{'\"" or NUMBER.fullmatch(value) or NAME.fullmatch(value):
        return
    raise ParseError(number, f"cannot read parameter value in '{token}'")


def split_parameters(tokens, number):
    """Return the positional tokens ahead of the first key=value or params: token."""
    for index, token in enumerate(tokens):
        if token.lower() == "params:" or "=" in token:
            break
    else:
        return tokens

    for token in tokens[index:]:
        if token.lower() == "params:":
            continue
        match = PARAMETER.fullmatch(token)
        if not match:
            raise ParseError(number, f"expected key=value, found '{token}'")
        check_value(match.group(1), token, number)
    return tokens[:index]


def device_nodes(tokens, number):
    instance = tokens[0]
    kind = instance[0].lower()
    positional = split_parameters([token for token in tokens[1:] if token != "/"], number)

    if kind == "x":
        if not positional:
            raise ParseError(number, f"{instance} names no subcircuit")
        if len(positional) == 1:
            raise ParseError(number, f"{instance} has no nodes")
        return positional[:-1]

    if kind == "m":
        if len(positional) != 5:
            raise ParseError(number, f"{instance} needs four nodes and a model, found {len(positional)} tokens")
        return positional[:4]

    if kind in TWO_TERMINAL:
        if len(positional) < 3:
            raise ParseError(number, f"{instance} needs two nodes and a value or model")
        return positional[:2]

    raise ParseError(number, f"unsupported element '{instance}'")


def parse(text):
    subcircuits = []
    global_nodes = {"0"}
    current = None
    ended = False

    for number, line in logical_lines(text):
        tokens = split_tokens(line, number)
        card = tokens[0].lower()

        # SPICE ignores whatever follows .end, which here could hide a subcircuit
        if ended:
            raise ParseError(number, "text after .end")

        if card == ".subckt":
            if current is not None:
                raise ParseError(number, f".subckt inside {current.name}, nested definitions are not supported")
            if len(tokens) < 2:
                raise ParseError(number, ".subckt without a name")
            ports = split_parameters(tokens[2:], number)
            current = Subcircuit(tokens[1], number, ports)

        elif card == ".ends":
            if current is None:
                raise ParseError(number, ".ends without a .subckt")
            if len(tokens) > 2:
                raise ParseError(number, "extra tokens after .ends")
            if len(tokens) == 2 and tokens[1].lower() != current.name.lower():
                raise ParseError(number, f".ends {tokens[1]} closes .subckt {current.name}")
            subcircuits.append(current)
            current = None

        elif card == ".end":
            if current is not None:
                raise ParseError(number, f".end inside .subckt {current.name}")
            ended = True

        elif card == ".global":
            global_nodes.update(node.lower() for node in tokens[1:])

        elif card in IGNORED_CARDS:
            continue

        elif card.startswith("."):
            raise ParseError(number, f"unknown card {tokens[0]}")

        elif card[0].isalpha():
            if current is None:
                raise ParseError(number, f"{tokens[0]} is outside any .subckt")
            for node in device_nodes(tokens, number):
                current.terminals.append(Terminal(node, tokens[0], number))

        else:
            raise ParseError(number, f"cannot parse '{line}'")

    if current is not None:
        raise ParseError(current.line, f".subckt {current.name} has no .ends")
    if not subcircuits:
        raise ParseError(None, "no .subckt found")
    return subcircuits, global_nodes


def floating_nodes(subcircuit, global_nodes):
    # ngspice folds node names to lower case, so we count them the same way
    excluded = global_nodes | {port.lower() for port in subcircuit.ports}
    counts = {}
    first = {}
    for terminal in subcircuit.terminals:
        key = terminal.node.lower()
        counts[key] = counts.get(key, 0) + 1
        first.setdefault(key, terminal)
    return [first[key] for key, count in counts.items() if count == 1 and key not in excluded]


def main(arguments):
    if not arguments:
        print(USAGE, file=sys.stderr)
        return 2

    checked = 0
    findings = 0
    errors = 0
    for name in arguments:
        try:
            text = Path(name).read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            print(f"{name}: error: cannot read ({error})", file=sys.stderr)
            errors += 1
            continue

        try:
            subcircuits, global_nodes = parse(text)
        except ParseError as error:
            where = f"{name}:{error.line}" if error.line else name
            print(f"{where}: error: {error.reason}", file=sys.stderr)
            errors += 1
            continue

        for subcircuit in subcircuits:
            checked += 1
            for terminal in floating_nodes(subcircuit, global_nodes):
                print(f"{name}:{terminal.line}: {subcircuit.name}: inner node {terminal.node} "
                      f"is touched by one terminal only ({terminal.instance})")
                findings += 1

    if errors:
        print(f"{errors} of {len(arguments)} files could not be checked", file=sys.stderr)
        return 2
    if findings:
        return 1
    print(f"{checked} subcircuits checked, no floating inner node")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
