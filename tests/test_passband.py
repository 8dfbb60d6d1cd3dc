import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import if_sweep  # noqa: E402
import passband  # noqa: E402

MHZ = 1e6
F_LO = 1e9
GAIN = 22.0  # about the receiver's 27 dB


# the band is read at 3.0 dB below the peak, where a first-order band is 0.9976 of its half-power width
THREE_DB = math.sqrt(10 ** 0.3 - 1)


def first_order_db(f, centre, bandwidth, peak_db=20.0):
    return peak_db - 10 * math.log10(1 + (2 * (f - centre) / bandwidth) ** 2)


# A DC NULL AND A LOBE AT NEGATIVE OFFSETS
# the amplifier's first-order high-pass at 86 kHz times a 5 MHz band centred at 2.6 MHz, and a lobe of
# 0.4 of the gain at -0.4 MHz that lifts the negative side next to DC within 3 dB of the peak
HP_HZ = 86e3
BAND_CENTRE = 2.6e6
BAND_WIDTH = 5e6


def null_and_lobe(f):
    f = np.asarray(f, dtype=float)
    high_pass = 1j * f / (1j * f + HP_HZ)
    band = 1 / (1 + 2j * (f - BAND_CENTRE) / BAND_WIDTH)
    lobe = 0.4 / (1 + 2j * (f + 0.4e6) / 1e6)
    return GAIN * high_pass * (band + lobe)


def known_edges(response):
    """Peak and the edges 3 dB below it of the band around the positive peak, by bisection on the response."""
    grid = np.linspace(1e3, 20e6, 20000)
    magnitude = np.abs(response(grid))
    top = int(np.argmax(magnitude))
    peak = magnitude[top]
    floor = peak * 10 ** (-3 / 20)

    def bisect(a, b):
        for _ in range(60):
            m = (a + b) / 2
            if (abs(response(m)) > floor) == (abs(response(a)) > floor):
                a = m
            else:
                b = m
        return (a + b) / 2

    below = np.nonzero(magnitude[:top] < floor)[0]
    above = np.nonzero(magnitude[top:] < floor)[0] + top
    return 20 * math.log10(peak), bisect(grid[below[-1]], grid[below[-1] + 1]), \
        bisect(grid[above[0] - 1], grid[above[0]])


def db_of(response, offsets):
    return [20 * math.log10(abs(response(f))) for f in offsets]


def test_the_case_has_a_null_and_a_lobe():
    peak, low, high = known_edges(null_and_lobe)
    near, null, far = db_of(null_and_lobe, (-0.3e6, -1e3, -0.6e6))
    assert near > peak - 3 and far > peak - 3 and null < peak - 20
    assert max(db_of(null_and_lobe, np.linspace(-5e6, -1e3, 2000))) < peak - 0.3
    assert 0.2e6 < low < 0.6e6 and 4.8e6 < high < 5.4e6


# TONE PLANS

@pytest.mark.parametrize("centre", [2.5e6, 6.0e6, 10e6])
def test_transistor_plan(centre):
    (negative, below, window_n), (positive, above, window_p) = passband.transistor_plan(centre)
    assert (negative, positive) == ("negative", "positive")
    assert window_n == window_p == passband.TRANSISTOR_WINDOW
    assert passband.SETTLE + window_p <= 3e-6
    step = 0.4e6
    assert below == sorted(below) and above == sorted(above)
    assert all(f < 0 for f in below) and all(f > 0 for f in above)
    for f in below + above:
        assert abs(f / step - round(f / step)) < 1e-9
    assert min(above) == pytest.approx(step) and max(below) == pytest.approx(-step)
    assert max(above) > centre + 4.6e6 and min(below) < -4.6e6
    assert np.all(np.diff(above) == pytest.approx(step))


def test_coarse_plan_on_the_half_megahertz_grid():
    (_, below, _), (_, above, window) = passband.coarse_plan(2.5e6)
    assert window == 2e-6
    assert above[:3] == pytest.approx([0.5e6, 1.0e6, 1.5e6])
    assert below[-1] == pytest.approx(-0.5e6)


