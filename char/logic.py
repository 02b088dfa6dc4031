"""Liberty boolean expressions and statetables, evaluated on 0/1 values."""

import itertools
import re


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^*+()'])|(\S))")


def _tokens(text):
    out = []
    for name, op, bad in TOKEN.findall(text):
        if bad:
            raise LogicError(f"unexpected '{bad}' in expression '{text}'")
        out.append(name or op)
    return out


class Expression:
    """Parses !, ', &, *, |, +, ^ and parentheses. Names are pins or internal nodes."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        if not self.tokens:
            raise LogicError("empty expression")
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"trailing '{self.tokens[self.position]}' in '{text}'")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LogicError(f"expression '{self.text}' ends early")
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("|", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() in ("&", "*"):
            self._take()
            node = ("&", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("!", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("!", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"unbalanced parentheses in '{self.text}'")
            return node
        if not re.match(r"[A-Za-z_]", token):
            raise LogicError(f"unexpected '{token}' in '{self.text}'")
        return ("name", token)

    def names(self, node=None):
        node = self.tree if node is None else node
        if node[0] == "name":
            return {node[1]}
        return set().union(*(self.names(child) for child in node[1:]))

    def __call__(self, values, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise LogicError(f"'{node[1]}' has no value in '{self.text}'")
            return int(values[node[1]])
        if kind == "!":
            return 1 - self(values, node[1])
        left, right = self(values, node[1]), self(values, node[2])
        if kind == "&":
            return left & right
        if kind == "|":
            return left | right
        return left ^ right


class Statetable:
    """A one-node Liberty statetable. Rows read 'inputs : current : next'."""

    LEVEL = {"L": 0, "H": 1}

    def __init__(self, inputs, node, rows):
        self.inputs = inputs.split()
        self.node = node
        self.rows = []
        for row in rows:
            fields = [field.split() for field in row.split(":")]
            if len(fields) != 3 or len(fields[0]) != len(self.inputs) \
                    or len(fields[1]) != 1 or len(fields[2]) != 1:
                raise LogicError(f"statetable row '{row}' does not fit '{inputs}' and '{node}'")
            for value in fields[0] + fields[1]:
                if value not in ("L", "H", "-"):
                    raise LogicError(f"statetable row '{row}': '{value}' is not L, H or -")
            if fields[2][0] not in ("L", "H", "N"):
                raise LogicError(f"statetable row '{row}': next state must be L, H or N")
            self.rows.append((fields[0], fields[1][0], fields[2][0]))

    def next_state(self, values, state):
        for pattern, current, following in self.rows:
            if all(want == "-" or self.LEVEL[want] == int(values[name])
                   for want, name in zip(pattern, self.inputs)) \
                    and (current == "-" or self.LEVEL[current] == state):
                return state if following == "N" else self.LEVEL[following]
        raise LogicError(f"statetable has no row for {values} with state {state}")

    def text(self):
        return ", ".join(f"{' '.join(p)} : {c} : {n}" for p, c, n in self.rows)


class CellLogic:
    """The function of one single-output cell, with or without a state node."""

    def __init__(self, inputs, output, function=None, statetable=None, state_function=None):
        self.inputs = list(inputs)
        self.output = output
        if (function is None) == (statetable is None):
            raise LogicError(f"{output}: give exactly one of function and statetable")
        self.function = Expression(function) if function else None
        self.table = None
        if statetable:
            self.table = Statetable(statetable["inputs"], statetable["node"], statetable["rows"])
            if sorted(self.table.inputs) != sorted(self.inputs):
                raise LogicError("statetable inputs differ from the cell's inputs")
            self.state_function = Expression(state_function or self.table.node)
        unknown = (self.function.names() if self.function else set()) - set(self.inputs)
        if unknown:
            raise LogicError(f"function names unknown pins {sorted(unknown)}")

    @property
    def has_state(self):
        return self.table is not None

    def settle(self, values, state=None):
        """Next state and output for one input vector."""
        if not self.has_state:
            return None, self.function(values)
        following = self.table.next_state(values, state)
        return following, self.state_function({self.table.node: following, **values})

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def stable_states(self, values):
        if not self.has_state:
            return [None]
        return [q for q in (0, 1) if self.table.next_state(values, q) == q]

    def forcing_vectors(self, state):
        """Input vectors that set the node to state whatever it held."""
        return [v for v in self.vectors()
                if all(self.table.next_state(v, q) == state for q in (0, 1))]

    def path_to(self, target, state):
        """Input vectors from a power-up vector to target, ending with the node at state."""
        if not self.has_state:
            return [dict(target)]
        best = None
        for start in self.forcing_vectors(state):
            differ = [name for name in self.inputs if start[name] != target[name]]
            for order in itertools.permutations(differ):
                vector, path, ok = dict(start), [dict(start)], True
                for name in order:
                    vector[name] = target[name]
                    if self.table.next_state(vector, state) != state:
                        ok = False
                        break
                    path.append(dict(vector))
                if ok and (best is None or len(path) < len(best)):
                    best = path
                    break
        if best is None:
            raise LogicError(f"no input sequence reaches {target} with state {state}")
        return best

    def clear_level(self, pin):
        """The level of pin that sets the node, and with it the output, to 0 whatever the rest."""
        if not self.has_state or pin not in self.inputs:
            raise LogicError(f"clear pin {pin} is not an input of a cell with a state")
        for level in (0, 1):
            cleared = [vector for vector in self.vectors() if vector[pin] == level]
            if all(self.settle(vector, state) == (0, 0) for vector in cleared for state in (0, 1)):
                return level
        raise LogicError(f"{pin} does not clear the state at either level")

    def races(self, pin):
        """Edges of the other inputs whose order against the release of the clear pin decides
        the state. Each race starts cleared, with the related pin before its edge."""
        active = self.clear_level(pin)
        found = []
        for related in self.inputs:
            if related == pin:
                continue
            for related_edge in ("rise", "fall"):
                for start in self.vectors():
                    if start[pin] != active or start[related] != (related_edge == "fall"):
                        continue
                    outputs = []
                    for order in ((pin, related), (related, pin)):
                        vector, state = dict(start), 0
                        for moved in order:
                            vector[moved] = 1 - vector[moved]
                            state, output = self.settle(vector, state)
                        outputs.append(output)
                    if outputs[0] != outputs[1]:
                        found.append({"related": related, "related_edge": related_edge,
                                      "start": start, "released_first": outputs[0],
                                      "related_first": outputs[1]})
        return found

    def pulse_sides(self, pin):
        """(vector, state) pairs, the clear pin released, whose state a pulse of the clear pin
        changes."""
        active = self.clear_level(pin)
        sides = []
        for vector in self.vectors():
            if vector[pin] == active:
                continue
            for state in self.stable_states(vector):
                pulsed, _ = self.settle(dict(vector, **{pin: active}), state)
                after, _ = self.settle(vector, pulsed)
                if after != state:
                    sides.append((vector, state))
        return sides


def when_text(values, order):
    return "&".join(name if values[name] else f"!{name}" for name in order)
