"""Liberty Boolean expressions: tokenizer, parser and evaluation over whole truth tables.

A parsed expression is a tree of tuples, ("name", pin), ("constant", 0 or 1), ("not", tree)
and ("and" | "or" | "xor", left, right). We evaluate it over every assignment at once by
giving each variable an integer with one bit per row of the truth table.
"""

import re


class ExpressionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*(?:\[\d+\])?)|(?P<constant>[01])(?!\w)|(?P<operator>[!'&*|+^()]))")
OPERAND_START = ("name", "constant", "(", "!")


def tokenize(text):
    tokens = []
    position = 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            where = len(text) - len(text[position:].lstrip())
            raise ExpressionError(f"bad character {text[where]!r} at position {where} in {text!r}")
        if match["name"]:
            tokens.append(("name", match["name"]))
        elif match["constant"]:
            tokens.append(("constant", int(match["constant"])))
        else:
            tokens.append((match["operator"], None))
        position = match.end()
    return tokens


class ExpressionParser:
    """Liberty precedence, from tightest: ! and postfix ', then ^, then AND, then OR.
    AND is written &, * or by juxtaposition, and OR is written | or +."""

    def __init__(self, text, names):
        self.text = text
        self.names = names
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    @staticmethod
    def describe(token):
        kind, value = token
        return kind if value is None else str(value)

    def fail(self, problem):
        raise ExpressionError(f"{problem} in {self.text!r}")

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.disjunction()
        if self.peek() == ")":
            self.fail("unbalanced parenthesis")
        if self.peek() is not None:
            self.fail(f"unexpected {self.describe(self.take())!r}")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif self.peek() not in OPERAND_START:
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inversion()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.inversion())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind = self.peek()
        if kind is None:
            self.fail("expression ends early")
        kind, value = self.take()
        if kind == "name":
            if value not in self.names:
                self.fail(f"unknown name {value!r}")
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if kind == "(":
            tree = self.disjunction()
            if self.peek() != ")":
                self.fail("unbalanced parenthesis")
            self.take()
            return tree
        if kind == ")":
            self.fail("unbalanced parenthesis")
        self.fail(f"unexpected {kind!r}")


def parse_expression(text, names):
    return ExpressionParser(text, set(names)).parse()


def variable_values(count):
    """Truth tables of `count` free variables, each an integer with one bit per row."""
    rows = 1 << count
    full = (1 << rows) - 1
    values = [sum(1 << row for row in range(rows) if row >> index & 1) for index in range(count)]
    return values, full


def evaluate(tree, values, full):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "constant":
        return full if tree[1] else 0
    if kind == "not":
        return full ^ evaluate(tree[1], values, full)
    left = evaluate(tree[1], values, full)
    right = evaluate(tree[2], values, full)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right
