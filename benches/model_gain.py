import os
from concurrent.futures import ThreadPoolExecutor

import deck
import model_blocks
import model_run
import receiver

IF_CODES = (5, 10, 15)
# whole IF cycles of at least 200 ns after the settling: 500, 567 and 600 ns. Against the rx bench's
# 300 ns the gain moved by 0.005 to 0.021 dB at codes 5 and 10 (the 700 ns transients of sim model_gain
# at the three corners, read over both windows), and the runs cost a sixth less CPU
GAIN_WINDOW = 200e-9


def main():
    env = deck.environment()
    folder = env["folder"]
    lo = receiver.lo_of(os.environ.get("SIGNOFF_FLO", "1g"))
    cal, logic = receiver.calibrated(env)

    # TRANSISTORS
    # the three receiver transients side by side, the model's block runs and fit beside them
    with ThreadPoolExecutor(len(IF_CODES)) as pool:
        runs = {code: pool.submit(receiver.run, folder, f"code{code}", env,
                                  [(receiver.TONE_V, lo + receiver.if_of(code))], code, logic, lo,
                                  stop=deck.stop_for(receiver.if_of(code), GAIN_WINDOW))
                for code in IF_CODES}
        blocks, _, params_path, binary = model_blocks.fitted_model(folder, env, lo, cal, "model_gain")
        transistors = {code: run.result() for code, run in runs.items()}

    # MODEL
    errors = []
    for code in IF_CODES:
        offset = receiver.if_of(code)
        measured = receiver.gain_db(transistors[code], offset)
        modelled = model_run.gain_db(binary, params_path, code, folder / "model", receiver.TONE_V)
        errors.append(modelled - measured)
        print(f"code {code} if_mhz {offset / 1e6:.1f} transistors_db {measured:.3f} model_db {modelled:.3f}"
              f" error_db {modelled - measured:+.3f}")
    print(f"trim_code = {cal['code']}")
    print(f"gain_error_db = {max(abs(e) for e in errors):.3f}")
    print(f"cpu_s = {blocks['cpu_s'] + sum(run['cpu_s'] for run in transistors.values()):.1f}")
    return 0


if __name__ == "__main__":
    receiver.bench_main("model_gain", main)
