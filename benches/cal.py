import sys

import cal_run
import deck


def main():
    env = deck.environment()
    result = cal_run.calibrate(env["folder"], env["header"], env["netlist"])
    print(f"trim_code = {result['code']}")
    print(f"tau_us = {result['tau_us']:.4f}")
    print(f"tau_error_pct = {result['tau_error_pct']:.3f}")
    print(f"tau_untrimmed_us = {result['tau_untrimmed_us']:.4f}")
    print(f"tau_error_untrimmed_pct = {result['tau_error_untrimmed_pct']:.3f}")
    print(f"settle_us = {result['settle_us']:.3f}")
    print(f"cal_cpu_s = {result['cal_cpu_s']:.2f}")
    print(f"cpu_s = {result['cpu_s']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except deck.BenchError as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
