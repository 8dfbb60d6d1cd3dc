import os
from concurrent.futures import ThreadPoolExecutor

# one BLAS thread: the reading's small products ran ten times slower in wall time on eight threads of a busy machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import deck  # noqa: E402
import if_project  # noqa: E402
import receiver  # noqa: E402

TONE_V = 0.5e-3  # each tone, open-circuit peak
MHZ = 1e6

# TONE PLAN
# Each side of DC is its own run, so that a tone's mirror never lands on another tone: in z = I + jQ
# a tone at LO + f lands on +f and its image on -f. Every tone of a run sits on the grid of its window,
# so the tones are orthogonal over it.
# The settle covers the band's own modes (1/(pi BW) is 64 ns at 5 MHz). The mode near DC is slower
# than any affordable settle: the amplifier's R_f-C_f pole inside the node loop gives a closed-loop mode
# of 6.6 us at tt and 8.2 us at ss_cold (model, code 0), 3.5 to 4 times 1/w_hp, and longer at code 15.
# read_tones fits it, so the settle does not follow w_hp.
SETTLE = 0.5e-6
POSITIVE_BEYOND = 5e6  # positive tones run from the first grid step to IF + this
NEGATIVE_SPAN = 5e6  # negative tones run from minus the first grid step to minus this

# transistors: one run a side, 3 us each, tones 0.4 MHz apart. Read by interpolation between them, the
# model's edges moved by 0.044 MHz at code 0 (the low edge, read toward DC) and under 0.002 MHz at code 15
TRANSISTOR_WINDOW = 2.5e-6

# model: a coarse pass on both sides finds the edges, and a fine pass on the positive side resolves them.
# Tones 0.1 MHz apart take 10 us of window however they are split, so one long run pays the settle and
# the slow mode's fit once. The band lies above DC at every code, so the negative side stays coarse.
COARSE_WINDOW = 2e-6
FINE_WINDOW = 10e-6
FINE_REACH = 0.5e6  # fine tones this far either side of each coarse edge
NEAR_DC = 0.5e6  # and from the first fine step up to this
MAX_TONES = 64  # the model's tone table

# READING
# the tones, a constant and the mode near DC must explain the output to this share of its rms
RESIDUAL_LIMIT = 0.05
BLOCK = 10e-9  # the fit runs on means over blocks of whole LO periods, at least this long
DECAY_GRID = 24  # decay times from window/20 to 30 windows, log-spaced
ROTATION_GRID = 17  # rotations within half the lowest tone offset either way
REFINE_ROUNDS = 4


def step_of(window):
    return 1 / window


def side(sign, centre, window):
    """Offsets of one side on the window's grid, nearest DC first outwards."""
    step = step_of(window)
    reach = centre + POSITIVE_BEYOND if sign > 0 else NEGATIVE_SPAN
    count = int(np.floor(reach / step + 1e-9))
    return [sign * k * step for k in range(1, count + 1)]


def transistor_plan(centre):
    """Two runs, (name, offsets, window): the negative side and the positive side on the 0.4 MHz grid."""
    return [("negative", sorted(side(-1, centre, TRANSISTOR_WINDOW)), TRANSISTOR_WINDOW),
            ("positive", side(1, centre, TRANSISTOR_WINDOW), TRANSISTOR_WINDOW)]


def coarse_plan(centre):
    return [("coarse_negative", sorted(side(-1, centre, COARSE_WINDOW)), COARSE_WINDOW),
            ("coarse_positive", side(1, centre, COARSE_WINDOW), COARSE_WINDOW)]


