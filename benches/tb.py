"""The whole receiver at one corner and IF: calibration, then one 700 ns transient with the code held."""

import os
import sys

import cal_run
import deck
import if_project
import receiver

LO = 1e9


def main():
    env = deck.environment()
    folder = env["folder"]
    if_code = receiver.code_of(float(os.environ.get("SIGNOFF_IF_MHZ", "10")))
    offset = receiver.if_of(if_code)
    cal_folder = folder / "cal"
    cal_folder.mkdir(exist_ok=True)
    cal = cal_run.calibrate(cal_folder, env["header"], env["netlist"])
    logic = cal_run.logic_lines(cal_run.library(), cal["code"])

    run = receiver.run(folder, "tb", env, [(receiver.TONE_V, LO + offset)], if_code, cal["code"], logic, LO)
    positive, negative = receiver.sidebands(run, offset)
    print(f"if_code = {if_code}")
    print(f"trim_code = {cal['code']}")
    print(f"gain_db = {receiver.gain_db(run, offset):.3f}")
    print(f"sideband_db = {if_project.db(abs(positive) / abs(negative)):.3f}")
    print(f"s11_db = {receiver.s11_db(run, LO + offset):.3f}")
    print(f"power_mw = {receiver.power_mw(run, env['vdd'], LO):.3f}")
    print(f"cpu_s = {run['cpu_s']:.1f}")
    print(f"waveforms = {folder / 'tb.txt'}".replace(" = ", ": ", 1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.BenchError, if_project.InputError) as error:
        print(f"tb: {error}", file=sys.stderr)
        sys.exit(1)
