# Liberty reader

import os
import re


class LibertyError(Exception):
    pass


def parse(text):
    """Group tree of a Liberty file: (kind, args, attrs, groups)."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    root = ("", [], {}, [])
    stack = [root]
    i = 0
    try:
        while i < len(tokens):
            tok = tokens[i]
            if tok == "}":
                if len(stack) == 1:
                    raise LibertyError("unbalanced braces")
                stack.pop()
                i += 1
            elif tokens[i + 1] == ":":
                end = tokens.index(";", i)
                stack[-1][2][tok] = " ".join(t.strip('"') for t in tokens[i + 2:end])
                i = end + 1
            elif tokens[i + 1] == "(":
                end = tokens.index(")", i)
                args = [t.strip('"') for t in tokens[i + 2:end] if t != ","]
                if tokens[end + 1] == "{":
                    group = (tok, args, {}, [])
                    stack[-1][3].append(group)
                    stack.append(group)
                    i = end + 2
                else:
                    stack[-1][2][tok] = args
                    i = end + 2
            else:
                raise LibertyError(f"cannot read token '{tok}'")
    except (IndexError, ValueError):
        raise LibertyError("the file ends inside a statement")
    if len(stack) != 1:
        raise LibertyError("unbalanced braces")
    if not root[3]:
        raise LibertyError("no library group")
    return root[3][0]


def read(path):
    if not os.path.isfile(path):
        raise LibertyError(f"no Liberty file {path}")
    with open(path) as f:
        try:
            return parse(f.read())
        except LibertyError as e:
            raise LibertyError(f"{path}: {e}")


def children(group, kind):
    return [g for g in group[3] if g[0] == kind]


def numbers(text, what):
    try:
        return [float(v) for v in text.split(",")]
    except ValueError:
        raise LibertyError(f"{what} holds a value that is no number: {text}")


def table(group):
    rows = group[2].get("values")
    if not rows:
        raise LibertyError(f"{group[0]} has no values")
    return [numbers(row, group[0]) for row in rows]


def index(group, n):
    entry = group[2].get(f"index_{n}")
    if not entry:
        raise LibertyError(f"{group[0]} has no index_{n}")
    return numbers(entry[0], f"index_{n} of {group[0]}")


def named(group, kind, name):
    found = [g for g in children(group, kind) if g[1] and g[1][0] == name]
    if len(found) != 1:
        raise LibertyError(f"{group[0]} {group[1][0] if group[1] else ''} has {len(found)} {kind} groups named {name}")
    return found[0]


def attribute(group, name):
    if name not in group[2]:
        raise LibertyError(f"{group[0]} {group[1][0] if group[1] else ''} has no {name}")
    try:
        return float(group[2][name])
    except ValueError:
        raise LibertyError(f"{name} is no number: {group[2][name]}")


def timing(cell, pin, related, timing_type):
    """The one timing group of a pin with this related pin and type."""
    found = [t for t in children(named(cell, "pin", pin), "timing")
             if t[2].get("related_pin") == related and t[2].get("timing_type") == timing_type]
    if len(found) != 1:
        raise LibertyError(f"pin {pin} of {cell[1][0]} has {len(found)} {timing_type} groups related to {related}")
    return found[0]


def internal_power(cell, pin, related):
    """The internal_power group of a pin related to another, or None."""
    found = [p for p in children(named(cell, "pin", pin), "internal_power") if p[2].get("related_pin") == related]
    if len(found) > 1:
        raise LibertyError(f"pin {pin} of {cell[1][0]} has {len(found)} internal_power groups related to {related}")
    return found[0] if found else None


def subgroup(group, kind):
    found = children(group, kind)
    if len(found) != 1:
        raise LibertyError(f"{group[0]} has {len(found)} {kind} tables")
    return found[0]


def position(axis, value):
    for i, x in enumerate(axis):
        if abs(x - value) <= 1e-6 * max(abs(x), abs(value), 1e-9):
            return i
    raise LibertyError(f"{value} is not an index point of {axis}")


def grid(group):
    """Values and both indices of a two-dimensional table, checked against each other."""
    values = table(group)
    first, second = index(group, 1), index(group, 2)
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise LibertyError(f"{group[0]} does not match its {len(first)} by {len(second)} index")
    return values, first, second


def at(group, x, y):
    """The table value at an index point."""
    values, first, second = grid(group)
    return values[position(first, x)][position(second, y)]


def between(axis, value):
    """Index of the lower neighbour and the weight of the upper one."""
    if len(axis) < 2 or not axis[0] <= value <= axis[-1]:
        raise LibertyError(f"{value} lies outside the index {axis}")
    for i in range(len(axis) - 1):
        if value <= axis[i + 1]:
            return i, (value - axis[i]) / (axis[i + 1] - axis[i])
    raise LibertyError(f"{value} lies outside the index {axis}")


def interpolate(group, x, y):
    """Bilinear interpolation of a two-dimensional table inside its index."""
    values, first, second = grid(group)
    i, wx = between(first, x)
    j, wy = between(second, y)
    low = values[i][j] * (1 - wy) + values[i][j + 1] * wy
    high = values[i + 1][j] * (1 - wy) + values[i + 1][j + 1] * wy
    return low * (1 - wx) + high * wx
