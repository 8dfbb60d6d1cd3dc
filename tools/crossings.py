#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/robin_quad_crossings.toml"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# CASES
# label, corner of the crossings configuration, bench parameters
CASES = [
    ("ss, 1.71 V, 85 C, high passives", "ss_hot_high", {}),
    ("ff, 1.71 V, 85 C, low passives", "ff_lowv_hot_low", {}),
    ("ss, 1.71 V, -40 C, low passives", "ss_cold_low", {}),
    ("ff, 1.89 V, 85 C, high passives", "ff_hot_high", {}),
    ("tt, 0.8 GHz LO", "tt", {"flo": "0.8g"}),
    ("ss_cold, 0.8 GHz LO", "ss_cold", {"flo": "0.8g"}),
]
LO_CASES = CASES[:4]

# BENCHES
# the LO frequency only bears on the receiver; the lo rows run both frequencies anyway
BENCHES = {
    "rx": (CASES, ["trim_code", "gain_db", "image_rejection_db", "s11_db", "sideband_db", "power_mw", "cpu_s"]),
    "cal": (LO_CASES, ["trim_code", "tau_error_pct", "tau_error_untrimmed_pct", "settle_us"]),
    "lo": (LO_CASES, ["gap_min_ps", "gap_max_ps", "pulse_min_ps", "edge_max_ps", "power_mw"]),
    "amp_loop": (LO_CASES, ["pm_deg", "cmfb_pm_deg", "gain_error_pct", "tail_headroom_mv", "phase_10m_deg"]),
    "startup": (LO_CASES, ["settle_us"]),
}


class CrossingError(RuntimeError):
    pass


def figures_of(text):
    """Every "name = number" line of a bench's log, the last one of each name."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def limits(config_paths):
    """min and max of every row, by its figure BENCH.NAME; a figure with several rows takes the tightest."""
    bounds = {}
    for path in config_paths:
        data = tomllib.loads(Path(path).read_text())
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            low, high = bounds.get(row["figure"], (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            bounds[row["figure"]] = (low, high)
    return bounds


def misses(bench, figures, bounds):
    found = []
    for name, value in figures.items():
        low, high = bounds.get(f"{bench}.{name}", (None, None))
        if low is not None and value < low:
            found.append(f"{name} {value:g} < {low:g}")
        if high is not None and value > high:
            found.append(f"{name} {value:g} > {high:g}")
    return found


def run_case(bench, label, corner, params, out_root):
    out = out_root / "_".join([bench, corner] + [f"{name}_{value}" for name, value in params.items()])
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    for name, value in params.items():
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    points = []
    folder = out / "spec" / bench
    for point in sorted(folder.iterdir()) if folder.is_dir() else []:
        logs = [point / "command.log", point / "run.log"]
        text = "\n".join(log.read_text(errors="replace") for log in logs if log.is_file())
        points.append((point.name, figures_of(text)))
    return bench, label, points, outcome(done.returncode, done.stdout + done.stderr, points)


def outcome(returncode, output, points):
    """Empty when the run gave figures at every point and signoff sim's exit, if any, came from rows it
    judged missed; else the last lines of its output. sim judges a row at whatever corner it runs, so a
    row stated at tt alone (power) misses at a hot fast crossing."""
    lines = [line for line in output.split("\n") if line.strip()]
    missed = [line for line in lines if re.match(r"^row \S+, missed", line)]
    if points and all(figures for _, figures in points) and (returncode == 0 or missed):
        return ""
    return " / ".join(lines[-3:]) or f"signoff sim exit {returncode}"


def table(bench, names, results, bounds):
    lines = [f"### {bench}", "", "| Crossing | point | " + " | ".join(names) + " | misses |",
             "|---|---|" + "---|" * len(names) + "---|"]
    for label, points, note in results:
        if note:
            lines.append(f"| {label} | run failed | " + " | ".join("" for _ in names) + f" | {note} |")
        for point, figures in points:
            cells = [f"{figures[name]:g}" if name in figures else "" for name in names]
            missed = misses(bench, figures, bounds)
            lines.append(f"| {label} | {point} | " + " | ".join(cells) + f" | {', '.join(missed) or 'none'} |")
    return lines + [""]


def main(argv):
    parser = argparse.ArgumentParser(description="benches at the crossings, table to a file")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    out_root = ROOT / args.out
    out_root.mkdir(parents=True, exist_ok=True)
    chosen = args.bench or list(BENCHES)
    jobs = [(bench, label, corner, params) for bench in chosen for label, corner, params in BENCHES[bench][0]]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: run_case(*job, out_root), jobs))

    bounds = limits([ROOT / "signoff/robin_quad.limits.toml", ROOT / "signoff/robin_quad.toml"])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = [
        "# Crossings",
        "",
        f"Generated by `make crossings` (tools/crossings.py) on commit {commit or 'unknown'}"
        + (" with uncommitted changes in cells or benches" if dirty else "")
        + f", from `signoff sim {CONFIG}` with no mismatch sample. Schematics unless the configuration lists a drawn cell.",
        "A miss compares a figure with the project's row of the same name, which signoff holds at its own corners only.",
        "",
    ]
    failures = 0
    for bench in chosen:
        results = [(label, points, note) for name, label, points, note in done if name == bench]
        failures += sum(1 for _, _, note in results if note)
        lines += table(bench, BENCHES[bench][1], results, bounds)
    (ROOT / args.table).write_text("\n".join(lines))
    print(f"crossings: {len(jobs)} runs, {failures} failed, table in {args.table}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
