import deck
import if_project
import receiver

LO = 1e9
IF_CODE = 15
OFFSET = 40e6


def main():
    env = deck.environment()
    cal, logic = receiver.calibrated(env)
    offset = receiver.if_of(IF_CODE)

    # two equal small tones, so the run stays linear and one transient gives both responses
    tones = [(receiver.TONE_V, LO + offset), (receiver.TONE_V, LO + offset + OFFSET)]
    run = receiver.run(env["folder"], "blocker", env, tones, IF_CODE, logic, LO)
    in_band, _ = receiver.sidebands(run, offset)
    outside, _ = receiver.sidebands(run, offset + OFFSET)
    print(f"trim_code = {cal['code']}")
    print(f"rejection_db = {if_project.db(abs(in_band) / abs(outside)):.3f}")
    print(f"cpu_s = {run['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    receiver.bench_main("blocker", main)