def fine_plan(centre, low, high):
    """Positive offsets on the 0.1 MHz grid near DC and within FINE_REACH of the coarse edges, and on the
    coarse grid elsewhere, out to IF + POSITIVE_BEYOND."""
    fine = step_of(FINE_WINDOW)
    ratio = round(step_of(COARSE_WINDOW) / fine)
    last = int(np.floor((centre + POSITIVE_BEYOND) / fine + 1e-9))
    keep = set(range(ratio, last + 1, ratio))
    keep |= set(range(1, int(round(NEAR_DC / fine)) + 1))
    for edge in (low, high):
        if edge <= 0:
            raise ValueError(f"coarse edge {edge / MHZ:.3f} MHz is not above DC")
        first = max(1, int(np.floor((edge - FINE_REACH) / fine)))
        keep |= set(range(first, min(last, int(np.ceil((edge + FINE_REACH) / fine))) + 1))
    if len(keep) > MAX_TONES:
        raise ValueError(f"fine pass needs {len(keep)} tones, the model takes {MAX_TONES}")
    return [("fine_positive", [k * fine for k in sorted(keep)], FINE_WINDOW)]


# READING

def period_means(time, signal, start, count, period):
    """Mean of signal over each of count periods from start: the LO's ripple averages out of each."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=complex)
    if time.shape != signal.shape or time.size < 3:
        raise ValueError("time and signal differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    stop = start + count * period
    if count < 1 or start < time[0] or stop > time[-1] + period * 1e-6:
        raise ValueError(f"the waveform from {time[0]:.4g} to {time[-1]:.4g} s does not hold {start:.4g} to {stop:.4g} s")
    integral = np.concatenate(([0], np.cumsum((signal[1:] + signal[:-1]) / 2 * np.diff(time))))
    bounds = start + period * np.arange(count + 1)
    at = np.interp(bounds, time, integral.real) + 1j * np.interp(bounds, time, integral.imag)
    return bounds[:-1] + period / 2, np.diff(at) / period


def read_tones(time, z, offsets, start, window, period):
    """Complex amplitude of each tone of z over [start, start + window], by least squares jointly with a
    constant and the slow mode near DC, c exp(p (t - start)), on means over blocks of whole LO periods.

    p is searched: decay times from window/20 to 30 windows, and rotations within half the lowest tone
    offset, so that the mode takes no tone's place. Returns the amplitudes and (p, residual share).
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 1 or np.any(np.abs(offsets) < 1 / window / 2):
        raise ValueError("no tones, or a tone within half a grid step of DC")
    if np.any(np.diff(np.sort(offsets)) < 1 / window / 2):
        raise ValueError("two tones closer than half the window's grid step")
    periods = max(1, int(np.floor(BLOCK / period + 1e-6)))
    block = periods * period
    count = int(np.floor(window / block + 1e-6))
    mid, values = period_means(time, z, start, count, block)
    u = mid - start
    # a block's mean of exp(j 2 pi f t) is its value at the block's middle times sinc(f block)
    base = np.column_stack([np.exp(2j * np.pi * np.outer(mid, offsets)) * np.sinc(offsets * block), np.ones(mid.size)])
    q, r = np.linalg.qr(base)
    diagonal = np.abs(np.diag(r))
    if diagonal.min() < 1e-6 * diagonal.max():
        raise ValueError("the tones and the constant are not independent over the window")

    def leftover(columns):
        return columns - q @ (q.conj().T @ columns)

    rest = leftover(values)
    limit = 0.5 * np.min(np.abs(offsets))

    def best(decays, rotations):
        rates = ((-1 / decays)[:, None] + 2j * np.pi * rotations[None, :]).ravel()
        modes = leftover(np.exp(np.outer(u, rates)))
        norms = np.sum(np.abs(modes) ** 2, axis=0)
        gains = np.abs(modes.conj().T @ rest) ** 2 / np.where(norms > 0, norms, np.inf)
        return rates[int(np.argmax(gains))]

    decays = np.geomspace(window / 20, 30 * window, DECAY_GRID)
    rotations = np.linspace(-limit, limit, ROTATION_GRID)
    rate = best(decays, rotations)
    ratio = (30 * 20) ** (1 / (DECAY_GRID - 1))
    spread = 2 * limit / (ROTATION_GRID - 1)
    for _ in range(REFINE_ROUNDS):
        decays = -1 / rate.real * ratio ** np.linspace(-1, 1, 7)
        rotations = np.clip(rate.imag / (2 * np.pi) + spread * np.linspace(-1, 1, 7), -limit, limit)
        rate = best(decays, rotations)
        ratio, spread = ratio ** (1 / 3), spread / 3

    full = np.column_stack([base, np.exp(rate * u)])
    coefficients, *_ = np.linalg.lstsq(full, values, rcond=None)
    residual = np.sqrt(np.mean(np.abs(values - full @ coefficients) ** 2) / np.mean(np.abs(values) ** 2))
    if not residual <= RESIDUAL_LIMIT:
        raise ValueError(f"the tones and the slow mode leave {residual * 100:.2f}% of the output unexplained")
    return coefficients[:offsets.size], (rate, residual)


