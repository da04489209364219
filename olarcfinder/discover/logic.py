# ---------------------------------------------------------------------------
# logic.py : Liberty function strings and truth tables
# ---------------------------------------------------------------------------
import re
from itertools import product

UNDETERMINED = "undetermined"


class ExpressionError(Exception):
    pass


def expression(names, table):
    """Sum of products in Liberty syntax for a table {levels tuple: '0'|'1'|'X'}."""
    if any(v not in ("0", "1") for v in table.values()):
        return UNDETERMINED
    ones = [key for key, value in table.items() if value == "1"]
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"
    terms = _prime_cover(len(names), [_index(k) for k in ones])
    products = []
    for mask, bits in terms:
        literals = []
        for position, name in enumerate(names):
            shift = len(names) - 1 - position
            if mask >> shift & 1:
                literals.append(name if bits >> shift & 1 else "!" + name)
        products.append(" * ".join(literals))
    if len(products) == 1:
        return products[0]
    return " + ".join(f"({p})" if "*" in p else p for p in products)


def _index(levels):
    value = 0
    for level in levels:
        value = value * 2 + (level == "1")
    return value


def _prime_cover(width, minterms):
    full = (1 << width) - 1
    terms = {(full, m) for m in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for a in terms:
            for b in terms:
                if a[0] == b[0] and bin(a[1] ^ b[1]).count("1") == 1:
                    merged.add((a[0] & ~(a[1] ^ b[1]), a[1] & b[1] & ~(a[1] ^ b[1])))
                    used |= {a, b}
        primes |= terms - used
        terms = merged
    cover, left = [], set(minterms)
    for term in sorted(primes, key=lambda t: -bin(~t[0] & full).count("1")):
        hits = {m for m in left if m & term[0] == term[1]}
        if hits:
            cover.append(term)
            left -= hits
    return sorted(cover, key=lambda t: (-t[0], t[1]))


# ---------------------------------------------------------------------------
# expression parser
# ---------------------------------------------------------------------------
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(.))")


def parse(text):
    """A callable taking {name: bool}, and the set of names the expression reads."""
    tokens = []
    for match in _TOKEN.finditer(text.strip().strip('"')):
        name, constant, other = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif other and not other.isspace():
            tokens.append(("op", other))
    position = 0
    names = set()

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def parse_or():
        left = parse_xor()
        while peek() in (("op", "+"), ("op", "|")):
            take()
            right, previous = parse_xor(), left
            left = lambda env, a=previous, b=right: a(env) or b(env)
        return left

    def parse_xor():
        left = parse_and()
        while peek() == ("op", "^"):
            take()
            right, previous = parse_and(), left
            left = lambda env, a=previous, b=right: a(env) != b(env)
        return left

    def parse_and():
        left = parse_not()
        while True:
            kind, value = peek()
            if (kind, value) in (("op", "*"), ("op", "&")):
                take()
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                pass
            else:
                return left
            right, previous = parse_not(), left
            left = lambda env, a=previous, b=right: a(env) and b(env)

    def parse_not():
        if peek() == ("op", "!"):
            take()
            inner = parse_not()
            return lambda env, a=inner: not a(env)
        term = parse_atom()
        while peek() == ("op", "'"):
            take()
            term = lambda env, a=term: not a(env)
        return term

    def parse_atom():
        kind, value = take()
        if kind == "name":
            names.add(value)
            return lambda env, n=value: bool(env[n])
        if kind == "const":
            return lambda env, v=value: v
        if (kind, value) == ("op", "("):
            inner = parse_or()
            if take() != ("op", ")"):
                raise ExpressionError(f"unbalanced parenthesis in '{text}'")
            return inner
        raise ExpressionError(f"cannot read '{text}' at token {value!r}")

    if not tokens:
        raise ExpressionError("empty expression")
    function = parse_or()
    if position != len(tokens):
        raise ExpressionError(f"cannot read '{text}' past token {tokens[position][1]!r}")
    return function, names


def same_when(first, second):
    """True when two when conditions agree; an empty one matches only another empty one."""
    if not first or not second:
        return first == second
    return equivalent(first, second)


def equivalent(first, second, names=None):
    """True when two Liberty expressions agree on every vector of their inputs."""
    if UNDETERMINED in (first, second):
        return False
    a, used_a = parse(first)
    b, used_b = parse(second)
    every = sorted(set(names or ()) | used_a | used_b)
    for levels in product((False, True), repeat=len(every)):
        env = dict(zip(every, levels))
        if a(env) != b(env):
            return False
    return True
