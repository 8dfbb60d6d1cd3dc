import cmath
import json
import math
import sys
from pathlib import Path

import numpy as np

USAGE = "usage: python3 model/fit.py BLOCKS_JSON PARAMS_OUT"
CODES = range(16)

# BOUNDS OF THE FIT'S CHECKS
# sim if_sweep at tt, ss_cold and ff_hot gave C_T's spread 0.16 to 0.28%, G_x 3.6 to 5.6% of the node's
# real part, the amplifier fit within 0.033 dB and 0.024 deg, and switch peaks 1.06 to 1.16 of the bench
# C_T is one value for every code: 1% of spread moves the end codes' centre by up to 1%, a tenth of the IF row's limit
C_T_SPREAD_PCT = 1.0
# G_x is the amplifier's input; beyond 10% the banks or the gain were read at another code or sign
NODE_REAL_RESIDUAL_PCT = 10.0
# 0.1 dB of A is 1.2% of the centre; 0.1 deg of A moves the node's real part by A G_FI sin(0.1 deg),
# 0.7% of the bandwidth at code 15 (7.6 mS at tt)
AMP_FIT_ERROR_DB = 0.1
AMP_FIT_ERROR_DEG = 0.1
# the on-phase gate overshoots vdd_lo, so the peak sits above the bench; a wrong step or sign of the
# profile's current difference leaves this range
SWITCH_PEAK_OVER_BENCH = (0.9, 1.3)
# dead time: no switch conducts more than this share of the bench's on-conductance
DEAD_LEVEL = 0.1


class FitError(ValueError):
    pass


def amplifier(row):
    """Closed-loop gain of the two amplifiers, averaged, as a complex number at row's frequency."""
    return (complex(*row["a_i"]) + complex(*row["a_q"])) / 2


def high_pass(rows):
    """w_hp of A = a_0 (s / (s + w_hp)) / (1 + s / w_p) through the gains of rows at the lowest IF code.

    1/A = c0 + j (w c1 - c2 / w) with c0 = (1 + w_hp / w_p) / a_0, c1 = 1 / (a_0 w_p) and
    c2 = w_hp / a_0: c0 is the mean real part, c1 and c2 a least-squares line in the imaginary part.
    The pole is R_f across C_f, the same at every code.
    """
    omegas = np.array([2 * math.pi * row["freq"] for row in rows])
    inverse = np.array([1 / amplifier(row) for row in rows])
    c0 = float(np.mean(inverse.real))
    (c1, c2), *_ = np.linalg.lstsq(np.column_stack([omegas, -1 / omegas]), inverse.imag, rcond=None)
    if c1 <= 0 or c2 <= 0 or c0 * c0 <= 4 * c1 * c2:
        raise FitError(f"amplifier gains {[complex(1 / v) for v in inverse]} at the lowest code do not fit a band-pass")
    # c0 = 1/a_0 + a_0 c1 c2, the root near 1/c0
    a_0 = (c0 - math.sqrt(c0 * c0 - 4 * c1 * c2)) / (2 * c1 * c2)
    return a_0 * c2


def low_pass(rows, w_hp):
    """a_0 and w_p at one code, with w_hp known: 1 / (A (1 + w_hp / s)) = 1 / a_0 + s / (a_0 w_p)."""
    omegas = np.array([2 * math.pi * row["freq"] for row in rows])
    inverse = np.array([1 / (amplifier(row) * (1 + w_hp / (1j * w))) for row, w in zip(rows, omegas)])
    a_0 = 1 / float(np.mean(inverse.real))
    slope = float(np.dot(omegas, inverse.imag) / np.dot(omegas, omegas))
    if slope <= 0:
        raise FitError(f"amplifier gains at {[row['freq'] for row in rows]} Hz show no lag")
    return a_0, 1 / (a_0 * slope)


def band_pass_gain(a_0, w_p, w_hp, freq):
    s = 2j * math.pi * freq
    return a_0 * (s / (s + w_hp)) / (1 + s / w_p)


def switch_timing(profile, period):
    """Dead time and 50% gaps of the switch profile (conductance over the bench's on-conductance, bins of one period).

    The bin averages are read at the bins' centres and joined linearly, so edges are resolved to a few ps.
    Returns the time per period in which no switch reaches DEAD_LEVEL, and the gaps from each switch's
    falling 50% crossing to the next phase's rising one (negative where they overlap).
    """
    bins = len(profile[0])
    fine = 32 * bins
    # one period, periodic, the first bin's centre at half a bin
    grid = (np.arange(fine) + 0.5) * period / fine
    centres = (np.arange(bins) + 0.5) * period / bins
    curves = np.array([np.interp(grid, centres, values, period=period) for values in profile])
    dead = float(np.mean(curves.max(axis=0) < DEAD_LEVEL)) * period
    falls, rises = [], []
    for k, curve in enumerate(curves):
        above = curve >= 0.5
        following = np.roll(above, -1)
        down = np.flatnonzero(above & ~following)
        up = np.flatnonzero(~above & following)
        if len(down) != 1 or len(up) != 1:
            raise FitError(f"switch {k} crosses half the bench's on-conductance {len(up)} times up and "
                           f"{len(down)} times down a period")

        def crossing(index):
            # linear between the grid point and the next one, which may wrap to the period's start
            a, b = curve[index], curve[(index + 1) % fine]
            return grid[index] + (0.5 - a) / (b - a) * period / fine

        falls.append(crossing(down[0]))
        rises.append(crossing(up[0]))
    gaps = []
    for k in range(len(curves)):
        gap = (rises[(k + 1) % len(curves)] - falls[k]) % period
        gaps.append(gap - period if gap > period / 2 else gap)
    return dead, gaps


