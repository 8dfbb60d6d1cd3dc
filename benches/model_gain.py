import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import deck
import if_project
import model_blocks
import model_run
import receiver

IF_CODES = (5, 10, 15)
# whole IF cycles of at least 200 ns after the settling: 500, 567 and 500 ns. Against the rx bench's
# 300 ns the gain moved by 0.005 to 0.021 dB at codes 5 and 10 (the 700 ns transients of sim model_gain
# at the three corners, read over both windows), and the runs cost a sixth less CPU
GAIN_WINDOW = 200e-9
# the code whose transient also carries a tone at LO - IF, read at -IF
IMAGE_CODE = 15
# over whole IF cycles +IF and -IF are orthogonal; on each run's own time points the projection at +IF of a
# unit tone at -IF must stay below this, where the wanted tone, 17 dB above the image, moves its reading by 0.01 dB
LEAK_BOUND = 1.5e-4


def tones_of(code, lo):
    """The wanted tone at LO + IF, and at IMAGE_CODE the image tone at LO - IF beside it."""
    tones = [(receiver.TONE_V, lo + receiver.if_of(code))]
    if code == IMAGE_CODE:
        tones.append((receiver.TONE_V, lo - receiver.if_of(code)))
    return tones


def levels_db(time, in_phase, quadrature, offset):
    """z = I + jQ at +IF and -IF over the transistors' window, over half the tone's open-circuit amplitude."""
    positive, negative = if_project.sidebands(time, in_phase, quadrature, offset, deck.SETTLE)
    return (if_project.db(abs(positive) / (receiver.TONE_V / 2)),
            if_project.db(abs(negative) / (receiver.TONE_V / 2)) if abs(negative) > 0 else float("-inf"))


def model_levels(binary, params_path, code, tones, stop, folder, name):
    """The model's levels as levels_db reads them, and its time points."""
    time, in_phase, quadrature = model_run.simulate(binary, params_path, code, tones, stop, folder, name)
    return levels_db(time, in_phase, quadrature, receiver.if_of(code)), time


def main():
    env = deck.environment()
    folder = env["folder"]
    lo = receiver.lo_of(os.environ.get("SIGNOFF_FLO", "1g"))
    cal, logic = receiver.calibrated(env)
    stops = {code: deck.stop_for(receiver.if_of(code), GAIN_WINDOW) for code in IF_CODES}

    # TRANSISTORS
    # the three receiver transients and the model's block runs and fit share BENCH_JOBS runs at once
    with ThreadPoolExecutor(deck.bench_jobs()) as pool:
        runs = {code: pool.submit(receiver.run, folder, f"code{code}", env, tones_of(code, lo), code, logic, lo,
                                  stop=stops[code])
                for code in IF_CODES}
        fit = pool.submit(model_blocks.fitted_model, folder, env, lo, cal, "model_gain")
        transistors = {code: run.result() for code, run in runs.items()}
        blocks, _, params_path, binary = fit.result()

    # MODEL
    # the same tones, stop, settling and window as the transistors; z = I + jQ read at +IF and -IF
    model_folder = folder / "model"
    errors, measured, modelled, model_times = [], {}, {}, {}
    for code in IF_CODES:
        offset = receiver.if_of(code)
        measured[code] = levels_db(transistors[code]["time"], *receiver.baseband(transistors[code]), offset)
        modelled[code], model_times[code] = model_levels(binary, params_path, code, tones_of(code, lo), stops[code],
                                                         model_folder, f"gain_code{code}")
        errors.append(modelled[code][0] - measured[code][0])
        print(f"code {code} if_mhz {offset / 1e6:.1f} transistors_db {measured[code][0]:.3f}"
              f" model_db {modelled[code][0]:.3f} error_db {errors[-1]:+.3f}")

    # IMAGE
    # the projection's leak from -IF into +IF on the transistors' and the model's time points
    offset = receiver.if_of(IMAGE_CODE)
    grids = [transistors[IMAGE_CODE]["time"], model_times[IMAGE_CODE]]
    leak = max(abs(if_project.project(time, np.exp(-2j * np.pi * offset * time), offset, deck.SETTLE))
               for time in grids)
    print(f"image_leak = {leak:.3g}")
    if not leak <= LEAK_BOUND:
        raise deck.BenchError(f"the projection at +IF holds {leak:.3g} of a tone at -IF, more than {LEAK_BOUND}")
    image_error = modelled[IMAGE_CODE][1] - measured[IMAGE_CODE][1]
    for side, levels in (("transistors", measured[IMAGE_CODE]), ("model", modelled[IMAGE_CODE])):
        print(f"code {IMAGE_CODE} {side} image_db {levels[1]:.3f} rejection_db {levels[0] - levels[1]:.3f}")
    print(f"image_error_db = {abs(image_error):.3f}")

    print(f"trim_code = {cal['code']}")
    print(f"gain_error_db = {max(abs(e) for e in errors):.3f}")
    print(f"cpu_s = {blocks['cpu_s'] + sum(run['cpu_s'] for run in transistors.values()):.1f}")
    return 0


if __name__ == "__main__":
    receiver.bench_main("model_gain", main)
