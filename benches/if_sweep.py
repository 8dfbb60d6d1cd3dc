import os
from concurrent.futures import ThreadPoolExecutor

# one BLAS thread: the passband reading's small products ran ten times slower in wall time on eight threads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import deck  # noqa: E402
import model_blocks  # noqa: E402
import model_run  # noqa: E402
import receiver  # noqa: E402

BANDWIDTH_MHZ = 5.0


def worst(readings):
    """if_error_pct and bandwidth_error_pct, the worst of the codes, from (code, low, high) in Hz."""
    if not readings:
        raise deck.BenchError("no code was read")
    errors = [((low + high) / 2 / receiver.if_of(code) - 1) * 100 for code, low, high in readings]
    widths = [(high - low) / 1e6 for _, low, high in readings]
    return max(abs(e) for e in errors), max(abs(w / BANDWIDTH_MHZ - 1) for w in widths) * 100


def main():
    env = deck.environment()
    folder = env["folder"]
    lo = receiver.lo_of(os.environ.get("SIGNOFF_FLO", "1g"))
    cal, _ = receiver.calibrated(env)
    blocks, checks, params_path, binary = model_blocks.fitted_model(folder, env, lo, cal, "if_sweep")

    def one(code):
        fits = {}
        return model_run.passband_of(binary, params_path, code, folder / "model", fits), fits

    with ThreadPoolExecutor(deck.bench_jobs()) as pool:
        runs = list(pool.map(one, range(16)))

    readings, widths, residuals, modes = [], [], [], []
    curves = ["code,offset_mhz,gain_db"]
    for code, ((offsets, levels, (peak, low, high)), fits) in enumerate(runs):
        centre = (low + high) / 2
        error = (centre / receiver.if_of(code) - 1) * 100
        width = (high - low) / 1e6
        readings.append((code, low, high))
        widths.append(width)
        residuals += [residual for _, residual in fits.values()]
        modes.append(-1 / fits["fine_positive"][0].real * 1e6)
        print(f"code {code} if_mhz {receiver.if_of(code) / 1e6:.1f} centre_mhz {centre / 1e6:.3f} error_pct {error:+.2f}"
              f" low_mhz {low / 1e6:.3f} high_mhz {high / 1e6:.3f} bandwidth_mhz {width:.3f} peak_db {peak:.2f}")
        curves += [f"{code},{f / 1e6:.4f},{level:.4f}" for f, level in zip(offsets, levels)]
    (folder / "passband_model.csv").write_text("\n".join(curves) + "\n")
    if_error, bandwidth_error = worst(readings)

    for name, value in checks.items():
        print(f"fit_{name} = {value:.4g}")
    print(f"trim_code = {cal['code']}")
    print(f"f_lo_mhz = {lo / 1e6:.1f}")
    print(f"if_error_pct = {if_error:.3f}")
    print(f"bandwidth_min_mhz = {min(widths):.3f}")
    print(f"bandwidth_max_mhz = {max(widths):.3f}")
    print(f"bandwidth_error_pct = {bandwidth_error:.2f}")
    # the fine pass's slow mode near DC, and the worst share of an output that the reading left unexplained
    print(f"slow_mode_min_us = {min(modes):.2f}")
    print(f"slow_mode_max_us = {max(modes):.2f}")
    print(f"reading_residual_pct = {max(residuals) * 100:.3f}")
    print(f"cpu_s = {blocks['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    receiver.bench_main("if_sweep", main)
