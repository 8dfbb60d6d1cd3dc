import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

LO_EDGE = 40e-12
LO_SOURCE_OHM = 50
RF_SOURCE_OHM = 50
# rf_in pad and ESD at the pin's 0.45 V: a 75 um pad with the full metal stack (0.16 pF) and a
# pair of 150 um2 diodes for 2 kV HBM, n+/pwell to vss (0.18 pF) and p+/nwell to vdd (0.10 pF)
PAD_F = 0.45e-12
DC_BLOCK_F = 1e-9
SETTLE = 300e-9
# three cycles of the 10 MHz IF; a tone at a lower IF gets its next whole cycle
WINDOW = 300e-9
# package estimate a supply pin and rf_in, and the exposed pad for ground
BOND_OHM = 0.2
BOND_H = 1e-9
RF_BOND_H = 1e-9
PADDLE_OHM = 0.05
PADDLE_H = 0.1e-9


class BenchError(RuntimeError):
    pass


def stop_for(freq, window=WINDOW, settle=SETTLE):
    """End of a run that holds whole cycles of freq, at least window of them, after settle."""
    cycles = max(1, math.ceil(window * freq * (1 - 1e-9)))
    return settle + cycles / freq


def bench_jobs():
    """Simulations a bench may run at once. The Makefile sets BENCH_JOBS so that signoff's jobs times
    this stay within the machine's cores; beside a loaded machine every run costs more CPU as well as time."""
    text = os.environ.get("BENCH_JOBS", "2")
    try:
        jobs = int(text)
    except ValueError:
        raise BenchError(f"BENCH_JOBS={text!r} is not a whole number") from None
    if jobs < 1:
        raise BenchError(f"BENCH_JOBS={jobs} leaves no run")
    return jobs


def environment():
    """The corner as signoff hands it to a command bench."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def top_level(netlist):
    """cells/robin_quad.spice and the levels it includes, and the trim drivers, less the subcircuits that the netlist
    already defines."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    lines, seen = [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        skip = False
        for line in path.read_text().split("\n"):
            include = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
            if include:
                read((path.parent / include[1]).resolve())
                continue
            start = re.match(r"(?i)^\.subckt\s+(\S+)", line)
            if start:
                skip = start[1].lower() in defined
            if not skip:
                lines.append(line)
            if re.match(r"(?i)^\.ends", line):
                skip = False

    for cell in ("robin_quad", "trim_driver"):
        read((ROOT / "cells" / f"{cell}.spice").resolve())
    return "\n".join(lines)


def preamble(title, env):
    """Title, the corner's header and cells, and the top level's subcircuits."""
    return [
        title,
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        top_level(env["netlist"]),
    ]


def supplies(vdd):
    """vdd and vdd_lo each through a bond estimate, vss through the exposed pad."""
    return [
        f"vsupply vdd_board 0 {vdd}",
        f"rbond vdd_board vdd_bond {BOND_OHM}",
        f"lbond vdd_bond vdd {BOND_H:.3e}",
        f"vsupply_lo vdd_lo_board 0 {vdd}",
        f"rbond_lo vdd_lo_board vdd_lo_bond {BOND_OHM}",
        f"lbond_lo vdd_lo_bond vdd_lo {BOND_H:.3e}",
        f"rpaddle vss vss_paddle {PADDLE_OHM}",
        f"lpaddle vss_paddle 0 {PADDLE_H:.3e}",
    ]


def lo_sources(freq, vdd):
    """Four 25% phases with real edges, each through its source impedance.

    Phase 0 is centred on t = 0, so one switch conducts in the operating point. Otherwise
    rf_in floats behind the DC block there, and the block recharges through the nodes for
    hundreds of nanoseconds.
    """
    period = 1 / freq
    lines = []
    for k in range(4):
        if k == 0:
            wave = f"pulse({vdd} 0 {period / 8 - LO_EDGE / 2:.6e} {LO_EDGE:.3e} {LO_EDGE:.3e} {3 * period / 4 - LO_EDGE:.6e} {period:.6e})"
        else:
            delay = k * period / 4 - period / 8 - LO_EDGE / 2
            wave = f"pulse(0 {vdd} {delay:.6e} {LO_EDGE:.3e} {LO_EDGE:.3e} {period / 4 - LO_EDGE:.6e} {period:.6e})"
        lines.append(f"vlo{k} los{k} 0 {wave}")
        lines.append(f"rlo{k} los{k} lo{k} {LO_SOURCE_OHM}")
    return lines


def code_sources(code, vdd):
    """The IF code as static inputs, each through a source resistor."""
    lines = []
    for bit in range(4):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"vif{bit} ifs{bit} 0 {level}")
        lines.append(f"rif{bit} ifs{bit} if{bit} 1k")
    return lines


def rf_port(tones):
    """50 ohm source with an off-chip DC block, a bond wire and the pad with its ESD on chip.
    tones: [(amplitude, frequency)], stacked in series."""
    lines = []
    for number, (amplitude, freq) in enumerate(tones):
        below = f"rfs{number - 1}" if number else "0"
        lines.append(f"vrf{number} rfs{number} {below} dc 0 sin(0 {amplitude:.6e} {freq:.9e})")
    lines.append(f"vport rfs{len(tones) - 1} rfm 0")
    lines.append(f"rsrc rfm port {RF_SOURCE_OHM}")
    lines.append(f"cblock port rf_board {DC_BLOCK_F:.3e}")
    lines.append(f"rbond_rf rf_board rf_bond {BOND_OHM}")
    lines.append(f"lbond_rf rf_bond rf_in {RF_BOND_H:.3e}")
    lines.append(f"cpad rf_in vss {PAD_F:.3e}")
    return lines


def trim_drivers(source, supply="vdd", ground="vss"):
    """Buffers from the logic's trim outputs source0 to source4 onto the trim pins t0 to t4, on the chip's rails."""
    return [f"xtrim{bit} {source}{bit} t{bit} {supply} {ground} trim_driver" for bit in range(5)]


def output_loads():
    return [f"cl_{pin} {pin} 0 1p\nrl_{pin} {pin} 0 100k" for pin in ("i_outp", "i_outn", "q_outp", "q_outn")]


def run_ngspice(deck_path, log_path, seconds=3600):
    """Run one deck; any error line or a non-zero exit is a failed run."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=deck_path.parent, timeout=seconds)
    text = Path(log_path).read_text(errors="replace")
    bad = [line for line in text.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"^Warning: redefinition|Unable to open|no such vector", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck_path.name}: {bad[0] if bad else f'exit {done.returncode}'}; see {log_path}")
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    return text, float(cpu[1]) if cpu else resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
