import os
import re
import sys
from pathlib import Path

# device components that ngspice lists beside each device's own total
COMPONENT = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")

# first matching pattern names the block; the amplifiers' row holds its input pairs and fold sinks too
BLOCKS = [
    ("source", r"^rs\d$"),
    ("switch", r"^rw\d$"),
    ("input_pairs", r"^xbb\.xamp[iq]\.xin[ab]$"),
    ("fold_sinks", r"^xbb\.xamp[iq]\.x(sink|main)[ab]$"),
    ("amplifiers_other", r"^xbb\.xamp[iq]\."),
    ("banks", r"^xbb\.(x(fr|fi|cl)\d|xi[np]\d$)"),  # xin, xip: the R_FR banks' code inverters
    ("bias", r"^xbias\."),
    ("loads", r"^rl"),
]


class PartsError(ValueError):
    pass


def read_parts(text):
    """Output noise densities by device and the total, from ngspice's `print all` after a noise run."""
    parts, total = {}, None
    for line in text.split("\n"):
        found = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not found:
            continue
        name, value = found[1], found[2]
        try:
            number = float(value)
        except ValueError:
            raise PartsError(f"not a number: {line.strip()}") from None
        if name == "onoise_spectrum":
            total = number
            continue
        device = re.match(r"^onoise(?:\.m\.|_r\.|_)(.+)$", name)
        if not device or COMPONENT.search(name):
            continue
        # a kit device is a subcircuit: its model card, or a resistor's body and heads, are one part
        key = re.sub(r"\.(msky130\w*|rbody|rhead)$", "", device[1])
        parts[key] = parts.get(key, 0.0) + number**2
    if total is None or total <= 0:
        raise PartsError("no positive onoise_spectrum")
    if not parts:
        raise PartsError("no device contributions")
    return parts, total


def by_block(parts, total):
    """Noise power by block, and its share of the whole; every device must fall in a block and the sum must match."""
    blocks = {name: 0.0 for name, _ in BLOCKS}
    for device, power in parts.items():
        block = next((name for name, pattern in BLOCKS if re.search(pattern, device)), None)
        if block is None:
            raise PartsError(f"device {device} belongs to no block")
        blocks[block] += power
    whole = sum(blocks.values())
    if abs(whole / total**2 - 1) > 0.01:
        raise PartsError(f"the parts sum to {whole**0.5:.4g} V/rtHz against a total of {total:.4g}")
    return blocks, whole


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_parts.txt"
    try:
        parts, total = read_parts(path.read_text())
        blocks, whole = by_block(parts, total)
    except OSError as error:
        print(f"noise_parts: {path}: {error.strerror}", file=sys.stderr)
        return 1
    except PartsError as error:
        print(f"noise_parts: {path}: {error}", file=sys.stderr)
        return 1
    amplifiers = blocks["input_pairs"] + blocks["fold_sinks"] + blocks["amplifiers_other"]
    for name, power in blocks.items():
        print(f"{name}_pct = {100 * power / whole:.2f}")
        print(f"{name}_nv = {1e9 * power**0.5:.3f}")
    print(f"amplifiers_pct = {100 * amplifiers / whole:.2f}")
    print(f"fold_sinks_of_amplifiers_pct = {100 * blocks['fold_sinks'] / amplifiers:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
