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
    """A Liberty statetable of one or more nodes. Rows read 'inputs : current : next'. The
    state of one node is 0 or 1, of several a tuple in the order of the nodes."""

    LEVEL = {"L": 0, "H": 1}

    def __init__(self, inputs, node, rows):
        self.inputs = inputs.split()
        self.nodes = node.split()
        self.node = node
        if not self.nodes:
            raise LogicError("statetable has no node")
        width = len(self.nodes)
        self.rows = []
        for row in rows:
            fields = [field.split() for field in row.split(":")]
            if len(fields) != 3 or len(fields[0]) != len(self.inputs) \
                    or len(fields[1]) != width or len(fields[2]) != width:
                raise LogicError(f"statetable row '{row}' does not fit '{inputs}' and '{node}'")
            for value in fields[0] + fields[1]:
                if value not in ("L", "H", "-"):
                    raise LogicError(f"statetable row '{row}': '{value}' is not L, H or -")
            for value in fields[2]:
                if value not in ("L", "H", "N"):
                    raise LogicError(f"statetable row '{row}': next state must be L, H or N")
            current, following = fields[1], fields[2]
            if width == 1:
                current, following = current[0], following[0]
            else:
                current, following = tuple(current), tuple(following)
            self.rows.append((fields[0], current, following))

    def levels(self, state):
        """The state as a tuple, one level a node."""
        return (state,) if len(self.nodes) == 1 else tuple(state)

    def states(self):
        if len(self.nodes) == 1:
            return [0, 1]
        return list(itertools.product((0, 1), repeat=len(self.nodes)))

    def next_state(self, values, state):
        held = self.levels(state)
        for pattern, current, following in self.rows:
            wanted, going = self.levels(current), self.levels(following)
            if all(want == "-" or self.LEVEL[want] == int(values[name])
                   for want, name in zip(pattern, self.inputs)) \
                    and all(want == "-" or self.LEVEL[want] == level
                            for want, level in zip(wanted, held)):
                found = tuple(level if going == "N" else self.LEVEL[going]
                              for level, going in zip(held, going))
                return found[0] if len(self.nodes) == 1 else found
        raise LogicError(f"statetable has no row for {values} with state {state}")

    def text(self):
        return ", ".join(f"{' '.join(p)} : {' '.join(self.levels(c))} : "
                         f"{' '.join(self.levels(n))}" for p, c, n in self.rows)


class CellLogic:
    """The function of a cell of one or more outputs, with or without state nodes. A cell of
    one output gives its function, or its statetable and state_function; a cell of several
    gives its statetable and a state_function for each output."""

    def __init__(self, inputs, output, function=None, statetable=None, state_function=None):
        self.inputs = list(inputs)
        self.outputs = [output] if isinstance(output, str) else list(output)
        if not self.outputs:
            raise LogicError("the cell has no output")
        self.output = self.outputs[0]
        if (function is None) == (statetable is None):
            raise LogicError(f"{self.output}: give exactly one of function and statetable")
        if function is not None and len(self.outputs) > 1:
            raise LogicError("a cell of several outputs gives a statetable")
        self.function = Expression(function) if function else None
        self.table = None
        self.state_functions = {}
        if statetable:
            self.table = Statetable(statetable["inputs"], statetable["node"], statetable["rows"])
            if sorted(set(self.table.inputs) - set(self.inputs)):
                raise LogicError("statetable inputs are not all inputs of the cell")
            if len(self.outputs) == 1 and len(self.table.nodes) == 1 \
                    and sorted(self.table.inputs) != sorted(self.inputs):
                raise LogicError("statetable inputs differ from the cell's inputs")
            if isinstance(state_function, dict):
                texts = state_function
            elif len(self.outputs) == 1:
                texts = {self.output: state_function or self.table.node}
            else:
                raise LogicError("a cell of several outputs gives a state_function for each")
            if sorted(texts) != sorted(self.outputs):
                raise LogicError(f"state functions are given for {sorted(texts)}, "
                                 f"the outputs are {sorted(self.outputs)}")
            names = set(self.inputs) | set(self.table.nodes)
            for pin in self.outputs:
                self.state_functions[pin] = Expression(texts[pin])
                unknown = self.state_functions[pin].names() - names
                if unknown:
                    raise LogicError(f"state function of {pin} names {sorted(unknown)}")
            self.state_function = self.state_functions[self.output]
        unknown = (self.function.names() if self.function else set()) - set(self.inputs)
        if unknown:
            raise LogicError(f"function names unknown pins {sorted(unknown)}")

    @property
    def has_state(self):
        return self.table is not None

    @property
    def state_outputs(self):
        """Outputs that show one node as it is, named in leakage conditions."""
        if not self.has_state:
            return []
        return [pin for pin in self.outputs
                if self.state_functions[pin].tree[0] == "name"
                and self.state_functions[pin].tree[1] in self.table.nodes]

    def settle_all(self, values, state=None):
        """Next state and the level of every output for one input vector."""
        if not self.has_state:
            return None, {self.output: self.function(values)}
        following = self.table.next_state(values, state)
        known = dict(values, **dict(zip(self.table.nodes, self.table.levels(following))))
        return following, {pin: self.state_functions[pin](known) for pin in self.outputs}

    def settle(self, values, state=None):
        """Next state and the first output's level for one input vector."""
        following, levels = self.settle_all(values, state)
        return following, levels[self.output]

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def stable_states(self, values):
        if not self.has_state:
            return [None]
        return [q for q in self.table.states() if self.table.next_state(values, q) == q]

    def forcing_vectors(self, state):
        """Input vectors that set the nodes to state whatever they held."""
        return [v for v in self.vectors()
                if all(self.table.next_state(v, q) == state for q in self.table.states())]

    def path_to(self, target, state):
        """Input vectors from a power-up vector to target, ending with the nodes at state. The
        nodes stay at state along the way where such a path exists; otherwise the shortest
        path of one input change a step from a vector that sets every node is taken."""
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
            best = self.search_path(target, state)
        if best is None:
            raise LogicError(f"no input sequence reaches {target} with state {state}")
        return best

    def search_path(self, target, state):
        """Breadth first from every vector that sets the nodes, one input change a step."""
        def key(vector, held):
            return tuple(vector[name] for name in self.inputs), held

        queue, seen = [], set()
        for vector in self.vectors():
            reached = {self.table.next_state(vector, q) for q in self.table.states()}
            if len(reached) == 1:
                held = reached.pop()
                queue.append(([dict(vector)], held))
                seen.add(key(vector, held))
        while queue:
            path, held = queue.pop(0)
            if path[-1] == target and held == state:
                return path
            for name in self.inputs:
                vector = dict(path[-1], **{name: 1 - path[-1][name]})
                following = self.table.next_state(vector, held)
                if key(vector, following) not in seen:
                    seen.add(key(vector, following))
                    queue.append((path + [vector], following))
        return None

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
