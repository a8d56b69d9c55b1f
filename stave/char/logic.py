"""Boolean functions as Verilog and Liberty write them."""
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!~&*|+^()])|(\S))")
NOT = {"!", "~"}
AND = {"&", "*"}
OR = {"|", "+"}


class Function:
    """A parsed function of named inputs, with nodes as nested tuples."""

    def __init__(self, text):
        self.text = text
        self.tokens = self.tokenize(text)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise ValueError(f"function '{text}': unexpected '{self.tokens[self.position]}'")
        self.inputs = sorted(self.names(self.tree))

    @staticmethod
    def tokenize(text):
        tokens = []
        for name, operator, other in TOKEN.findall(text):
            if other:
                raise ValueError(f"function '{text}': unknown character '{other}'")
            tokens.append(name or operator)
        if not tokens:
            raise ValueError("function is empty")
        return tokens

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ValueError(f"function '{self.text}': ends too early")
        self.position += 1
        return token

    # GRAMMAR
    def either(self):
        node = self.exclusive()
        while self.peek() in OR:
            self.take()
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.both())
        return node

    def both(self):
        node = self.unary()
        while self.peek() in AND:
            self.take()
            node = ("and", node, self.unary())
        return node

    def unary(self):
        token = self.take()
        if token in NOT:
            return ("not", self.unary())
        if token == "(":
            node = self.either()
            if self.take() != ")":
                raise ValueError(f"function '{self.text}': missing ')'")
            return node
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise ValueError(f"function '{self.text}': unexpected '{token}'")

    def names(self, node):
        if node[0] == "pin":
            return {node[1]}
        return set().union(*(self.names(child) for child in node[1:]))

    # EVALUATION
    def __call__(self, state):
        return self.value(self.tree, state)

    def value(self, node, state):
        kind = node[0]
        if kind == "pin":
            if node[1] not in state:
                raise ValueError(f"function '{self.text}': no value for {node[1]}")
            return 1 if state[node[1]] else 0
        if kind == "not":
            return 1 - self.value(node[1], state)
        left, right = self.value(node[1], state), self.value(node[2], state)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

    def liberty(self):
        return self.write(self.tree)

    def write(self, node):
        kind = node[0]
        if kind == "pin":
            return node[1]
        if kind == "not":
            inner = self.write(node[1])
            return f"!{inner}" if node[1][0] == "pin" else f"!({inner})"
        operator = {"and": "&", "or": "|", "xor": "^"}[kind]
        parts = []
        for child in node[1:]:
            text = self.write(child)
            parts.append(text if child[0] in ("pin", "not", kind) else f"({text})")
        return operator.join(parts)


def states(names):
    """Every assignment of 0 and 1 to names, the first name changing slowest."""
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))


def side_states(function, inputs, pin):
    """The states of the other inputs in which pin sets the output, each with the sense of that arc."""
    others = [name for name in inputs if name != pin]
    found = []
    for state in states(others):
        low = function({**state, pin: 0})
        high = function({**state, pin: 1})
        if low != high:
            found.append((state, "positive_unate" if high > low else "negative_unate"))
    return found


def when(state):
    """A Liberty condition for one state, such as A1&!A2."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())
