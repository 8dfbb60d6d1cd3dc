"""Blocker bench: one transient with the wanted tone at LO + IF and a second one 40 MHz further out."""

import sys

import cal_run
import deck
import if_project
import receiver

LO = 1e9
IF_CODE = 15
OFFSET = 40e6


def main():
    env = deck.environment()
    folder = env["folder"]
    cal_folder = folder / "cal"
    cal_folder.mkdir(exist_ok=True)
    trim = cal_run.calibrate(cal_folder, env["header"], env["netlist"])["code"]
    logic = cal_run.logic_lines(cal_run.library(), trim)
    offset = receiver.if_of(IF_CODE)

    # two equal small tones, so the run stays linear and one transient gives both responses
    tones = [(receiver.TONE_V, LO + offset), (receiver.TONE_V, LO + offset + OFFSET)]
    run = receiver.run(folder, "blocker", env, tones, IF_CODE, trim, logic, LO)
    in_band, _ = receiver.sidebands(run, offset)
    outside, _ = receiver.sidebands(run, offset + OFFSET)
    print(f"trim_code = {trim}")
    print(f"rejection_db = {if_project.db(abs(in_band) / abs(outside)):.3f}")
    print(f"cpu_s = {run['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.BenchError, if_project.InputError) as error:
        print(f"blocker: {error}", file=sys.stderr)
        sys.exit(1)
