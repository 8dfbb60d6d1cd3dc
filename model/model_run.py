import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
import if_project  # noqa: E402
import passband  # noqa: E402
import receiver  # noqa: E402

SOURCE = ROOT / "model" / "rx_model.sv"
SETTLE = 500e-9


class ModelError(deck.BenchError):
    pass


def compiled(folder, tool, command, binary):
    """Run one compiler on the model into folder, its output in a log beside it. Returns the binary's path."""
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, capture_output=True, text=True)
    log = folder / f"rx_model_{tool}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"{tool} failed on {SOURCE.name}; see {log}")
    return binary


def build(folder):
    """The model compiled by Verilator into folder, one build process. Returns the binary's path.

    Its runs agree with Icarus's to the printed digit (tests/test_rx_model.py) and take about a hundredth of the time.
    """
    work = Path(folder) / "rx_model_obj"
    return compiled(Path(folder), "verilator",
                    ["verilator", "--binary", "-O3", "-j", "1", "--Mdir", str(work), "-o", "rx_model", str(SOURCE)],
                    work / "rx_model")


def build_icarus(folder):
    """The same model compiled by Icarus, the reference for the Verilator build. Returns the vvp file's path."""
    binary = Path(folder) / "rx_model.vvp"
    return compiled(Path(folder), "iverilog", ["iverilog", "-g2012", "-Wall", "-o", str(binary), str(SOURCE)], binary)


def simulate(binary, params, code, tones, stop, folder, name):
    """One run of the model; tones are (open-circuit peak, frequency). Returns time, i_out, q_out."""
    folder = Path(folder)
    tones_path = folder / f"{name}_tones.txt"
    out_path = folder / f"{name}.txt"
    tones_path.write_text("".join(f"{amplitude:.9e} {freq:.9e}\n" for amplitude, freq in tones))
    binary = Path(binary)
    runner = ["vvp", "-n", str(binary)] if binary.suffix == ".vvp" else [str(binary)]
    done = subprocess.run([*runner, f"+params={params}", f"+tones={tones_path}",
                           f"+out={out_path}", f"+if_code={code}", f"+stop={stop:.9e}"],
                          capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    printed = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in printed.upper() or "%Error" in printed or not out_path.is_file():
        raise ModelError(f"model run {name} failed; see {folder / (name + '.log')}")
    data = np.loadtxt(out_path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ModelError(f"model run {name}: output unreadable or not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def lo_of(params):
    for line in Path(params).read_text().split("\n"):
        parts = line.split()
        if len(parts) == 3 and parts[0] == "f_lo":
            return float(parts[2])
    raise ModelError(f"{params} gives no f_lo")


def gain_db(binary, params, code, folder, tone_v, offset=None):
    """Gain of one tone of open-circuit peak tone_v at LO + offset (default the code's IF), as the rx bench reads it:
    differential I amplitude over half the open-circuit amplitude."""
    offset = receiver.if_of(code) if offset is None else offset
    lo = lo_of(params)
    stop = deck.stop_for(offset, settle=SETTLE)
    time, i_out, _ = simulate(binary, params, code, [(tone_v, lo + offset)], stop, folder, f"gain_code{code}")
    return if_project.db(abs(if_project.amplitude(time, i_out, offset, SETTLE)) / (tone_v / 2))


def passband_of(binary, params, code, folder, fits=None):
    """The passband bench's reading on the model, its two passes (benches/passband.py). Returns offsets,
    levels and (peak, low, high); fits, a dict, takes the slow mode's fit of each run."""
    lo = lo_of(params)

    def run_side(name, offsets, window):
        tones = [(passband.TONE_V, lo + f) for f in offsets]
        time, i_out, q_out = simulate(binary, params, code, tones, passband.SETTLE + window, folder,
                                      f"passband_code{code}_{name}")
        return time, i_out + 1j * q_out, 1 / lo

    try:
        offsets, levels, reading, found = passband.two_pass(run_side, receiver.if_of(code))
    except ValueError as error:
        raise ModelError(f"model passband at IF code {code}: {error}") from None
    if fits is not None:
        fits.update(found)
    return offsets, levels, reading