def test_fine_plan_around_the_edges_and_near_dc():
    (name, offsets, window), = passband.fine_plan(10e6, 7.7e6, 12.85e6)
    assert name == "fine_positive" and window == 10e-6
    grid = np.round(np.array(offsets) / 0.1e6)
    assert np.all(np.abs(np.array(offsets) / 0.1e6 - grid) < 1e-9)
    steps = set(grid.astype(int))
    for edge in (7.7e6, 12.85e6):
        for k in range(int(edge / 0.1e6) - 4, int(edge / 0.1e6) + 5):
            assert k in steps
    assert {1, 2, 3, 4, 5} <= steps
    assert 31 not in steps and 34 not in steps and {30, 35} <= steps  # coarse away from the edges
    assert max(offsets) == pytest.approx(15e6)
    assert len(offsets) <= passband.MAX_TONES


def test_fine_plan_at_the_reach_of_the_design_fits_the_model():
    # IF within 10% and 4 to 6.5 MHz wide: the widest spread of edges at IF 10 MHz
    for low, high in ((5.75e6, 14.25e6), (9.0e6, 11.0e6)):
        (_, offsets, _), = passband.fine_plan(10e6, low, high)
        assert len(offsets) <= passband.MAX_TONES


def test_fine_plan_fails_beyond_the_model_or_at_dc(monkeypatch):
    with pytest.raises(ValueError):
        passband.fine_plan(2.5e6, 0.0, 5e6)
    monkeypatch.setattr(passband, "MAX_TONES", 20)
    with pytest.raises(ValueError):
        passband.fine_plan(10e6, 7.5e6, 12.5e6)


# READING A WAVEFORM

def synthetic(offsets, response, stop, mode_tau=6.7e-6, mode_hz=-24e3, mode_v=3e-3, irregular=False, seed=1):
    """z = I + jQ of tones through response, a slow mode near DC, a constant, a fast start-up ring and,
    sampled irregularly as ngspice does, the LO's ripple."""
    rng = np.random.default_rng(seed)
    if irregular:
        time = np.concatenate(([0], np.cumsum(rng.uniform(5e-12, 15e-12, int(stop / 10e-12 * 1.1)))))
        time = time[time < stop]
        time = np.append(time, stop)
    else:
        time = np.arange(1, int(round(stop * F_LO)) + 2) / F_LO
    z = np.zeros(time.size, dtype=complex)
    for f in offsets:
        z += response(f) * passband.TONE_V / 2 * np.exp(2j * np.pi * f * time)
    z += mode_v * np.exp((-1 / mode_tau + 2j * np.pi * mode_hz) * time)
    z += 0.4e-3 - 0.2e-3j
    z += 50e-3 * np.exp((-1 / 64e-9 + 2j * np.pi * 2.6e6) * time)
    if irregular:
        z += 2e-3 * np.cos(2 * np.pi * F_LO * time) + 1e-3j * np.sin(4 * np.pi * F_LO * time + 0.3)
    return time, z


@pytest.mark.parametrize("window, irregular, mode_tau", [
    (passband.TRANSISTOR_WINDOW, True, 6.7e-6),
    (passband.FINE_WINDOW, False, 6.7e-6),
    (passband.FINE_WINDOW, False, 3 * 6.7e-6),  # a three times slower high-pass
    (passband.COARSE_WINDOW, False, 1.5e-6),
])
def test_tones_read_through_the_slow_mode(window, irregular, mode_tau):
    offsets = [k / window for k in range(1, 31)]
    time, z = synthetic(offsets, null_and_lobe, passband.SETTLE + window, mode_tau=mode_tau, irregular=irregular)
    amplitudes, (rate, residual) = passband.read_tones(time, z, offsets, passband.SETTLE, window, 1 / F_LO)
    truth = np.array([null_and_lobe(f) * passband.TONE_V / 2 for f in offsets])
    error_db = np.abs(20 * np.log10(np.abs(amplitudes) / np.abs(truth)))
    assert error_db.max() < 0.02
    assert np.max(np.abs(np.angle(amplitudes / truth))) < 0.005
    assert residual < 0.003