def fit(blocks):
    """Model parameters and the fit's own checks; FitError where a check passes its bound."""
    params = {
        ("r_s", -1): blocks["source_ohm"],
        # the port's bond wire between the DC block and rf_in
        ("r_bond", -1): blocks["rf_bond_ohm"],
        ("l_bond", -1): blocks["rf_bond_h"],
        # the bench's pad and the drawn core's rf_in, both seen by the port
        ("c_rf", -1): blocks["pad_f"] + blocks["c_rf_core"],
        ("r_sw", -1): blocks["r_sw"],
        ("f_lo", -1): blocks["lo_freq"],
    }
    c_codes, real_residual, pole_error_db, pole_error_deg = [], [], [], []
    w_hp = high_pass(blocks["amp"]["0"])
    params[("w_hp", -1)] = w_hp
    for code in CODES:
        # keys are strings, as JSON keeps them
        rows = blocks["amp"][str(code)]
        centre = rows[1]
        omega = 2 * math.pi * centre["freq"]
        g_fi, g_fr = blocks["g_fi"][str(code)], blocks["g_fr"][str(code)]
        c_fi, c_fr = blocks["c_fi"][str(code)], blocks["c_fr"][str(code)]
        gain = amplifier(centre)
        a_0, w_p = low_pass(rows, w_hp)
        params[("g_fi", code)] = g_fi
        params[("g_fr", code)] = g_fr
        params[("c_fi", code)] = c_fi
        params[("c_fr", code)] = c_fr
        params[("a_0", code)] = a_0
        params[("w_p", code)] = w_p

        # NODE
        # Y+ = j w C_T + G_x + (1 + A) Y_FR + (1 - j A) Y_FI, with each bank's Y = G + j w C at the IF
        y_plus = complex(*centre["y_plus"])
        banks = (1 + gain) * complex(g_fr, omega * c_fr) + (1 - 1j * gain) * complex(g_fi, omega * c_fi)
        c_codes.append((y_plus.imag - banks.imag) / omega)
        real_residual.append((y_plus.real - banks.real) / y_plus.real)
        # what the banks and the amplifier's gain leave of the node's real part (the amplifier's input)
        params[("g_x", code)] = y_plus.real - banks.real

        # BAND-PASS FIT at the IF and either side
        for row in rows:
            measured = amplifier(row)
            modelled = band_pass_gain(a_0, w_p, w_hp, row["freq"])
            pole_error_db.append(20 * math.log10(abs(modelled) / abs(measured)))
            pole_error_deg.append(math.degrees(cmath.phase(modelled / measured)))

    # SWITCHES
    # conductance a step of the LO period, over the switch bench's on-conductance
    for k, profile in enumerate(blocks["switch_profile"]):
        for step, conductance in enumerate(profile):
            params[(f"w{k}", step)] = conductance * blocks["r_sw"]
    peak = max(max(profile) for profile in blocks["switch_profile"])
    normalised = [[conductance * blocks["r_sw"] for conductance in profile] for profile in blocks["switch_profile"]]
    dead, gaps = switch_timing(normalised, 1 / blocks["lo_freq"])

    c_in_place = sum(c_codes) / len(c_codes)
    params[("c_t", -1)] = c_in_place + blocks["c_node_core"]
    checks = {
        "trim_code": blocks["trim_code"],
        "c_t_pf": params[("c_t", -1)] * 1e12,
        "c_t_spread_pct": (max(c_codes) - min(c_codes)) / c_in_place * 100,
        "switch_peak_over_bench": peak * blocks["r_sw"],
        "node_real_residual_pct": max(abs(r) for r in real_residual) * 100,
        "amp_fit_error_db": max(abs(e) for e in pole_error_db),
        "amp_fit_error_deg": max(abs(e) for e in pole_error_deg),
        # printed, not bounded: the lo rows judge the gates at half the supply, the switches conduct from vcm + Vt
        "switch_dead_ps": dead * 1e12,
        "switch_gap50_min_ps": float(min(gaps)) * 1e12,
        "switch_gap50_max_ps": float(max(gaps)) * 1e12,
    }
    bounds = [
        ("c_t_spread_pct", None, C_T_SPREAD_PCT),
        ("node_real_residual_pct", None, NODE_REAL_RESIDUAL_PCT),
        ("amp_fit_error_db", None, AMP_FIT_ERROR_DB),
        ("amp_fit_error_deg", None, AMP_FIT_ERROR_DEG),
        ("switch_peak_over_bench", *SWITCH_PEAK_OVER_BENCH),
    ]
    passed = [f"{name} = {checks[name]:.4g} (bound {low if low is not None else ''}..{high})"
              for name, low, high in bounds
              # a nan passes no bound
              if not ((low is None or checks[name] >= low) and checks[name] <= high)]
    if passed:
        raise FitError("fit check out of bounds: " + "; ".join(passed))
    return params, checks


def write(path, params, source):
    lines = [f"# generated by model/fit.py from {source}; name, IF code (-1 for all), value"]
    for (name, code), value in sorted(params.items(), key=lambda item: (item[0][0][0] == "w", item[0][1], item[0][0])):
        lines.append(f"{name} {code} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    blocks = json.loads(Path(argv[1]).read_text())
    try:
        params, checks = fit(blocks)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    write(argv[2], params, argv[1])
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
