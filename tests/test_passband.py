import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import passband  # noqa: E402


def first_order_db(f, centre, bandwidth, peak_db=20.0):
    return peak_db - 10 * math.log10(1 + (2 * (f - centre) / bandwidth) ** 2)


# TONES

def test_tones_on_the_window_grid_and_off_dc():
    for centre in (2.5e6, 6.0e6, 10e6):
        offsets = passband.tone_offsets(centre)
        assert all(abs(f) > 0.25e6 for f in offsets)
        assert all(abs(f / passband.SPACING - round(f / passband.SPACING)) < 1e-9 for f in offsets)
        assert offsets == sorted(offsets)


def test_no_tone_on_a_mirror():
    offsets = passband.tone_offsets(2.5e6)
    assert any(f < 0 for f in offsets)
    assert not any(abs(f + g) < 1e3 for f in offsets for g in offsets)


# KNOWN EDGES

@pytest.mark.parametrize("centre, bandwidth", [(10e6, 5e6), (10e6, 6.5e6), (2.5e6, 6.2e6), (7e6, 4.4e6)])
def test_first_order_edges(centre, bandwidth):
    offsets = passband.tone_offsets(centre)
    peak, low, high = passband.edges(offsets, [first_order_db(f, centre, bandwidth) for f in offsets])
    assert peak == pytest.approx(20.0, abs=0.05)
    assert high - low == pytest.approx(bandwidth, rel=0.02)
    assert (high + low) / 2 == pytest.approx(centre, abs=0.02 * bandwidth)


def test_edges_follow_an_off_centre_band():
    offsets = passband.tone_offsets(10e6)
    peak, low, high = passband.edges(offsets, [first_order_db(f, 11e6, 5e6, 3.0) for f in offsets])
    assert peak == pytest.approx(3.0, abs=0.05)
    assert low == pytest.approx(8.5e6, abs=0.1e6)
    assert high == pytest.approx(13.5e6, abs=0.1e6)


def test_edges_swap_with_a_mirrored_band():
    # the same band at negative offsets must give negated edges in the other order
    offsets = [f * 1e6 for f in (-14, -13, -12, -11, -10, -9, -8, -7, -6)]
    levels = [first_order_db(f, -10e6, 4e6) for f in offsets]
    _, low, high = passband.edges(offsets, levels)
    mirrored = [-f for f in reversed(offsets)]
    _, low_m, high_m = passband.edges(mirrored, list(reversed(levels)))
    assert low == pytest.approx(-high_m)
    assert high == pytest.approx(-low_m)


# BAD INPUT

@pytest.mark.parametrize("offsets, levels", [
    ([1e6, 2e6], [0.0, 1.0]),
    ([1e6, 2e6, 3e6], [0.0, 1.0]),
    ([3e6, 2e6, 1e6], [0.0, 1.0, 0.0]),
    ([1e6, 2e6, 3e6], [0.0, float("nan"), 0.0]),
    ([1e6, 2e6, 3e6, 4e6], [5.0, 4.0, 3.0, 2.0]),
    ([1e6, 2e6, 3e6, 4e6], [0.0, 1.0, 0.5, -1.0]),
])
def test_bad_input_fails(offsets, levels):
    with pytest.raises(ValueError):
        passband.edges(offsets, levels)