def test_plain_projection_misses_the_slow_mode():
    # what the reading guards against: over the same window a projection alone is 0.5 dB out next to DC
    window = passband.FINE_WINDOW
    offsets = [k / window for k in range(1, 31)]
    time, z = synthetic(offsets, null_and_lobe, passband.SETTLE + window)
    inside = time >= passband.SETTLE
    plain = np.mean(z[inside][:10000] * np.exp(-2j * np.pi * offsets[0] * time[inside][:10000]))
    truth = null_and_lobe(offsets[0]) * passband.TONE_V / 2
    assert abs(20 * math.log10(abs(plain) / abs(truth))) > 0.5


def test_a_tone_left_out_of_the_reading_fails():
    window = passband.COARSE_WINDOW
    offsets = [k / window for k in range(1, 16)]
    time, z = synthetic(offsets, null_and_lobe, passband.SETTLE + window)
    with pytest.raises(ValueError, match="unexplained"):
        passband.read_tones(time, z, offsets[:7] + offsets[8:], passband.SETTLE, window, 1 / F_LO)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "dc_tone", "same_tone", "no_tones"])
def test_bad_waveform_fails(change):
    window = passband.COARSE_WINDOW
    offsets = [k / window for k in range(1, 8)]
    time, z = synthetic(offsets, null_and_lobe, passband.SETTLE + window)
    if change == "short":
        time, z = time[: time.size // 2], z[: z.size // 2]
    elif change == "nan":
        z[100] = complex("nan")
    elif change == "backwards":
        time[200], time[201] = time[201], time[200]
    elif change == "dc_tone":
        offsets = [0.0] + offsets
    elif change == "same_tone":
        offsets = offsets + [offsets[2]]
    else:
        offsets = []
    with pytest.raises(ValueError):
        passband.read_tones(time, z, offsets, passband.SETTLE, window, 1 / F_LO)


# EDGES

@pytest.mark.parametrize("centre, bandwidth", [(10e6, 5e6), (10e6, 6.5e6), (6.0e6, 4.4e6)])
def test_first_order_edges_on_the_fine_grid(centre, bandwidth):
    offsets = [k * 0.1e6 for k in range(1, 160)]
    peak, low, high = passband.edges(offsets, [first_order_db(f, centre, bandwidth) for f in offsets], 0.1e6)
    assert peak == pytest.approx(20.0, abs=0.01)
    assert low == pytest.approx(centre - THREE_DB * bandwidth / 2, abs=2e3)
    assert high == pytest.approx(centre + THREE_DB * bandwidth / 2, abs=2e3)


def test_edges_follow_an_off_centre_band():
    offsets = [k * 0.4e6 for k in range(1, 40)]
    peak, low, high = passband.edges(offsets, [first_order_db(f, 11e6, 5e6, 3.0) for f in offsets])
    assert peak == pytest.approx(3.0, abs=0.05)
    assert low == pytest.approx(8.5e6, abs=0.02e6)
    assert high == pytest.approx(13.5e6, abs=0.02e6)


def test_edges_swap_with_a_mirrored_band():
    # the same band at negative offsets gives negated edges in the other order
    offsets = [f * 1e6 for f in (-14, -13, -12, -11, -10, -9, -8, -7, -6)]
    levels = [first_order_db(f, -10e6, 4e6) for f in offsets]
    _, low, high = passband.edges(offsets, levels)
    mirrored = [-f for f in reversed(offsets)]
    _, low_m, high_m = passband.edges(mirrored, list(reversed(levels)))
    assert low == pytest.approx(-high_m) and high == pytest.approx(-low_m)
    assert low == pytest.approx(-12e6, abs=0.05e6) and high == pytest.approx(-8e6, abs=0.05e6)


def test_the_highest_tone_is_the_peak_in_either_order():
    offsets = [k * 1e6 for k in range(1, 12)]
    levels = [first_order_db(f, 3e6, 2e6) for f in offsets]
    levels = [max(a, b) for a, b in zip(levels, [first_order_db(f, 9e6, 2e6, 21.0) for f in offsets])]
    _, low, high = passband.edges(offsets, levels)
    assert (low + high) / 2 == pytest.approx(9e6, abs=0.1e6)
    levels = [max(a, b) for a, b in zip([first_order_db(f, 3e6, 2e6, 21.0) for f in offsets],
                                        [first_order_db(f, 9e6, 2e6) for f in offsets])]
    _, low, high = passband.edges(offsets, levels)
    assert (low + high) / 2 == pytest.approx(3e6, abs=0.1e6)


def test_the_null_at_dc_ends_the_band():
    # the lobe at negative offsets lies within 3 dB of the peak, but the band stops at DC
    offsets = [k * 0.1e6 for k in range(-50, 0)] + [k * 0.1e6 for k in range(1, 101)]
    peak, low, high = passband.edges(offsets, db_of(null_and_lobe, offsets), 0.1e6)
    known_peak, known_low, known_high = known_edges(null_and_lobe)
    assert peak == pytest.approx(known_peak, abs=0.01)
    assert low == pytest.approx(known_low, abs=5e3)
    assert high == pytest.approx(known_high, abs=5e3)


def test_a_band_reaching_the_tone_next_to_dc_is_read_toward_zero_at_dc():
    offsets = [-1e6, -0.5e6, 0.5e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6]
    levels = [10.0, 10.0, 19.0, 19.5, 20.0, 19.5, 19.0, 16.0, 10.0]
    _, low, _ = passband.edges(offsets, levels)
    # 19 dB at 0.5 MHz against a 17 dB floor: amplitude falls to zero at DC
    assert low == pytest.approx(0.5e6 * 10 ** (-2 / 20), rel=1e-6)
    with pytest.raises(ValueError, match="coarser"):
        passband.edges(offsets, levels, 0.4e6)


def test_an_edge_between_coarse_tones_fails_at_fine_resolution():
    offsets = [k * 0.5e6 for k in range(1, 30)]
    with pytest.raises(ValueError, match="coarser"):
        passband.edges(offsets, [first_order_db(f, 7e6, 5e6) for f in offsets], 0.1e6)


@pytest.mark.parametrize("offsets, levels", [
    ([1e6, 2e6], [0.0, 1.0]),
    ([1e6, 2e6, 3e6], [0.0, 1.0]),
    ([3e6, 2e6, 1e6], [0.0, 1.0, 0.0]),
    ([1e6, 2e6, 3e6], [0.0, float("nan"), 0.0]),
    ([1e6, 2e6, 3e6, 4e6], [5.0, 4.0, 3.0, 2.0]),
    ([1e6, 2e6, 3e6, 4e6], [0.0, 1.0, 0.5, -1.0]),
    ([0.0, 1e6, 2e6, 3e6], [-9.0, 0.0, 1.0, -9.0]),
    ([-1e6, 1e6, 2e6, 3e6], [-9.0, 1.0, 0.0, -9.0]),
])
def test_bad_input_fails(offsets, levels):
    with pytest.raises(ValueError):
        passband.edges(offsets, levels)


# THE WHOLE READING ON A KNOWN RESPONSE

def waveform_runs(response, irregular):
    made = {}

    def run_side(name, offsets, window):
        made[name] = list(offsets)
        time, z = synthetic(offsets, response, passband.SETTLE + window, irregular=irregular, seed=len(made))
        return time, z, 1 / F_LO

    return run_side, made


def test_model_reading_gives_the_known_edges():
    run_side, made = waveform_runs(null_and_lobe, False)
    offsets, levels, (peak, low, high), fits = passband.two_pass(run_side, 2.5e6)
    known_peak, known_low, known_high = known_edges(null_and_lobe)
    assert list(made) == ["coarse_negative", "coarse_positive", "fine_positive"]
    assert all(f < 0 for f in made["coarse_negative"]) and all(f > 0 for f in made["fine_positive"])
    assert peak == pytest.approx(known_peak, abs=0.02)
    assert low == pytest.approx(known_low, abs=0.01e6)
    assert high == pytest.approx(known_high, abs=0.01e6)
    assert set(fits) == set(made)


def test_transistor_reading_within_a_tenth_of_a_megahertz():
    run_side, made = waveform_runs(null_and_lobe, True)
    _, _, (peak, low, high), _ = passband.one_pass(run_side, passband.transistor_plan(2.5e6))
    known_peak, known_low, known_high = known_edges(null_and_lobe)
    assert list(made) == ["negative", "positive"]
    assert peak == pytest.approx(known_peak, abs=0.1)
    assert low == pytest.approx(known_low, abs=0.1e6)
    assert high == pytest.approx(known_high, abs=0.1e6)


def test_transistor_bench_writes_both_decks(tmp_path, monkeypatch):
    # the bench's transient runs with a stub ngspice: one deck a side, its tones all on that side
    written = {}

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = {"header": tmp_path / "header.spice", "netlist": netlist, "vdd": 1.8}

    def fake_run(folder, name, env, tones, if_code, logic, lo, stop):
        written[name] = (tones, stop, passband.receiver.write(folder, name, env, tones, if_code, logic, lo, stop=stop))
        offsets = sorted(f - lo for _, f in tones)
        time, z = synthetic(offsets, null_and_lobe, stop, irregular=True)
        zeros = np.zeros(time.size)
        return {"time": time, "v(i_outp)": z.real / 2, "v(i_outn)": -z.real / 2, "v(q_outp)": z.imag / 2,
                "v(q_outn)": -z.imag / 2, "cpu_s": 0.0, "v(port)": zeros, "i(vport)": zeros}

    monkeypatch.setattr(passband.receiver, "run", fake_run)
    plan = passband.transistor_plan(2.5e6)
    runs = passband.transistor_runs(tmp_path, env, plan, 0, [], F_LO)
    assert sorted(written) == ["passband_negative", "passband_positive"]
    for (name, offsets, _), key in zip(plan, ("passband_negative", "passband_positive")):
        tones, stop, deck_path = written[key]
        assert stop == pytest.approx(3e-6)
        assert [f - F_LO for _, f in tones] == pytest.approx(offsets, abs=1e-3)
        text = deck_path.read_text()
        sources = [line for line in text.split("\n") if line.startswith("vrf")]
        assert len(sources) == len(offsets)
        assert all(float(line.split("sin(")[1].split()[2].rstrip(")")) - F_LO == pytest.approx(f, abs=1)
                   for line, f in zip(sources, offsets))
        assert f".tran 2.000e-12 {3e-6:.6e}" in text
    _, _, (_, low, high), _ = passband.one_pass(lambda name, *_: passband.waveform(runs[name], F_LO), plan)
    _, known_low, known_high = known_edges(null_and_lobe)
    assert low == pytest.approx(known_low, abs=0.1e6) and high == pytest.approx(known_high, abs=0.1e6)


# WORST OF THE CODES

def test_worst_code_in_either_order():
    # code 0 at IF 2.5 MHz: centre 2.7 (+8%), 5.0 MHz wide; code 15 at 10 MHz: centre 9.75 (-2.5%), 5.3 MHz wide (+6%)
    readings = [(0, 0.2e6, 5.2e6), (15, 7.1e6, 12.4e6)]
    for order in (readings, readings[::-1]):
        assert if_sweep.worst(order) == pytest.approx((8.0, 6.0))
    # and with the signs the other way: centre -6% at code 0, 4.6 MHz wide (-8%) at code 15
    readings = [(0, 0.0, 4.7e6), (15, 7.7e6, 12.3e6)]
    for order in (readings, readings[::-1]):
        assert if_sweep.worst(order) == pytest.approx((6.0, 8.0))
    with pytest.raises(if_sweep.deck.BenchError):
        if_sweep.worst([])
