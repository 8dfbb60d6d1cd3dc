import sys

import cal_run
import deck
import if_project

PINS = ["v(i_outp)", "v(i_outn)", "v(q_outp)", "v(q_outn)"]
PORT = ["v(port)", "i(vport)", "i(vsupply)", "i(vsupply_lo)"]
TONE_V = 2e-3  # open-circuit peak, about -50 dBm available, well inside the linear range
TRAN_STEP = 2e-12
MAX_STEP = 10e-12
# KLU took 23% less CPU than Sparse on the same transient. Sparse stays the fallback, since KLU
# stops some decks at their first step, 6 of the 24 rx transients (design notes, section Simulation cost)
SOLVERS = ["klu", "sparse"]


def lo_of(text):
    """LO frequency from a bench parameter such as 0.8g or 1e9, within 0.8 to 1.0 GHz."""
    scale = {"meg": 1e6, "g": 1e9}
    value = text.strip().lower()
    for suffix, factor in scale.items():
        if value.endswith(suffix):
            value, multiplier = value[: -len(suffix)], factor
            break
    else:
        multiplier = 1.0
    try:
        freq = float(value) * multiplier
    except ValueError:
        raise deck.BenchError(f"LO frequency {text!r} is not a number") from None
    if not 0.8e9 - 1 <= freq <= 1.0e9 + 1:
        raise deck.BenchError(f"LO frequency {text} is outside 0.8 to 1.0 GHz")
    return freq


def if_of(code):
    return 0.5e6 * (5 + code)


def code_of(if_mhz):
    code = (if_mhz - 2.5) / 0.5
    if abs(code - round(code)) > 1e-9 or not 0 <= round(code) <= 15:
        raise deck.BenchError(f"IF {if_mhz} MHz is not one of the 16 settings, 2.5 to 10 MHz in 0.5 MHz steps")
    return int(round(code))


def calibrated(env):
    """Calibration at the corner, and the logic lines that then hold the code it found."""
    folder = env["folder"] / "cal"
    folder.mkdir(exist_ok=True)
    result = cal_run.calibrate(folder, env["header"], env["netlist"])
    return result, held_logic(result["code"])


def held_logic(code):
    """The logic holding code, its trim and hold outputs buffered onto the pins from the chip's own vdd and vss.

    Driven straight from the bridge, against board ground with 0.1 ns edges, the banks' switch gates returned
    their charge through the exposed pad, so the chip's rails jumped by 0.35 V when the trim loaded, and their
    capacitance tied vss to board ground at the LO's harmonics.
    """
    return [*cal_run.logic_lines(cal_run.library(), code, trim="trim_logic", hold="hold_logic"), "", "* TRIM DRIVERS",
            *deck.trim_drivers("trim_logic"), "", "* HOLD DRIVER", "xhold hold_logic amp_hold vdd vss trim_driver"]


def bench_main(name, body):
    """Run a bench's body; a failed simulation or a bad waveform file exits non-zero."""
    try:
        sys.exit(body())
    except (deck.BenchError, if_project.InputError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def write(folder, name, env, tones, if_code, logic_lines, lo_freq=1e9, stop=None, solver=SOLVERS[0]):
    """Deck of the receiver with the logic lines driving the trim. Returns the deck's path.

    stop defaults to whole cycles of the lowest tone offset from the LO (deck.stop_for).
    """
    vdd = env["vdd"]
    if stop is None:
        stop = deck.stop_for(min(abs(freq - lo_freq) for _, freq in tones))
    lines = [
        *deck.preamble(f"robin_quad receiver, {name}", env),
        "",
        "* SUPPLIES",
        *deck.supplies(vdd),
        "",
        "* LO PHASES",
        *deck.lo_sources(lo_freq, vdd),
        "",
        "* IF CODE",
        *deck.code_sources(if_code, vdd),
        "",
        "* RF PORT",
        *deck.rf_port(tones),
        "",
        "* CALIBRATION LOGIC",
        *logic_lines,
        "",
        "* RECEIVER",
        "xdut rf_in lo0 lo1 lo2 lo3 if0 if1 if2 if3 t0 t1 t2 t3 t4 cal_chg cal_dis cal_strobe cal_cmp amp_hold",
        "+ i_outp i_outn q_outp q_outn vdd vdd_lo vss robin_quad",
        "",
        "* LOADS",
        *deck.output_loads(),
        "",
        "* ANALYSIS",
        # checked against tighter runs in the design notes, section Simulation cost
        f".options reltol=2e-3 {solver}",
        f".tran {TRAN_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "save " + " ".join(["i_outp", "i_outn", "q_outp", "q_outn", "port", "vport#branch", "vsupply#branch", "vsupply_lo#branch"]),
        "run",
        f"wrdata {name}.txt " + " ".join(PINS + PORT),
        "rusage time",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, name, *args, **kwargs):
    """One receiver transient. A KLU run that stops on its time step is rerun with Sparse, and says so."""
    for solver in SOLVERS:
        path = write(folder, name, *args, solver=solver, **kwargs)
        try:
            _, cpu = deck.run_ngspice(path, folder / f"{name}.log")
            break
        except deck.BenchError as error:
            if solver == SOLVERS[-1] or "Timestep too small" not in str(error):
                raise
            (folder / f"{name}.log").rename(folder / f"{name}_{solver}.log")
            print(f"{name}: {solver} stopped on its time step, rerun with {SOLVERS[-1]}; see {name}_{solver}.log",
                  file=sys.stderr)
    columns = if_project.read_wrdata(folder / f"{name}.txt", PINS + PORT)
    columns["cpu_s"] = cpu
    return columns


def baseband(columns):
    return columns["v(i_outp)"] - columns["v(i_outn)"], columns["v(q_outp)"] - columns["v(q_outn)"]


def sidebands(columns, freq, start=deck.SETTLE):
    in_phase, quadrature = baseband(columns)
    return if_project.sidebands(columns["time"], in_phase, quadrature, freq, start)


def gain_db(columns, freq, start=deck.SETTLE, tone=TONE_V):
    """Differential I amplitude at freq over half the source's open-circuit amplitude."""
    in_phase, _ = baseband(columns)
    return if_project.db(abs(if_project.amplitude(columns["time"], in_phase, freq, start)) / (tone / 2))


def s11_db(columns, freq, start=deck.SETTLE):
    # i(vport) flows from the source through vport towards the chip
    time = columns["time"]
    volts = if_project.amplitude(time, columns["v(port)"], freq, start)
    amps = if_project.amplitude(time, columns["i(vport)"], freq, start)
    impedance = volts / amps
    return if_project.db(abs((impedance - deck.RF_SOURCE_OHM) / (impedance + deck.RF_SOURCE_OHM)))


def power_mw(columns, vdd, lo_freq, start=deck.SETTLE):
    """Power from both supplies averaged over whole LO periods; a source's current is negative while the chip draws."""
    drawn = columns["i(vsupply)"] + columns["i(vsupply_lo)"]
    average = -if_project.project(columns["time"], drawn, 0.0, start, period=1 / lo_freq).real
    return vdd * average * 1e3
