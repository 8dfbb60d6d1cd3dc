#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import if_project  # noqa: E402

PINS = ["v(i_outp)", "v(i_outn)", "v(q_outp)", "v(q_outn)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="baseband outputs of a receiver run and the spectrum of I + jQ")
    parser.add_argument("file", help="wrdata file of a receiver run")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--start", type=float, default=300e-9)
    args = parser.parse_args(argv)
    try:
        columns = if_project.read_wrdata(args.file, PINS)
    except if_project.InputError as error:
        print(f"plot_rx: {error}", file=sys.stderr)
        return 2
    time = columns["time"]
    in_phase = columns["v(i_outp)"] - columns["v(i_outn)"]
    quadrature = columns["v(q_outp)"] - columns["v(q_outn)"]

    # SPECTRUM OF THE WINDOW
    begin, end = if_project.window(time, 2.5e6, args.start)
    grid = np.linspace(begin, end, 4096, endpoint=False)
    z = np.interp(grid, time, in_phase) + 1j * np.interp(grid, time, quadrature)
    spectrum = np.fft.fftshift(np.fft.fft(z)) / grid.size
    freq = np.fft.fftshift(np.fft.fftfreq(grid.size, grid[1] - grid[0]))
    keep = np.abs(freq) <= 60e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    top.plot(time * 1e9, in_phase * 1e3, label="I (i_outp - i_outn)", linewidth=0.8)
    top.plot(time * 1e9, quadrature * 1e3, label="Q (q_outp - q_outn)", linewidth=0.8)
    top.axvline(args.start * 1e9, color="grey", linestyle=":", linewidth=0.8)
    top.set_xlabel("time (ns)")
    top.set_ylabel("output (mV)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(freq[keep] / 1e6, 20 * np.log10(np.abs(spectrum[keep]) + 1e-12), linewidth=0.8)
    bottom.set_xlabel("frequency of I + jQ (MHz)")
    bottom.set_ylabel("magnitude (dBV)")
    bottom.set_ylim(-120, 0)
    bottom.grid(True, linewidth=0.3)
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
