#!/usr/bin/env python3
import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"(\w+)=(\S+)")


class NetlistError(RuntimeError):
    pass


# Magic writes large junctions with k (1.9206k); sizes are in um, so a small suffix is a wrong unit
SCALE = {"meg": 1e6, "k": 1e3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|k)?", re.IGNORECASE)


def number(text):
    """A plain number, or one with a k or meg suffix."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"parameter value {text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parse_device(line):
    """X name, drain, gate, source, bulk, model, then w, l, ad, as, pd, ps as plain numbers."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx":
        raise NetlistError(f"not a MOS line: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        match = PARAMETER.fullmatch(word)
        if not match:
            raise NetlistError(f"unreadable parameter {word!r} in {line!r}")
        values[match[1].lower()] = number(match[2])
    missing = {"w", "l", "ad", "as", "pd", "ps"} - values.keys()
    if missing:
        raise NetlistError(f"{name} lacks {', '.join(sorted(missing))}")
    if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
        raise NetlistError(f"{name} is already multi-finger")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, **values}


def schematic_names(text):
    """MOS of a schematic by model, length, gate, bulk and channel ends; a key that two devices share is left out."""
    names, seen = {}, set()
    for line in text.split("\n"):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or "fet" not in words[5]:
            continue
        values = dict(PARAMETER.fullmatch(w).groups() for w in words[6:] if PARAMETER.fullmatch(w))
        key = (words[5], number(values.get("l", "0")), words[2], words[4], tuple(sorted((words[1], words[3]))))
        if key in seen:
            names.pop(key, None)
        else:
            names[key] = words[0]
        seen.add(key)
    return names


def merge(devices, names=None):
    """Parallel fingers into one multi-finger device each; fingers with every channel terminal on one net go.
    A merged device takes the schematic's name where one schematic MOS has its terminals, so probes reach it."""
    groups = {}
    dummies = []
    for device in devices:
        if device["d"] == device["s"] == device["g"]:
            dummies.append(device)
            continue
        ends = tuple(sorted((device["d"], device["s"])))
        key = (device["model"], device["l"], device["w"], device["g"], device["b"], ends)
        group = groups.setdefault(key, {"d": ends[0], "s": ends[1], "n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        swapped = device["d"] != group["d"]
        group["n"] += 1
        group["ad"] += device["as"] if swapped else device["ad"]
        group["as"] += device["ad"] if swapped else device["as"]
        group["pd"] += device["ps"] if swapped else device["pd"]
        group["ps"] += device["pd"] if swapped else device["ps"]
    # Magic gives a shorted dummy the whole diffusion of its net, which the other fingers already carry
    dropped = len(dummies)
    merged = []
    taken = set()
    for number_, (key, group) in enumerate(groups.items()):
        model, length, width, gate, bulk, ends = key
        name = (names or {}).get((model, length, gate, bulk, ends))
        if not name or name.lower() in taken:
            name = f"X{number_}"
        taken.add(name.lower())
        merged.append(
            f"{name} {group['d']} {gate} {group['s']} {bulk} {model} w={width * group['n']:.6g} l={length:g}"
            f" nf={group['n']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
        )
    return merged, dropped


def lean(text, names=None):
    """The extracted subcircuit with its MOS merged; every other line kept as it is."""
    lines = text.split("\n")
    inside = False
    devices, others = [], []
    for line in lines:
        if re.match(r"(?i)^\.subckt\s", line):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
        elif re.match(r"(?i)^\.ends", line):
            inside = False
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        if inside and line[:1] in ("X", "x") and "fet" in line:
            if not devices:
                others.append(None)
            devices.append(parse_device(line))
            continue
        others.append(line)
    if not devices:
        raise NetlistError("no MOS found")
    merged, dropped = merge(devices, names)
    out = []
    for line in others:
        out.extend(merged if line is None else [line])
    return "\n".join(out), len(devices), len(merged), dropped


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: lean_netlist.py EXTRACTED OUT [SCHEMATIC]", file=sys.stderr)
        return 2
    try:
        names = schematic_names(Path(argv[2]).read_text()) if len(argv) == 3 else None
        text, before, after, dropped = lean(Path(argv[0]).read_text(), names)
    except (OSError, NetlistError) as error:
        print(f"lean_netlist: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(f"* generated by tools/lean_netlist.py from {argv[0]}: parallel fingers merged\n{text}")
    print(f"lean_netlist: {before} fingers into {after} devices, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
