#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np


class InputError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path}: no data")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise InputError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {line.strip()[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds nan or inf")
    steps = np.diff(data[:, header.index("time")])
    if np.any(steps < 0):
        raise InputError(f"{path}: time goes backwards")
    # ngspice can take steps finer than its printed digits; keep the last row of each printed time
    data = data[np.append(steps > 0, True)]
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def window(time, freq, start):
    """Start and stop of the longest run of whole cycles of freq after start."""
    if freq <= 0:
        raise InputError(f"frequency {freq} is not positive")
    span = time[-1] - start
    cycles = math.floor(span * freq * (1 + 1e-9))
    if start < time[0] or cycles < 1:
        raise InputError(f"no whole cycle of {freq:g} Hz between {start:g} s and {time[-1]:g} s")
    return start, start + cycles / freq


def project(time, signal, freq, start, period=None):
    """Mean of signal * exp(-j 2 pi freq t) over whole cycles; freq may be negative or zero.

    At zero frequency, period sets the cycles to average over.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if time.shape != signal.shape or time.size < 3:
        raise InputError("time and signal differ in length or are too short")
    if freq == 0 and not period:
        raise InputError("a mean needs the period to average over")
    begin, end = window(time, 1 / period if freq == 0 else abs(freq), start)
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, signal.real) + 1j * np.interp(begin, time, signal.imag)],
                             signal[inside],
                             [np.interp(end, time, signal.real) + 1j * np.interp(end, time, signal.imag)]))
    product = values * np.exp(-2j * math.pi * freq * points)
    return complex(np.trapezoid(product, points) / (end - begin))


# z = I + jQ is taken from the output pins. A tone above the LO rotates positively
# in z, so it lands on +IF and its image on -IF.
def sidebands(time, in_phase, quadrature, freq, start):
    """Complex amplitudes of z = I + jQ at +freq and -freq."""
    z = np.asarray(in_phase) + 1j * np.asarray(quadrature)
    return project(time, z, freq, start), project(time, z, -freq, start)


def amplitude(time, signal, freq, start):
    """Complex peak amplitude of a real signal at freq."""
    return 2 * project(time, np.asarray(signal, dtype=float), freq, start)


def db(ratio):
    if ratio <= 0 or not math.isfinite(ratio):
        raise InputError(f"ratio {ratio} has no decibel value")
    return 20 * math.log10(ratio)


def main(argv=None):
    parser = argparse.ArgumentParser(description="I and Q of a wrdata file projected onto +IF and -IF")
    parser.add_argument("file")
    parser.add_argument("--if", dest="freq", type=float, required=True, help="IF in Hz")
    parser.add_argument("--start", type=float, default=300e-9, help="settling time in s")
    parser.add_argument("--columns", nargs=4, default=["v(i_outp)", "v(i_outn)", "v(q_outp)", "v(q_outn)"],
                        metavar=("IP", "IN", "QP", "QN"))
    args = parser.parse_args(argv)
    try:
        columns = read_wrdata(args.file, args.columns)
        in_phase = columns[args.columns[0]] - columns[args.columns[1]]
        quadrature = columns[args.columns[2]] - columns[args.columns[3]]
        positive, negative = sidebands(columns["time"], in_phase, quadrature, args.freq, args.start)
    except InputError as error:
        print(f"if_project: {error}", file=sys.stderr)
        return 2
    print(f"positive_v = {abs(positive):.6e}")
    print(f"negative_v = {abs(negative):.6e}")
    if abs(negative) > 0:
        print(f"sideband_db = {db(abs(positive) / abs(negative)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
