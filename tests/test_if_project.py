import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import if_project  # noqa: E402

IF = 10e6
LO = 1e9


def uneven_time(stop, step, seed=3):
    # ngspice's time points are uneven, so the routine must not assume a grid
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step * 1.6)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# KNOWN GAIN

def test_positive_tone_amplitude():
    time = uneven_time(700e-9, 50e-12)
    i = 0.3 * np.cos(2 * math.pi * IF * time + 0.4) + 0.05
    q = 0.3 * np.sin(2 * math.pi * IF * time + 0.4) - 0.02
    positive, negative = if_project.sidebands(time, i, q, IF, 300e-9)
    assert abs(positive) == pytest.approx(0.3, rel=1e-3)
    assert abs(negative) < 1e-4


def test_negative_tone_amplitude():
    time = uneven_time(700e-9, 50e-12)
    i = 0.2 * np.cos(2 * math.pi * IF * time)
    q = -0.2 * np.sin(2 * math.pi * IF * time)
    positive, negative = if_project.sidebands(time, i, q, IF, 300e-9)
    assert abs(negative) == pytest.approx(0.2, rel=1e-3)
    assert abs(positive) < 1e-4


def test_real_amplitude_not_halved():
    time = uneven_time(700e-9, 20e-12)
    v = 1.5 * np.cos(2 * math.pi * 50e6 * time - 1.0) + 0.6
    assert abs(if_project.amplitude(time, v, 50e6, 300e-9)) == pytest.approx(1.5, rel=1e-3)


def test_mixed_sidebands_ratio():
    time = uneven_time(700e-9, 50e-12)
    phase = 2 * math.pi * IF * time
    i = 1.0 * np.cos(phase) + 0.1 * np.cos(-phase + 0.3)
    q = 1.0 * np.sin(phase) + 0.1 * np.sin(-phase + 0.3)
    positive, negative = if_project.sidebands(time, i, q, IF, 300e-9)
    assert if_project.db(abs(positive) / abs(negative)) == pytest.approx(20.0, abs=0.01)


# SIGN

def test_swapping_i_and_q_flips_the_image():
    time = uneven_time(700e-9, 50e-12)
    i = np.cos(2 * math.pi * IF * time)
    q = np.sin(2 * math.pi * IF * time)
    straight = if_project.sidebands(time, i, q, IF, 300e-9)
    swapped = if_project.sidebands(time, q, i, IF, 300e-9)
    assert abs(straight[0]) == pytest.approx(1.0, rel=1e-3)
    assert abs(swapped[1]) == pytest.approx(1.0, rel=1e-3)
    assert abs(swapped[0]) < 1e-3


def four_phase_nodes(delta, stop=700e-9, points_per_period=64):
    """Ideal four-path sampler: node k averages the RF during [kT/4, (k+1)T/4) of each LO period."""
    period = 1 / LO
    periods = int(round(stop / period))
    time = np.arange(periods * points_per_period) * period / points_per_period
    rf = np.cos(2 * math.pi * (LO + delta) * time)
    quarter = (np.arange(time.size) % points_per_period) // (points_per_period // 4)
    nodes = []
    for k in range(4):
        gated = np.where(quarter == k, rf, 0.0).reshape(periods, points_per_period).mean(axis=1)
        nodes.append(gated)
    return (np.arange(periods) + 0.5) * period, nodes


@pytest.mark.parametrize("delta", [IF, 2.5e6, -IF])
def test_four_phase_sampler_sideband_sign(delta):
    time, (v0, v1, v2, v3) = four_phase_nodes(delta)
    # pins: i_out = -A (v0 - v2), q_out = +A (v1 - v3), so z = -A x with x = (v0 - v2) - j (v1 - v3)
    positive, negative = if_project.sidebands(time, -14 * (v0 - v2), 14 * (v1 - v3), abs(delta), 100e-9)
    wanted, mirror = (positive, negative) if delta > 0 else (negative, positive)
    assert abs(wanted) > 50 * abs(mirror)


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(if_project.InputError, match="cannot read"):
        if_project.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text, column, message", [
    ("time v(a)\n0 1\n1e-9 2\n2e-9 3\n", "v(b)", "no column v\\(b\\)"),
    ("time v(a)\n0 1\n1e-9 2x\n2e-9 3\n", "v(a)", "not a number"),
    ("time v(a)\n0 1\n1e-9\n2e-9 3\n", "v(a)", "fields"),
    ("time v(a)\n0 1\n2e-9 2\n1e-9 3\n", "v(a)", "backwards"),
    ("time v(a)\n0 1\n1e-9 nan\n2e-9 3\n", "v(a)", "nan or inf"),
])
def test_bad_wrdata(tmp_path, text, column, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(if_project.InputError, match=message):
        if_project.read_wrdata(path, [column])


def test_repeated_printed_time_keeps_the_last_row(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 5\n2e-9 3\n")
    columns = if_project.read_wrdata(path, ["v(a)"])
    assert list(columns["time"]) == [0, 1e-9, 2e-9]
    assert list(columns["v(a)"]) == [1, 5, 3]


def test_mean_over_whole_periods():
    time = uneven_time(700e-9, 20e-12)
    current = 5e-3 + 2e-3 * np.cos(2 * math.pi * 1e9 * time)
    assert if_project.project(time, current, 0.0, 300e-9, period=1e-9).real == pytest.approx(5e-3, rel=1e-4)


def test_mean_needs_a_period():
    time = uneven_time(700e-9, 20e-12)
    with pytest.raises(if_project.InputError, match="period"):
        if_project.project(time, np.ones_like(time), 0.0, 300e-9)


def test_window_shorter_than_a_cycle():
    time = np.linspace(0, 350e-9, 1000)
    with pytest.raises(if_project.InputError, match="no whole cycle"):
        if_project.project(time, np.ones_like(time), IF, 300e-9)


def test_cli_fails_on_garbled_input(tmp_path, capsys):
    path = tmp_path / "run.txt"
    path.write_text("garbage\n")
    assert if_project.main([str(path), "--if", "10e6"]) == 2
    assert "if_project:" in capsys.readouterr().err


def test_cli_prints_sideband(tmp_path, capsys):
    time = uneven_time(700e-9, 100e-12)
    phase = 2 * math.pi * IF * time
    lines = ["time v(i_outp) v(i_outn) v(q_outp) v(q_outn)"]
    for t, p in zip(time, phase):
        lines.append(f"{t:.12e} {0.6 + 0.1 * math.cos(p):.9e} {0.6 - 0.1 * math.cos(p):.9e} "
                     f"{0.6 + 0.1 * math.sin(p) + 0.01 * math.sin(-p):.9e} {0.6 - 0.1 * math.sin(p):.9e}")
    path = tmp_path / "run.txt"
    path.write_text("\n".join(lines) + "\n")
    assert if_project.main([str(path), "--if", "10e6"]) == 0
    out = capsys.readouterr().out
    # Q carries a 0.01 V image on top of the 0.1 V wanted swing on each pin
    assert "positive_v = 1.95" in out
    assert "negative_v = 5.0" in out or "negative_v = 4.99" in out
    assert "sideband_db = 31.8" in out
