import math
import re
import resource
from pathlib import Path

from deck import BenchError, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "cal_sar_cosim.so"
RTL = ROOT / "rtl" / "cal_sar.sv"
SOURCES = [RTL, ROOT / "rtl" / "cal_sar_cosim.sv"]

CLOCK_HZ = 32e6
CLOCK_EDGE = 1e-9
CLOCK_SOURCE_OHM = 100
CLOCK_LOAD_F = 50e-15
BRIDGE_DELAY = 100e-12
RESET_FALL = 1e-9
RELEASE = 40e-9
TAU_TARGET_US = 2.00
SYNC_CYCLES = 2
BIAS_CYCLES = 64
TRIAL_CYCLES = 16 + 65 + 1
CAL_STOP = RELEASE + (SYNC_CYCLES + BIAS_CYCLES + 5 * TRIAL_CYCLES + 12) / CLOCK_HZ
CHECK_START = 1e-6
CHECK_STOP = CHECK_START + 4.5e-6
TRIM_NETS = [f"t{bit}" for bit in range(5)]


def reset_code():
    """The code that cal_sar holds from reset, read from the RTL."""
    found = re.search(r"RESET_CODE\s*=\s*(\d+)", RTL.read_text())
    if not found:
        raise BenchError(f"no RESET_CODE in {RTL.relative_to(ROOT)}")
    return int(found[1])


def library():
    """The d_cosim shared library that `make cosim` builds."""
    if not LIBRARY.is_file():
        raise BenchError(f"{LIBRARY.relative_to(ROOT)} is missing; run make cosim")
    stale = [source.name for source in SOURCES if source.stat().st_mtime > LIBRARY.stat().st_mtime]
    if stale:
        raise BenchError(f"{LIBRARY.relative_to(ROOT)} is older than {', '.join(stale)}; run make cosim")
    return LIBRARY


def logic_lines(so_path, code=None, trim="t", hold="cal_hold"):
    """cal_sar in d_cosim with its bridges, bench clock and reset. code=None searches, an integer is held.
    The bridge drives the trim code onto nets trim + bit, t0 to t4 by default, and amp_hold onto net hold."""
    if code is not None and not 0 <= int(code) <= 31:
        raise BenchError(f"trim code {code} is outside 0 to 31")
    period = 1 / CLOCK_HZ
    high = period / 2 - CLOCK_EDGE
    load = "{vdd}" if code is not None else "0"
    held = int(code) if code is not None else reset_code()
    lines = [
        f'.model cal_sar_logic d_cosim simulation="{so_path}" delay={BRIDGE_DELAY:.3e}',
        f".model cal_to_digital adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}}"
        f" rise_delay={BRIDGE_DELAY:.3e} fall_delay={BRIDGE_DELAY:.3e}",
        f".model cal_to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_DELAY:.3e} t_fall={BRIDGE_DELAY:.3e}",
        "",
        "* CALIBRATION CLOCK",
        f"vcal_clk cal_clk_source 0 pulse(0 {{vdd}} {period / 2:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.6e} {period:.6e})",
        f"rcal_clk cal_clk_source cal_clk {CLOCK_SOURCE_OHM}",
        f"ccal_clk cal_clk 0 {CLOCK_LOAD_F:.3e}",
        "",
        "* RESET AND WARM START",
        "* falls after the operating point, since the logic takes its reset from an edge",
        f"vcal_rst cal_rst_n 0 pwl(0 {{vdd}} {RESET_FALL:.3e} {{vdd}} {RESET_FALL + CLOCK_EDGE:.3e} 0"
        f" {RELEASE:.6e} 0 {RELEASE + CLOCK_EDGE:.6e} {{vdd}})",
        f"vcal_load cal_load 0 {load}",
    ]
    for bit in range(5):
        lines.append(f"vcal_tin{bit} cal_tin{bit} 0 {'{vdd}' if held >> bit & 1 else '0'}")
    inputs = ["cal_clk", "cal_rst_n", "cal_load"] + [f"cal_tin{bit}" for bit in range(4, -1, -1)] + ["cal_cmp"]
    outputs = ["cal_chg", "cal_dis", "cal_strobe"] + [f"{trim}{bit}" for bit in range(4, -1, -1)] + ["cal_done", hold]
    digital_in = [f"cal_d_{net}" for net in inputs]
    digital_out = [f"cal_d_{net}" for net in outputs]
    lines += [
        "",
        "* CALIBRATION LOGIC",
        f"acal_in [{' '.join(inputs)}] [{' '.join(digital_in)}] cal_to_digital",
        f"acal_sar [{' '.join(digital_in)}] [{' '.join(digital_out)}] cal_sar_logic",
        f"acal_out [{' '.join(digital_out)}] [{' '.join(outputs)}] cal_to_analog",
    ]
    return lines


def supply(header):
    """The corner's vdd, as the header sets it."""
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", Path(header).read_text())
    if not found:
        raise BenchError(f"no .param vdd in {header}")
    return float(found[1])


