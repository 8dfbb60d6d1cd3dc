#!/usr/bin/env python3
import sys

CORNERS = ("tt", "ss", "ff")
IF_SETTINGS = [0.5 * (5 + code) for code in range(16)]


def problems(corner, temp, vdd, if_mhz):
    found = []
    if corner not in CORNERS:
        found.append(f"CORNER={corner} is not one of {', '.join(CORNERS)}")
    try:
        if not -40 <= float(temp) <= 85:
            found.append(f"TEMP={temp} is outside -40 to 85 C")
    except ValueError:
        found.append(f"TEMP={temp} is not a number")
    try:
        if not 1.71 <= float(vdd) <= 1.89:
            found.append(f"VDD={vdd} is outside 1.71 to 1.89 V")
    except ValueError:
        found.append(f"VDD={vdd} is not a number")
    if if_mhz is not None:
        try:
            if not any(abs(float(if_mhz) - setting) < 1e-9 for setting in IF_SETTINGS):
                found.append(f"IF={if_mhz} is not one of the 16 settings, 2.5 to 10 MHz in steps of 0.5")
        except ValueError:
            found.append(f"IF={if_mhz} is not a number")
    return found


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: check_args.py CORNER TEMP VDD [IF]", file=sys.stderr)
        return 2
    found = problems(*argv, *([None] * (4 - len(argv))))
    for line in found:
        print(f"make: {line}", file=sys.stderr)
    return 2 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