def edges(offsets, levels_db, resolution=None):
    """Peak level and the -3 dB edges of the band around the highest tone, in the offsets' unit.

    The band is the contiguous run of tones within 3 dB of the peak; the amplifier's null at DC ends it.
    The peak is refined by a parabola through the highest tone and its neighbours. An edge is interpolated
    linearly in dB between the last tone above it and the first below, or, where the band reaches the
    tone nearest DC, linearly in amplitude between that tone and zero at DC. With resolution given, the
    two points around each edge must lie at most that far apart.
    """
    offsets = np.asarray(offsets, dtype=float)
    levels = np.asarray(levels_db, dtype=float)
    if offsets.size < 3 or offsets.size != levels.size or np.any(np.diff(offsets) <= 0):
        raise ValueError("need at least three tones at rising offsets, one level each")
    if np.any(offsets == 0):
        raise ValueError("a tone sits at DC")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a tone level is not finite")
    top = int(np.argmax(levels))
    if top in (0, offsets.size - 1):
        raise ValueError("the highest tone is at the end of the tone range, so the peak is not inside it")
    x, y = offsets[top - 1:top + 2], levels[top - 1:top + 2]
    if x[0] < 0 < x[2]:
        raise ValueError("the highest tone is next to DC")
    curve = np.polyfit(x, y, 2)
    peak = levels[top]
    if curve[0] < 0:
        at = -curve[1] / (2 * curve[0])
        if x[0] <= at <= x[2]:
            peak = max(peak, float(np.polyval(curve, at)))
    floor = peak - 3.0

    def crossing(indices, name):
        previous = top
        for index in indices:
            if offsets[index] * offsets[previous] < 0:
                edge, gap = offsets[previous] * 10 ** ((floor - levels[previous]) / 20), abs(offsets[previous])
                break
            if levels[index] < floor:
                share = (levels[previous] - floor) / (levels[previous] - levels[index])
                edge = offsets[previous] + share * (offsets[index] - offsets[previous])
                gap = abs(offsets[index] - offsets[previous])
                break
            previous = index
        else:
            raise ValueError("the response stays within 3 dB of its peak to the end of the tone range")
        if resolution is not None and gap > resolution * (1 + 1e-6):
            raise ValueError(f"the {name} edge at {edge / MHZ:.3f} MHz lies between points {gap / MHZ:.3f} MHz apart,"
                             f" coarser than {resolution / MHZ:.3f} MHz")
        return float(edge)

    low = crossing(range(top - 1, -1, -1), "low")
    high = crossing(range(top + 1, offsets.size), "high")
    return float(peak), low, high


def level_db(amplitude):
    """Gain of a tone: its amplitude in z over half the open-circuit amplitude."""
    return if_project.db(abs(amplitude) / (TONE_V / 2))


def read_side(run_side, name, offsets, window):
    """One run of plan entry (name, offsets, window); run_side returns (time, z, period). Returns the
    offsets, their levels in dB and the fit of the slow mode."""
    time, z, period = run_side(name, offsets, window)
    amplitudes, fit = read_tones(time, z, offsets, SETTLE, window, period)
    return list(offsets), [level_db(a) for a in amplitudes], fit


def combine(sides, resolution):
    """Both sides' tones in rising order and their reading, (offsets, levels, (peak, low, high))."""
    pairs = sorted((f, level) for offsets, levels, _ in sides for f, level in zip(offsets, levels))
    offsets, levels = [f for f, _ in pairs], [level for _, level in pairs]
    return offsets, levels, edges(offsets, levels, resolution)


