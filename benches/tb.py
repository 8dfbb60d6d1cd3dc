import os

import deck
import if_project
import receiver

LO = 1e9


def main():
    env = deck.environment()
    folder = env["folder"]
    if_code = receiver.code_of(float(os.environ.get("SIGNOFF_IF_MHZ", "10")))
    offset = receiver.if_of(if_code)
    cal, logic = receiver.calibrated(env)

    run = receiver.run(folder, "tb", env, [(receiver.TONE_V, LO + offset)], if_code, logic, LO)
    positive, negative = receiver.sidebands(run, offset)
    print(f"if_code = {if_code}")
    print(f"trim_code = {cal['code']}")
    print(f"gain_db = {receiver.gain_db(run, offset):.3f}")
    print(f"sideband_db = {if_project.db(abs(positive) / abs(negative)):.3f}")
    print(f"s11_db = {receiver.s11_db(run, LO + offset):.3f}")
    print(f"power_mw = {receiver.power_mw(run, env['vdd'], LO):.3f}")
    print(f"cpu_s = {run['cpu_s']:.1f}")
    print(f"waveforms: {folder / 'tb.txt'}")
    return 0


if __name__ == "__main__":
    receiver.bench_main("tb", main)
