import os
from concurrent.futures import ThreadPoolExecutor

import deck
import if_project
import receiver

IF_CODE = 15


def main():
    env = deck.environment()
    folder = env["folder"]
    lo = receiver.lo_of(os.environ.get("SIGNOFF_FLO", "1g"))
    cal, logic = receiver.calibrated(env)
    offset = receiver.if_of(IF_CODE)

    # the two transients side by side where BENCH_JOBS allows, one ngspice thread each
    with ThreadPoolExecutor(min(2, deck.bench_jobs())) as pool:
        runs = [pool.submit(receiver.run, folder, name, env, [(receiver.TONE_V, freq)], IF_CODE, logic, lo)
                for name, freq in (("wanted", lo + offset), ("image", lo - offset))]
        wanted, image = [job.result() for job in runs]

    wanted_pos, wanted_neg = receiver.sidebands(wanted, offset)
    image_pos, image_neg = receiver.sidebands(image, offset)
    print(f"trim_code = {cal['code']}")
    print(f"gain_db = {receiver.gain_db(wanted, offset):.3f}")
    print(f"sideband_db = {if_project.db(abs(wanted_pos) / abs(wanted_neg)):.3f}")
    print(f"image_rejection_db = {if_project.db(abs(wanted_pos) / abs(image_neg)):.3f}")
    print(f"s11_db = {receiver.s11_db(wanted, lo + offset):.3f}")
    print(f"power_mw = {receiver.power_mw(wanted, env['vdd'], lo):.3f}")
    print(f"cpu_s = {wanted['cpu_s'] + image['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    receiver.bench_main("rx", main)
