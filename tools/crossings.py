#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sweep_table import LINE as CODE_LINE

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
# temp given, since sim draws the samples at the point of the row that has them, amp_stability_mismatch at -40 C
FF_HOT = ("ff, 1.89 V, 85 C, low passives (corner ff_hot)", "ff_hot", {"temp": 85})
# flo given, so that the 0.8 GHz rows (ss_cold) add no second sweep a crossing
IF_CASES = [(label, corner, {"flo": "1g"}) for label, corner, _ in LO_CASES]

# MISMATCH
# rx as row image_rejection_mismatch, at the two crossings with the lowest image rejection by the last runs;
# amp_loop at the corner and the crossing with the least loop phase margin
RX_SAMPLES = 3
RX_SAMPLED = ("ss_hot_high", "ff_hot_high")
AMP_SAMPLES = 5
AMP_SAMPLED = ("ff_hot", "ss_cold_low")


def sampled(cases, samples, corners):
    return [(case, samples if case[1] in corners else 0) for case in cases]


# BENCHES
# figures of the table, and the runs as (case, mismatch samples); the LO frequency only bears on the
# receiver and the model, and the lo rows run both frequencies anyway
BENCHES = {
    "rx": (["trim_code", "gain_db", "image_rejection_db", "s11_db", "sideband_db", "power_mw", "cpu_s"],
           sampled(CASES, RX_SAMPLES, RX_SAMPLED)),
    "cal": (["trim_code", "tau_error_pct", "tau_error_untrimmed_pct", "settle_us"], sampled(LO_CASES, 0, ())),
    "lo": (["gap_min_ps", "gap_max_ps", "pulse_min_ps", "edge_max_ps", "power_mw"], sampled(LO_CASES, 0, ())),
    "amp_loop": (["pm_deg", "cmfb_pm_deg", "gain_error_pct", "tail_headroom_mv", "phase_10m_deg"],
                 sampled(LO_CASES + [FF_HOT], AMP_SAMPLES, AMP_SAMPLED)),
    "startup": (["settle_us"], sampled(LO_CASES, 0, ())),
    "if_sweep": (["trim_code", "if_error_pct", "bandwidth_error_pct", "bandwidth_min_mhz", "bandwidth_max_mhz"],
                 sampled(IF_CASES, 0, ())),
}
# the IF sweep's table a code, from its lines "code N if_mhz ..."
CODES = 16

# CORES
# a run's cores are signoff's runs at once (-j) times the bench's own (BENCH_JOBS): rx runs its two
# transients side by side, if_sweep its model runs. signoff takes two runs at once where a case has samples.
BENCH_RUNS = {"rx": 2, "if_sweep": 2}


def cores_of(bench, samples):
    sim_jobs = 2 if samples else 1
    return sim_jobs, BENCH_RUNS.get(bench, 1)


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


def codes_of(text):
    """The IF sweep's lines a code, {code: (if_mhz, centre_mhz, error_pct, low_mhz, high_mhz, bandwidth_mhz,
    peak_db)}; a line that does not parse gives no code."""
    found = {}
    for line in text.split("\n"):
        match = CODE_LINE.match(line.strip())
        if match:
            try:
                found[int(match[1])] = tuple(float(value) for value in match.groups()[1:])
            except ValueError:
                continue
    return found


def gaps(bench, samples, corner, points):
    """What a case's points lack: a sample that signoff did not run, or, for if_sweep, a code not printed."""
    found = []
    drawn = {int(match[1]) for name, _, _ in points if (match := re.search(r"_sample_(\d+)$", name))}
    missing = sorted(set(range(1, samples + 1)) - drawn)
    if missing:
        found.append(f"samples {', '.join(map(str, missing))} of {samples} not run at {corner}")
    if bench == "if_sweep":
        for name, _, codes in points:
            if sorted(codes) != list(range(CODES)):
                found.append(f"{len(codes)} of {CODES} codes printed at {name}")
    return found


def misses(bench, figures, bounds):
    found = []
    for name, value in figures.items():
        low, high = bounds.get(f"{bench}.{name}", (None, None))
        if low is not None and value < low:
            found.append(f"{name} {value:g} < {low:g}")
        if high is not None and value > high:
            found.append(f"{name} {value:g} > {high:g}")
    return found


def run_case(bench, label, corner, params, samples, out_root):
    sim_jobs, bench_runs = cores_of(bench, samples)
    out = out_root / "_".join([bench, corner] + [f"{name}_{value}" for name, value in params.items()]
                              + ([f"samples_{samples}"] if samples else []))
    command = ["signoff", "sim", "-j", str(sim_jobs), CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "--out", str(out)]
    for name, value in params.items():
        command += ["--at", f"{name}={value}"]
    env = dict(os.environ, BENCH_JOBS=str(bench_runs))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    points = []
    folder = out / "spec" / bench
    for point in sorted(folder.iterdir()) if folder.is_dir() else []:
        logs = [point / "command.log", point / "run.log"]
        text = "\n".join(log.read_text(errors="replace") for log in logs if log.is_file())
        points.append((point.name, figures_of(text), codes_of(text)))
    note = outcome(done.returncode, done.stdout + done.stderr, [(name, figures) for name, figures, _ in points])
    note = " / ".join(part for part in [note] + gaps(bench, samples, corner, points) if part)
    return bench, label, corner, samples, points, note


