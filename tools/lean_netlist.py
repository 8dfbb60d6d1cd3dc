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


def parse_passive(line):
    """X name, terminals, model, then its sizes: a poly resistor (r0 r1 body) or a MIM (top bottom)."""
    words = line.split()
    model_at = next((k for k, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
    if model_at is None:
        raise NetlistError(f"no kit model in {line!r}")
    values = {}
    for word in words[model_at + 1:]:
        match = PARAMETER.fullmatch(word)
        if not match:
            raise NetlistError(f"unreadable parameter {word!r} in {line!r}")
        values[match[1].lower()] = match[2]
    return {"name": words[0], "nets": words[1:model_at], "model": words[model_at], "values": values}


def passive_line(device):
    values = " ".join(f"{k}={v}" for k, v in device["values"].items())
    return f"{device['name']} {' '.join(device['nets'])} {device['model']} {values}"


# a merged piece of a resistor chain is at most this long: the kit's model puts half of a piece's poly
# capacitance at each end, and the schematic's R_dc legs are 1000 um so that it does not all land on d1
PIECE = 1000.0


def chains_of(resistors, fixed):
    """Series chains: lists of (resistor, node after it) from an end node, through nodes that only two
    resistors of one kind touch."""
    ends = {}
    for k, r in enumerate(resistors):
        for net in r["nets"][:2]:
            ends.setdefault(net, []).append(k)

    def inner(net):
        return net not in fixed and len(ends.get(net, [])) == 2 and len(set(ends[net])) == 2

    used, chains = set(), []
    for start in [n for n in ends if not inner(n)] + [n for n in ends if inner(n)]:
        for k in ends[start]:
            if k in used:
                continue
            chain, net = [], start
            while k is not None and k not in used:
                used.add(k)
                r = resistors[k]
                net = r["nets"][1] if r["nets"][0] == net else r["nets"][0]
                chain.append((r, net))
                k = next((j for j in ends[net] if j not in used), None) if inner(net) else None
            chains.append((start, chain))
    return chains


def merge_passives(resistors, mims, caps, fixed):
    """Poly resistor units in series through nodes that nothing else touches into pieces of at most PIECE,
    with the capacitors of a piece's inner nodes split between its ends; resistors with both ends on one
    net dropped; MIM units on the same two nets into one instance with m and mult at the count, as the
    schematic writes them."""
    resistors = [r for r in resistors if r["nets"][0] != r["nets"][1]]
    pieces, home = [], {}
    for start, chain in chains_of(resistors, fixed):
        kinds = {(r["model"], r["nets"][2], r["values"].get("w")) for r, _ in chain}
        if len(kinds) != 1:
            raise NetlistError(f"units of unlike kinds in series from {start}")
        first, node, length, inside = chain[0][0], start, 0.0, []
        for k, (r, after) in enumerate(chain):
            length += number(r["values"]["l"])
            last = k == len(chain) - 1
            nxt = 0.0 if last else number(chain[k + 1][0]["values"]["l"])
            if last or length + nxt > PIECE + 1e-9:
                pieces.append(dict(first, nets=[node, after, first["nets"][2]],
                                   values=dict(first["values"], l=f"{length:g}")))
                for net in inside:
                    home[net] = [node, after]
                node, length, inside = after, 0.0, []
                first = None if last else chain[k + 1][0]
            else:
                inside.append(after)
    resistors = pieces
    split = {}
    for x, y, value in caps:
        xs = home.get(x, [x])
        ys = home.get(y, [y])
        for a in xs:
            for b in ys:
                if a != b:
                    key = tuple(sorted((a, b)))
                    split[key] = split.get(key, 0.0) + value / (len(xs) * len(ys))
    groups = {}
    for m in mims:
        key = (m["model"], m["values"].get("w"), m["values"].get("l"), tuple(m["nets"]))
        groups.setdefault(key, []).append(m)
    merged_mims = []
    for (model, w, l, nets), units in groups.items():
        count = len(units) * int(number(units[0]["values"].get("m", "1")))
        values = dict(units[0]["values"])
        if count > 1:
            values.update(m=str(count), mult=str(count))
        merged_mims.append(dict(units[0], values=values))
    lines = [passive_line(r) for r in resistors] + [passive_line(m) for m in merged_mims]
    lines += [f"Cw{k} {a} {b} {value:.6g}" for k, ((a, b), value) in enumerate(sorted(split.items()))]
    return lines


def lean(text, names=None):
    """The extracted subcircuit with its MOS merged, and its resistor chains and MIM units if it has them;
    every other line kept as it is."""
    lines = text.split("\n")
    inside = False
    devices, resistors, mims, caps, others = [], [], [], [], []
    ports = set()
    for line in lines:
        if re.match(r"(?i)^\.subckt\s", line):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            ports = set(line.split()[2:])
        elif re.match(r"(?i)^\.ends", line):
            inside = False
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        if inside and line[:1] in ("X", "x") and "fet" in line:
            if not devices:
                others.append(None)
            devices.append(parse_device(line))
            continue
        if inside and line[:1] in ("X", "x") and ("res_high_po" in line or "cap_mim" in line):
            device = parse_passive(line)
            (resistors if "res_" in device["model"] else mims).append(device)
            continue
        if inside and line[:1] in ("C", "c"):
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"unreadable capacitor {line!r}")
            caps.append((words[1], words[2], number(words[3])))
            others.append(line)
            continue
        others.append(line)
    if not devices:
        raise NetlistError("no MOS found")
    merged, dropped = merge(devices, names)
    count = len(merged)
    if resistors or mims:
        fixed = set(ports)
        for d in devices:
            fixed.update((d["d"], d["g"], d["s"], d["b"]))
        for m in mims:
            fixed.update(m["nets"])
        for line in others:
            if line and line[:1] in ("X", "x", "R", "r", "V", "v"):
                fixed.update(line.split()[1:3])
        merged += merge_passives(resistors, mims, caps, fixed)
        others = [line for line in others if not (line and line[:1] in ("C", "c"))]
    out = []
    for line in others:
        out.extend(merged if line is None else [line])
    return "\n".join(out), len(devices), count, dropped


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
    what = "parallel fingers merged" + (", resistor chains and MIM units too" if "cap_mim" in text else "")
    Path(argv[1]).write_text(f"* generated by tools/lean_netlist.py from {argv[0]}: {what}\n{text}")
    print(f"lean_netlist: {before} fingers into {after} devices, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
