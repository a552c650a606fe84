"""Device instances of an xschem schematic, for holding its sizes to the loop script's values."""

import pathlib
import re


class SchematicError(ValueError):
    pass


def _block(text, start):
    """The text of the brace block that opens at start, and the index after it."""
    if text[start] != "{":
        raise SchematicError(f"no property block at offset {start}")
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
        index += 1
    raise SchematicError("unterminated property block")


def _properties(block):
    properties = {}
    for match in re.finditer(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', block):
        properties[match.group(1)] = match.group(2).strip('"')
    return properties


def instances(path):
    """Each component of the schematic as (symbol, properties)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    text = path.read_text()
    if not text.startswith("v {xschem"):
        raise SchematicError(f"{path}: not an xschem schematic")
    found = []
    for match in re.finditer(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ ", text, re.M):
        block, _ = _block(text, match.end())
        found.append((match.group(1), _properties(block)))
    return found


def devices(path, symbol):
    """Properties of every instance of one symbol, such as sky130_fd_pr/res_high_po.sym, by instance name."""
    result = {}
    for name, properties in instances(path):
        if name == symbol:
            if "name" not in properties:
                raise SchematicError(f"{path}: an instance of {symbol} has no name")
            result[properties["name"]] = properties
    return result


def number(properties, key):
    text = properties.get(key)
    if text is None:
        raise SchematicError(f"{properties.get('name', '?')} has no {key}")
    try:
        return float(text)
    except ValueError:
        raise SchematicError(f"{properties.get('name', '?')}: {key} = {text!r} is not a number") from None