def _cells(header, netlist):
    # trapezoidal ringing can flip the comparator latch at the strobe
    return [f'.include "{header}"', f'.include "{netlist}"', ".options method=gear reltol=1e-4"]


def _blocks():
    # the check deck repeats this order so that a mismatch sample draws the same devices
    return [
        "* REPLICA AND COMPARATOR",
        "xrep cal_chg cal_dis t0 t1 t2 t3 t4 vrep vth vdd 0 cal_replica",
        "xcmp vrep vth cal_strobe cal_cmp cal_cmpn vdd 0 strongarm",
    ]


def _figures(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise BenchError(f"measure {name} failed")
        values[name] = float(found[-1])
    return values


def _run(deck_path, log_path):
    """One ngspice run, and the CPU seconds of the child processes it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text, _ = run_ngspice(deck_path, log_path)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return text, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def _write(path, lines):
    path.write_text("\n".join(lines) + "\n.end\n")
    return path


def cal_deck(folder, header, netlist, so_path):
    half = 0.5 * supply(header)
    lines = [
        "cal_replica calibration through d_cosim",
        *_cells(header, netlist),
        "",
        "* SUPPLY",
        "vsupply vdd 0 {vdd}",
        "",
        *_blocks(),
        "",
        *logic_lines(so_path),
        "",
        ".control",
        "set num_threads=1",
        "save v(cal_done) v(cal_rst_n) " + " ".join(f"v({net})" for net in TRIM_NETS),
        f"tran 1n {CAL_STOP:.6e}",
        f"meas tran release when v(cal_rst_n)={half:.4f} rise=1",
        f"meas tran done when v(cal_done)={half:.4f} rise=1",
        *[f"meas tran level{bit} find v(t{bit}) at={CAL_STOP - 5e-9:.6e}" for bit in range(5)],
        "rusage time",
        ".endc",
    ]
    return _write(Path(folder) / "cal.sp", lines)


def check_deck(folder, header, netlist, code):
    """The replica alone at a held code, discharged, then charged from CHECK_START."""
    name = f"check_{code}"
    vdd = supply(header)
    lines = [
        f"cal_replica time constant at code {code}",
        *_cells(header, netlist),
        "",
        "* SUPPLY",
        "vsupply vdd 0 {vdd}",
        "",
        *_blocks(),
        "",
        "* HELD CODE AND SWITCHES",
        f"vchg cal_chg 0 pwl(0 0 {CHECK_START:.6e} 0 {CHECK_START + CLOCK_EDGE:.6e} {{vdd}})",
        f"vdis cal_dis 0 pwl(0 {{vdd}} {CHECK_START:.6e} {{vdd}} {CHECK_START + CLOCK_EDGE:.6e} 0)",
        "vstrobe cal_strobe 0 0",
        *[f"vt{bit} t{bit} 0 {'{vdd}' if code >> bit & 1 else '0'}" for bit in range(5)],
        "",
        ".control",
        "set num_threads=1",
        "save v(vrep) v(cal_chg)",
        f"tran 2n {CHECK_STOP:.6e}",
        f"meas tran start when v(cal_chg)={0.5 * vdd:.4f} rise=1",
        f"meas tran reach when v(vrep)={(1 - math.exp(-1)) * vdd:.5f} rise=1",
        "rusage time",
        ".endc",
    ]
    return _write(Path(folder) / f"{name}.sp", lines), name


def replica_tau(folder, header, netlist, code):
    """Time from the charge edge to 1 - 1/e of vdd, in us, and the CPU seconds."""
    deck_path, name = check_deck(folder, header, netlist, code)
    text, cpu = _run(deck_path, Path(folder) / f"{name}.log")
    values = _figures(text, ["start", "reach"])
    return (values["reach"] - values["start"]) * 1e6, cpu


def calibrate(folder, header, netlist):
    """Run the search at the corner of header, then check the replica at the found and the reset code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    so_path = library()
    deck_path = cal_deck(folder, header, netlist, so_path)
    text, cpu = _run(deck_path, folder / "cal.log")
    values = _figures(text, ["release", "done"] + [f"level{bit}" for bit in range(5)])
    vdd = supply(header)
    code = 0
    for bit in range(5):
        level = values[f"level{bit}"] / vdd
        if 0.1 < level < 0.9:
            raise BenchError(f"trim bit {bit} is not at a logic level ({level:.2f} of vdd)")
        code |= (level > 0.5) << bit
    settle = (values["done"] - values["release"]) * 1e6
    if settle <= 0:
        raise BenchError("cal_done rose before reset release")
    tau, cpu_check = replica_tau(folder, header, netlist, code)
    tau_reset, cpu_reset = replica_tau(folder, header, netlist, reset_code())
    return {
        "code": code,
        "settle_us": settle,
        "tau_us": tau,
        "tau_error_pct": abs(tau / TAU_TARGET_US - 1) * 100,
        "tau_untrimmed_us": tau_reset,
        "tau_error_untrimmed_pct": (tau_reset / TAU_TARGET_US - 1) * 100,
        "cpu_s": cpu + cpu_check + cpu_reset,
        "cal_cpu_s": cpu,
    }
