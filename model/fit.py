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
# real part, the amplifier fit within 0.033 dB and 0.024 deg, and switch peaks 1.06 to 1.16 of the bench,
# on the schematic amplifier; the drawn one with its line, 0.086 dB and 0.076 deg at worst (CI of 046821f)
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

# SEARCH FOR R_f'S LINE
# w_l from a fifth of the lowest row's frequency to far above the highest, where the line leaves no trace;
# w_hp within a factor of 3 of high_pass's start. Grids by count, then golden sections to 1e-9 of the span
W_L_RANGE = (2 * math.pi * 0.1e6, 2 * math.pi * 10e9)
W_L_GRID = 41
HP_SEARCH_SPAN = math.log(3)
HP_GRID = 25
LINE_SEARCH_STEPS = 35


class FitError(ValueError):
    pass


def amplifier(row):
    """Closed-loop gain of the two amplifiers, averaged, as a complex number at row's frequency."""
    return (complex(*row["a_i"]) + complex(*row["a_q"])) / 2


def high_pass(rows):
    """w_hp of A = a_0 (s / (s + w_hp)) / (1 + s / w_p) through the gains of rows at the lowest IF code.

    1/A = c0 + j (w c1 - c2 / w) with c0 = (1 + w_hp / w_p) / a_0, c1 = 1 / (a_0 w_p) and
    c2 = w_hp / a_0: c0 is the mean real part, c1 and c2 a least-squares line in the imaginary part.
    The start of the search in line_fit, which adds R_f's line.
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


def feedback(s, w_hp, w_l):
    """1 + w_hp / (s (1 + s / w_l)): C_f with R_f across it over C_f, R_f's current through its line's pole."""
    return 1 + w_hp / (s * (1 + s / w_l))


def low_pass(rows, w_hp, w_l):
    """a_0 and w_p at one code, with w_hp and w_l known: 1 / (A feedback) = 1 / a_0 + s / (a_0 w_p)."""
    omegas = np.array([2 * math.pi * row["freq"] for row in rows])
    inverse = np.array([1 / (amplifier(row) * feedback(1j * w, w_hp, w_l)) for row, w in zip(rows, omegas)])
    a_0 = 1 / float(np.mean(inverse.real))
    slope = float(np.dot(omegas, inverse.imag) / np.dot(omegas, omegas))
    if slope <= 0:
        raise FitError(f"amplifier gains at {[row['freq'] for row in rows]} Hz show no lag")
    return a_0, 1 / (a_0 * slope)


def band_pass_gain(a_0, w_p, w_hp, w_l, freq):
    s = 2j * math.pi * freq
    return a_0 / feedback(s, w_hp, w_l) / (1 + s / w_p)


def amp_residual(amp, w_hp, w_l):
    """Sum over every code's rows of the squared errors in gain and phase, each over its check's bound,
    a_0 and w_p fitted at each code; infinite where a code shows no lag."""
    total = 0.0
    for code in CODES:
        rows = amp[str(code)]
        try:
            a_0, w_p = low_pass(rows, w_hp, w_l)
        except FitError:
            return math.inf
        for row in rows:
            error = cmath.log(band_pass_gain(a_0, w_p, w_hp, w_l, row["freq"]) / amplifier(row))
            total += (20 / math.log(10) * error.real / AMP_FIT_ERROR_DB) ** 2
            total += (math.degrees(error.imag) / AMP_FIT_ERROR_DEG) ** 2
    return total


def least(function, low, high, points):
    """x in [low, high] where function is least: the best of a grid, then golden sections beside it."""
    grid = np.linspace(low, high, points)
    values = [function(x) for x in grid]
    best = int(np.argmin(values))
    a, b = grid[max(best - 1, 0)], grid[min(best + 1, points - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(LINE_SEARCH_STEPS):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def line_fit(amp):
    """w_hp and w_l for every code at once, searched in their logarithms from high_pass's w_hp.

    The drawn R_f is a poly line of about 2 MOhm whose capacitance to the substrate turns its current by up to
    45 degrees within the band (design notes, section Baseband amplifier layout, Model on the drawn amplifier). Where the rows show no
    line, w_l comes out at the top of its range and the form is high_pass's.
    """
    start = math.log(high_pass(amp["0"]))

    def best_hp(log_w_l):
        return least(lambda x: amp_residual(amp, math.exp(x), math.exp(log_w_l)),
                     start - HP_SEARCH_SPAN, start + HP_SEARCH_SPAN, HP_GRID)

    log_w_l = least(lambda y: amp_residual(amp, math.exp(best_hp(y)), math.exp(y)),
                    math.log(W_L_RANGE[0]), math.log(W_L_RANGE[1]), W_L_GRID)
    if log_w_l < math.log(W_L_RANGE[0]) + 0.5:
        raise FitError(f"R_f's line pole {math.exp(log_w_l):.4g} rad/s at the low end of the search")
    return math.exp(best_hp(log_w_l)), math.exp(log_w_l)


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
    w_hp, w_l = line_fit(blocks["amp"])
    params[("w_hp", -1)] = w_hp
    params[("w_l", -1)] = w_l
    for code in CODES:
        # keys are strings, as JSON keeps them
        rows = blocks["amp"][str(code)]
        centre = rows[1]
        omega = 2 * math.pi * centre["freq"]
        g_fi, g_fr = blocks["g_fi"][str(code)], blocks["g_fr"][str(code)]
        c_fi, c_fr = blocks["c_fi"][str(code)], blocks["c_fr"][str(code)]
        gain = amplifier(centre)
        a_0, w_p = low_pass(rows, w_hp, w_l)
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
            modelled = band_pass_gain(a_0, w_p, w_hp, w_l, row["freq"])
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
