"""Instance sizes in xschem schematics."""

import re
from pathlib import Path

from godwit import document

# Sized properties by cell kind
PROPERTIES = {"mos": ("W", "L", "nf"), "res": ("L",), "cap": ("MF",)}
INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<place>[-0-9. ]+) \{(?P<properties>[^}]*)\}\s*$")


class SchematicError(Exception):
    """A schematic without the instance or property that the sizing writes."""


def kind(symbol):
    name = symbol.rsplit("/", 1)[-1]
    if "fet" in name:
        return "mos"
    if name.startswith("res_"):
        return "res"
    if name.startswith("cap_mim"):
        return "cap"
    return None


def _name(properties):
    found = re.search(r"(?:^|\s)name=(\S+)", properties)
    return found[1] if found else None


def instances(folder, pattern="ldo*.sch"):
    """{instance name: (schematic path, line number, kind)} of every kit device in the block's schematics."""
    found = {}
    for path in sorted(Path(folder).glob(pattern)):
        for number, line in enumerate(path.read_text().splitlines()):
            match = INSTANCE.match(line)
            if not match or not (cell := kind(match["symbol"])):
                continue
            name = _name(match["properties"])
            if name in found:
                raise SchematicError(f"{path}: {name} is also in {found[name][0]}, so its size has no single home")
            found[name] = (path, number, cell)
    return found


def _set(properties, key, value, where):
    pattern = re.compile(rf"(^|\s){re.escape(key)}=(\S+)")
    if not pattern.search(properties):
        raise SchematicError(f"{where}: no {key}= to write")
    return pattern.sub(lambda match: f"{match[1]}{key}={value}", properties, count=1)


def write(folder, sizes):
    """Write {instance: {property: value}} into the schematics of the folder, and return the files changed."""
    texts = edit(folder, sizes)
    document.publish(texts)
    return sorted(texts)


def check(folder, names):
    """Fail unless the folder's schematics hold every named instance."""
    if not Path(folder).is_dir():
        raise SchematicError(f"{folder}: no such folder of schematics")
    found = instances(folder)
    if not found:
        raise SchematicError(f"{folder}: no schematic of the regulator (ldo*.sch) with kit devices")
    missing = [name for name in names if name not in found]
    if missing:
        raise SchematicError(f"{folder}: no instance {', '.join(missing)} in any schematic")


def edit(folder, sizes):
    """{schematic path: new text} of every schematic that the sizes change.

    Every named instance must exist once and carry every property that is written. A schematic that another
    one includes is written like any other.
    """
    found = instances(folder)
    missing = sorted(set(sizes) - set(found))
    if missing:
        raise SchematicError(f"{folder}: no instance {', '.join(missing)} in any schematic")
    changed = {}
    texts = {}
    for name, values in sizes.items():
        path, number, cell = found[name]
        unknown = set(values) - set(PROPERTIES[cell])
        if unknown:
            raise SchematicError(f"{path}: {name} is a {cell} device, which has no sized {', '.join(sorted(unknown))}")
        lines = texts.setdefault(path, path.read_text().splitlines(keepends=True))
        match = INSTANCE.match(lines[number].rstrip("\n"))
        properties = match["properties"]
        for key, value in values.items():
            properties = _set(properties, key, value, f"{path}:{number + 1} ({name})")
        line = f"C {{{match['symbol']}}} {match['place']} {{{properties}}}\n"
        if line != lines[number]:
            lines[number] = line
            changed[path] = True
    return {path: "".join(texts[path]) for path in sorted(changed)}


def read(folder):
    """{instance: {property: text}} of the sized properties in the folder's schematics."""
    result = {}
    for name, (path, number, cell) in instances(folder).items():
        line = path.read_text().splitlines()[number]
        properties = INSTANCE.match(line)["properties"]
        values = {}
        for key in PROPERTIES[cell]:
            found = re.search(rf"(?:^|\s){re.escape(key)}=(\S+)", properties)
            if found:
                values[key] = found[1]
        result[name] = values
    return result
