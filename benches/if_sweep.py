import os
from concurrent.futures import ThreadPoolExecutor

import deck
import model_blocks
import model_run
import receiver

BANDWIDTH_MHZ = 5.0
MODEL_JOBS = 4


def main():
    env = deck.environment()
    folder = env["folder"]
    lo = receiver.lo_of(os.environ.get("SIGNOFF_FLO", "1g"))
    cal, _ = receiver.calibrated(env)
    blocks, checks, params_path, binary = model_blocks.fitted_model(folder, env, lo, cal, "if_sweep")

    with ThreadPoolExecutor(MODEL_JOBS) as pool:
        runs = list(pool.map(lambda code: model_run.passband_of(binary, params_path, code, folder / "model"), range(16)))

    errors, widths = [], []
    curves = ["code,offset_mhz,gain_db"]
    for code, (offsets, levels, (peak, low, high)) in enumerate(runs):
        centre = (low + high) / 2
        error = (centre / receiver.if_of(code) - 1) * 100
        width = (high - low) / 1e6
        errors.append(error)
        widths.append(width)
        print(f"code {code} if_mhz {receiver.if_of(code) / 1e6:.1f} centre_mhz {centre / 1e6:.3f} error_pct {error:+.2f}"
              f" low_mhz {low / 1e6:.3f} high_mhz {high / 1e6:.3f} bandwidth_mhz {width:.3f} peak_db {peak:.2f}")
        curves += [f"{code},{f / 1e6:.4f},{level:.4f}" for f, level in zip(offsets, levels)]
    (folder / "passband_model.csv").write_text("\n".join(curves) + "\n")

    for name, value in checks.items():
        print(f"fit_{name} = {value:.4g}")
    print(f"trim_code = {cal['code']}")
    print(f"if_error_pct = {max(abs(e) for e in errors):.3f}")
    print(f"bandwidth_min_mhz = {min(widths):.3f}")
    print(f"bandwidth_max_mhz = {max(widths):.3f}")
    print(f"bandwidth_error_pct = {max(abs(w / BANDWIDTH_MHZ - 1) for w in widths) * 100:.2f}")
    print(f"cpu_s = {blocks['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    receiver.bench_main("if_sweep", main)
