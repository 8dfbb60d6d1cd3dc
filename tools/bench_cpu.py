#!/usr/bin/env python3
import re
import sys
from pathlib import Path

TIMING = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def main(argv):
    if len(argv) != 1:
        print("usage: bench_cpu.py OUT_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[0]) / "spec"
    if not spec.is_dir():
        print(f"bench_cpu: no runs under {spec}", file=sys.stderr)
        return 1
    print(f"{'bench':<16} {'points':>6} {'ngspice runs':>13} {'analysis s':>11} {'longest s':>10}")
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = [path for path in bench.iterdir() if path.is_dir()]
        times = []
        for log in sorted(bench.rglob("*.log")):
            times += [float(value) for value in TIMING.findall(log.read_text(errors="replace"))]
        if times:
            total += sum(times)
            print(f"{bench.name:<16} {len(points):>6} {len(times):>13} {sum(times):>11.1f} {max(times):>10.1f}")
        else:
            print(f"{bench.name:<16} {len(points):>6} {'':>13} {'no ngspice run':>22}")
    print(f"{'all':<16} {'':>6} {'':>13} {total:>11.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
