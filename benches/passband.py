import os

import numpy as np

import deck
import if_project
import receiver

WINDOW = 2e-6
SPACING = 0.5e6  # one cycle of the window, so that every tone is orthogonal to the others
SPAN = 5e6  # tones from IF - SPAN to IF + SPAN
TONE_V = 0.5e-3  # each tone; 21 tones in phase peak near 8 mV open circuit


def tone_offsets(centre, spacing=SPACING, span=SPAN):
    """Signed tone offsets from the LO on the window's grid, none at DC.

    A tone at LO + f lands on f, and its mirror on -f. Where both f and -f would carry a
    tone, only one of them does (odd multiples of the spacing keep the negative one), so
    no tone sits on another's mirror.
    """
    steps = round(span / spacing)
    offsets = [centre + step * spacing for step in range(-steps, steps + 1)]
    offsets = [f for f in offsets if abs(f) > spacing / 2]
    kept = []
    for f in offsets:
        if any(abs(f + other) < spacing / 2 for other in offsets):
            odd = round(abs(f) / spacing) % 2 == 1
            if odd != (f < 0):
                continue
        kept.append(f)
    return kept


def edges(offsets, levels_db):
    """Peak level and the -3 dB edges of a passband sampled at sorted offsets, in the offsets' unit.

    The peak is refined by a parabola through the highest tone and its neighbours, and each
    edge is interpolated linearly in dB between the last tone above it and the first below.
    """
    offsets = np.asarray(offsets, dtype=float)
    levels = np.asarray(levels_db, dtype=float)
    if offsets.size < 3 or offsets.size != levels.size or np.any(np.diff(offsets) <= 0):
        raise ValueError("need at least three tones at rising offsets, one level each")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a tone level is not finite")
    top = int(np.argmax(levels))
    if top in (0, offsets.size - 1):
        raise ValueError("the highest tone is at the end of the tone range, so the peak is not inside it")
    x, y = offsets[top - 1:top + 2], levels[top - 1:top + 2]
    curve = np.polyfit(x, y, 2)
    peak = levels[top]
    if curve[0] < 0:
        at = -curve[1] / (2 * curve[0])
        if x[0] <= at <= x[2]:
            peak = max(peak, float(np.polyval(curve, at)))
    floor = peak - 3.0

    def crossing(indices):
        previous = top
        for index in indices:
            if levels[index] < floor:
                share = (levels[previous] - floor) / (levels[previous] - levels[index])
                return offsets[previous] + share * (offsets[index] - offsets[previous])
            previous = index
        raise ValueError("the response stays within 3 dB of its peak to the end of the tone range")

    low = crossing(range(top - 1, -1, -1))
    high = crossing(range(top + 1, offsets.size))
    return peak, low, high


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

    offsets = tone_offsets(centre)
    tones = [(TONE_V, lo + f) for f in offsets]
    run = receiver.run(folder, "passband", env, tones, if_code, logic, lo, stop=deck.SETTLE + WINDOW)
    in_phase, quadrature = receiver.baseband(run)
    z = in_phase + 1j * quadrature
    levels = [if_project.db(abs(if_project.project(run["time"], z, f, deck.SETTLE)) / (TONE_V / 2)) for f in offsets]
    try:
        peak, low, high = edges(offsets, levels)
    except ValueError as error:
        raise deck.BenchError(f"passband at IF code {if_code}: {error}") from None

    for f, level in zip(offsets, levels):
        print(f"tone {f / 1e6:+.2f} MHz {level:.3f} dB")
    print(f"if_code = {if_code}")
    print(f"trim_code = {cal['code']}")
    print(f"peak_gain_db = {peak:.3f}")
    print(f"low_edge_mhz = {low / 1e6:.3f}")
    print(f"high_edge_mhz = {high / 1e6:.3f}")
    print(f"bandwidth_mhz = {(high - low) / 1e6:.3f}")
    print(f"centre_mhz = {(high + low) / 2e6:.3f}")
    print(f"centre_error_pct = {((high + low) / 2 / centre - 1) * 100:.2f}")
    print(f"cpu_s = {run['cpu_s']:.1f}")

    # S11 AT EACH TONE
    # the tones sit on whole cycles of the window at RF too, so each projects alone
    for f in offsets:
        print(f"s11 {f / 1e6:+.2f} MHz {receiver.s11_db(run, lo + f):.3f} dB")
    return 0


if __name__ == "__main__":
    receiver.bench_main("passband", main)