def one_pass(run_side, plan):
    """The transistors' reading: one run a side, read on the plan's grid."""
    sides = {name: read_side(run_side, name, offsets, window) for name, offsets, window in plan}
    resolution = max(step_of(window) for _, _, window in plan)
    return (*combine(sides.values(), resolution), {name: fit for name, (_, _, fit) in sides.items()})


def two_pass(run_side, centre):
    """The model's reading: the coarse pass on both sides, then the fine pass on the positive side around
    the coarse edges. The result holds the coarse negative side and the fine positive side."""
    sides = {name: read_side(run_side, name, offsets, window) for name, offsets, window in coarse_plan(centre)}
    _, _, (_, low, high) = combine(sides.values(), step_of(COARSE_WINDOW))
    (name, offsets, window), = fine_plan(centre, low, high)
    sides[name] = read_side(run_side, name, offsets, window)
    result = combine([sides["coarse_negative"], sides[name]], step_of(FINE_WINDOW))
    return (*result, {name: fit for name, (_, _, fit) in sides.items()})


# TRANSISTORS

def transistor_runs(folder, env, plan, if_code, logic, lo):
    """Both sides' receiver transients, at once where BENCH_JOBS allows, one ngspice each."""
    def one(entry):
        name, offsets, window = entry
        tones = [(TONE_V, lo + f) for f in offsets]
        return name, receiver.run(folder, f"passband_{name}", env, tones, if_code, logic, lo, stop=SETTLE + window)

    with ThreadPoolExecutor(min(len(plan), deck.bench_jobs())) as pool:
        return dict(pool.map(one, plan))


def waveform(run, lo):
    in_phase, quadrature = receiver.baseband(run)
    return run["time"], in_phase + 1j * quadrature, 1 / lo


def main():
    env = deck.environment()
    folder = env["folder"]
    text = os.environ.get("SIGNOFF_IF_CODE", "15")
    try:
        value = float(text)
    except ValueError:
        raise deck.BenchError(f"IF code {text!r} is not a number") from None
    if value != round(value) or not 0 <= value <= 15:
        raise deck.BenchError(f"IF code {text} is not one of 0 to 15")
    if_code = int(round(value))
    centre = receiver.if_of(if_code)
    lo = receiver.lo_of(os.environ.get("SIGNOFF_FLO", "1g"))
    cal, logic = receiver.calibrated(env)
    plan = transistor_plan(centre)
    runs = transistor_runs(folder, env, plan, if_code, logic, lo)
    try:
        offsets, levels, (peak, low, high), fits = one_pass(lambda name, *_: waveform(runs[name], lo), plan)
    except ValueError as error:
        raise deck.BenchError(f"passband at IF code {if_code}: {error}") from None

    for f, level in zip(offsets, levels):
        print(f"tone {f / MHZ:+.2f} MHz {level:.3f} dB")
    for name, (rate, residual) in fits.items():
        print(f"{name}: slow mode {-1 / rate.real * 1e6:.2f} us, {rate.imag / (2 * np.pi) / 1e3:+.1f} kHz,"
              f" residual {residual * 100:.3f}%")
    print(f"if_code = {if_code}")
    print(f"trim_code = {cal['code']}")
    print(f"peak_gain_db = {peak:.3f}")
    print(f"low_edge_mhz = {low / MHZ:.3f}")
    print(f"high_edge_mhz = {high / MHZ:.3f}")
    print(f"bandwidth_mhz = {(high - low) / MHZ:.3f}")
    print(f"centre_mhz = {(high + low) / 2e6:.3f}")
    print(f"centre_error_pct = {((high + low) / 2 / centre - 1) * 100:.2f}")
    print(f"cpu_s = {sum(run['cpu_s'] for run in runs.values()):.1f}")

    # S11 AT EACH TONE
    # the tones sit on whole cycles of the window at RF too, so each projects alone
    for name, side_offsets, _ in plan:
        for f in side_offsets:
            print(f"s11 {f / MHZ:+.2f} MHz {receiver.s11_db(runs[name], lo + f, start=SETTLE):.3f} dB")
    return 0


if __name__ == "__main__":
    receiver.bench_main("passband", main)
