import re
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
PARAMETER = re.compile(r"[a-z_][a-z0-9_]*=(\{[^}]*\}|[^=\s{}]+)")


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix, 1meg a million and 1m a thousandth."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Join continuation lines, drop comments, and keep each line's first line number."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        # inline comments start at $ or ; after a blank
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {line_number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((line_number, line))
    return lines


def joined(lines):
    """Continuation lines folded into the line they continue, every other line kept as it is."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1].rstrip("\n") + " " + line[1:].strip() + "\n"
        else:
            out.append(line)
    return out


def split_element(line_number, line):
    """Name, nodes, model and parameters of one element line."""
    tokens = line.split()
    name = tokens[0].lower()
    first_parameter = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    for token in tokens[first_parameter:]:
        if not PARAMETER.fullmatch(token.lower()):
            raise NetlistError(f"line {line_number}: unparsed parameter {token!r} in {line!r}")
    words = [token.lower() for token in tokens[1:first_parameter]]
    kind = name[0]
    if kind == "x":
        if len(words) < 2:
            raise NetlistError(f"line {line_number}: instance with no nodes: {line!r}")
        return name, words[:-1], words[-1], tokens[first_parameter:]
    if kind == "m":
        if len(words) != 5:
            raise NetlistError(f"line {line_number}: MOS needs four nodes and a model: {line!r}")
        return name, words[:4], words[4], tokens[first_parameter:]
    if kind in "crl":
        if len(words) != 3:
            raise NetlistError(f"line {line_number}: two-terminal element needs two nodes and a value: {line!r}")
        return name, words[:2], words[2], tokens[first_parameter:]
    raise NetlistError(f"line {line_number}: unknown element {line!r}")


def read_subckts(lines):
    """Every subcircuit as (ports, [(number, line)]), and the lines outside them."""
    subckts = {}
    outside = []
    current = None
    for line_number, line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"line {line_number}: .subckt inside .subckt {current}")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"line {line_number}: .subckt with no name")
            current = tokens[1].lower()
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            subckts[current] = (ports, [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"line {line_number}: .ends with no .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append((line_number, line))
        else:
            outside.append((line_number, line))
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subckts, outside


def read(path):
    """Subcircuits of a netlist file and of the files it includes, as
    {name: {"ports": [net], "instances": [{"name", "nodes", "model", "params"}]}}.

    Only the X instances of each subcircuit are kept, their parameters as written.
    A subcircuit of the file itself takes the place of an included one of its name.
    """
    path = Path(path)
    found, includes = {}, []
    try:
        subckts, outside = read_subckts(logical_lines(path.read_text()))
        for line_number, line in outside:
            words = line.split()
            if words[0].lower() == ".include":
                if len(words) < 2:
                    raise NetlistError(f"line {line_number}: .include with no file")
                includes.append(path.parent / words[1].strip("'\""))
        for name, (ports, body) in subckts.items():
            instances = []
            for line_number, line in body:
                if line[0] in "xX":
                    element, nodes, model, tokens = split_element(line_number, line)
                    params = dict(token.split("=", 1) for token in tokens)
                    instances.append({"name": element, "nodes": nodes, "model": model, "params": params})
            found[name] = {"ports": ports, "instances": instances}
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
    subckts = {}
    for include in includes:
        subckts.update(read(include))
    subckts.update(found)
    return subckts
