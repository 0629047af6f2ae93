"""Reads the transformer of umbar_coils: its coupling, turns ratio and dots."""

import ast
import math
import operator
import re
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
LIMIT = 0.5  # k/n at or below this keeps the boost at most 2


class CoilError(Exception):
    pass


def number(word, parameters):
    """A SPICE value: a number with a scale suffix, a parameter, or an expression in braces or quotes."""
    word = word.strip().strip("{}'\"")
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if match:
        return float(match[1]) * SCALES.get(match[2] or "", 1)
    return _evaluate(ast.parse(word, mode="eval").body, parameters, word)


def _evaluate(node, parameters, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id.lower() in parameters:
        return parameters[node.id.lower()]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, parameters, text), _evaluate(node.right, parameters, text))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.operand, parameters, text))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "sqrt" and len(node.args) == 1:
        return math.sqrt(_evaluate(node.args[0], parameters, text))
    raise CoilError(f"cannot evaluate {text!r}")


def read(path, name="umbar_coils"):
    """(ports, {element: (nodes, value)}, [(inductor, inductor, k)]) of one subcircuit."""
    text = Path(path).read_text().replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise CoilError(f"{path}: no .subckt {name}")
    ports = body[1].split()
    parameters, elements, couplings = {}, {}, []
    for line in body[2].split("\n"):
        line = re.sub(r"\s[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line[6:]):
                parameters[key.lower()] = number(value, parameters)
            continue
        words = line.split()
        letter = words[0][0].upper()
        if letter in "LR" and len(words) >= 4:
            elements[words[0].lower()] = ((words[1].lower(), words[2].lower()), number(words[3], parameters))
        elif letter == "K" and len(words) >= 4:
            couplings.append((words[1].lower(), words[2].lower(), number(words[3], parameters)))
    return [port.lower() for port in ports], elements, couplings


def _reaches(elements, start, goal, without):
    """Whether start joins goal through series L and R elements, leaving one element out."""
    seen, waiting = {start}, [start]
    while waiting:
        node = waiting.pop()
        if node == goal:
            return True
        for name, ((one, other), _) in elements.items():
            if name != without and node in (one, other):
                following = other if node == one else one
                if following not in seen:
                    seen.add(following)
                    waiting.append(following)
    return False


def transformer(path):
    """{k, n, primary, secondary, l_primary, l_secondary, k_over_n} with the dots checked."""
    ports, elements, couplings = read(path)
    if len(couplings) != 1:
        raise CoilError(f"expected one K element, found {len(couplings)}")
    first, second, k = couplings[0]
    if first not in elements or second not in elements:
        raise CoilError("the K element couples an inductor that is not in the subcircuit")
    roles = {}
    for inductor in (first, second):
        (dot, end), _ = elements[inductor]
        if _reaches(elements, dot, "load", inductor) and _reaches(elements, end, "drain", inductor):
            roles["primary"] = inductor
        elif _reaches(elements, dot, "vss", inductor) and _reaches(elements, end, "source", inductor):
            roles["secondary"] = inductor
        elif _reaches(elements, end, "load", inductor) or _reaches(elements, end, "vss", inductor):
            raise CoilError(f"{inductor} has its dot (first node) on the wrong end")
    if set(roles) != {"primary", "secondary"}:
        raise CoilError(f"the coupled inductors are not a primary from load to drain and a secondary from vss to source ({roles})")
    primary, secondary = elements[roles["primary"]][1], elements[roles["secondary"]][1]
    n = math.sqrt(secondary / primary)
    return {"k": k, "n": n, "k_over_n": k / n, "primary": roles["primary"], "secondary": roles["secondary"],
            "l_primary": primary, "l_secondary": secondary}


def check(path):
    """The transformer's figures, or CoilError where k/n is over the limit or k is out of range."""
    found = transformer(path)
    if not 0 < found["k"] < 1:
        raise CoilError(f"k = {found['k']:g} is no physical coupling")
    if found["k_over_n"] > LIMIT:
        raise CoilError(f"k/n = {found['k_over_n']:.3f} is above {LIMIT}")
    return found