def run_all(jobs, calls, cores, out_root):
    """Each case through signoff sim, at most `calls` at once and within `cores` in all."""
    for bench, _, corner, _, samples in jobs:
        need = cores_of(bench, samples)
        if need[0] * need[1] > cores:
            raise CrossingError(f"{bench} at {corner} takes {need[0] * need[1]} cores, more than {cores}")
    free = [cores]
    lock = threading.Condition()

    def one(job):
        sim_jobs, bench_runs = cores_of(job[0], job[4])
        with lock:
            lock.wait_for(lambda: free[0] >= sim_jobs * bench_runs)
            free[0] -= sim_jobs * bench_runs
        try:
            return run_case(*job, out_root)
        finally:
            with lock:
                free[0] += sim_jobs * bench_runs
                lock.notify_all()

    with ThreadPoolExecutor(max_workers=calls) as pool:
        return list(pool.map(one, jobs))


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
    lines = [f"### {bench}", ""]
    drawn = [f"{samples} at {corner}" for _, corner, samples, _, _ in results if samples]
    lines += [f"Mismatch samples (signoff's fixed seeds): {', '.join(drawn)}; the other cases nominal only.", ""] if drawn \
        else ["Nominal only.", ""]
    lines += ["| Crossing | point | " + " | ".join(names) + " | misses |", "|---|---|" + "---|" * len(names) + "---|"]
    for label, _, _, points, note in results:
        if note:
            lines.append(f"| {label} | run failed | " + " | ".join("" for _ in names) + f" | {note} |")
        for point, figures, _ in points:
            cells = [f"{figures[name]:g}" if name in figures else "" for name in names]
            missed = misses(bench, figures, bounds)
            lines.append(f"| {label} | {point} | " + " | ".join(cells) + f" | {', '.join(missed) or 'none'} |")
    lines.append("")
    if bench == "if_sweep":
        lines += code_table(results)
    return lines


def code_table(results):
    """The model's centre error and bandwidth at each code and point, as the bench printed them."""
    columns = [(label, point, codes) for label, _, _, points, _ in results for point, _, codes in points]
    if not columns:
        return []
    lines = ["Centre error (%) and -3 dB bandwidth (MHz) a code:", "",
             "| Code | IF (MHz) | " + " | ".join(point for _, point, _ in columns) + " |",
             "|---|---|" + "---|" * len(columns)]
    for code in range(CODES):
        setting = next((codes[code][0] for _, _, codes in columns if code in codes), None)
        cells = [f"{codes[code][2]:+.2f} / {codes[code][5]:.3f}" if code in codes else "not printed"
                 for _, _, codes in columns]
        lines.append(f"| {code} | {'' if setting is None else f'{setting:.1f}'} | " + " | ".join(cells) + " |")
    return lines + [""]


def main(argv):
    parser = argparse.ArgumentParser(description="benches at the crossings, table to a file")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim calls at once")
    parser.add_argument("--cores", type=int, default=8, help="ngspice and model runs at once, in all")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--corner", action="append", help="only the cases at this corner of the configuration")
    args = parser.parse_args(argv)

    out_root = ROOT / args.out
    out_root.mkdir(parents=True, exist_ok=True)
    chosen = args.bench or list(BENCHES)
    jobs = [(bench, label, corner, params, samples) for bench in chosen
            for (label, corner, params), samples in BENCHES[bench][1] if not args.corner or corner in args.corner]
    if not jobs:
        print(f"crossings: no case of {', '.join(chosen)} at {', '.join(args.corner)}", file=sys.stderr)
        return 2
    done = run_all(jobs, args.jobs, args.cores, out_root)

    bounds = limits([ROOT / "signoff/robin_quad.limits.toml", ROOT / "signoff/robin_quad.toml"])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = [
        "# Crossings",
        "",
        f"Generated by `make crossings` (tools/crossings.py) on commit {commit or 'unknown'}"
        + (" with uncommitted changes in cells or benches" if dirty else "")
        + f", from `signoff sim {CONFIG}`; each section says which cases drew mismatch samples."
        " Schematics unless the configuration lists a drawn cell."
        + (f" A partial run: only {', '.join(chosen)}" + (f" at {', '.join(args.corner)}" if args.corner else "") + "."
           if args.bench or args.corner else ""),
        "A miss compares a figure with the project's row of the same name, which signoff holds at its own corners only.",
        "",
    ]
    failures = 0
    for bench in chosen:
        results = [(label, corner, samples, points, note) for name, label, corner, samples, points, note in done
                   if name == bench]
        failures += sum(1 for *_, note in results if note)
        lines += table(bench, BENCHES[bench][0], results, bounds)
    (ROOT / args.table).write_text("\n".join(lines))
    print(f"crossings: {len(jobs)} runs, {failures} failed, table in {args.table}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
