import cmath
import copy
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

F_LO = 1e9
R_SW = 12.5
C_IN_PLACE = 490e-12
C_NODE_CORE = 80e-15
W_HP = 2 * math.pi * 85e3
# R_f's line, near the drawn amplifier's at tt
W_L = 2 * math.pi * 6.5e6
BIN = 1 / (64 * F_LO)


# KNOWN VALUES
# each differs from code to code, so that a value read at another code is found
def g_fi(code):
    return 0.55e-3 + 0.11e-3 * code


def g_fr(code):
    return 0.24e-3 + 8e-6 * code


def c_fi(code):
    return 0.2e-12 * (5 + code)


def c_fr(code):
    return 20e-15 + 1e-15 * code


def a_0(code):
    return 14.0 + 0.05 * code


def w_p(code):
    return 2 * math.pi * (60e6 - 1e6 * code)


def g_x(code):
    return 0.15e-3 + 2e-6 * code


def profile_of(k):
    """Switch k over the bench's on-conductance: 1 over ten bins around k T/4, 0.5 at the next bin's centre,
    0 one bin further, linear between bin centres. Half-conductance crossings at +-5.5 bins, so 5 bins
    between adjacent switches; below 10% for 3.4 bins at each handover."""
    values = []
    for step in range(64):
        distance = abs((step + 0.5 - 16 * k + 32) % 64 - 32)
        values.append(min(1.0, max(0.0, (6.5 - distance) / 2)))
    return values


def blocks_of(w_l=W_L):
    """Block data as model_blocks.run_all writes it, made from the known values."""
    amp, banks = {}, {"g_fi": {}, "g_fr": {}, "c_fi": {}, "c_fr": {}}
    for code in range(16):
        centre = 0.5e6 * (5 + code)
        rows = []
        for freq in (centre - 2e6, centre, centre + 2e6):
            gain = fit.band_pass_gain(a_0(code), w_p(code), W_HP, w_l, freq)
            omega = 2 * math.pi * freq
            y_plus = (1j * omega * C_IN_PLACE + g_x(code) + (1 + gain) * complex(g_fr(code), omega * c_fr(code))
                      + (1 - 1j * gain) * complex(g_fi(code), omega * c_fi(code)))
            rows.append({"freq": freq, "y_plus": [y_plus.real, y_plus.imag],
                         "a_i": [gain.real, gain.imag], "a_q": [gain.real, gain.imag]})
        amp[str(code)] = rows
        for name, value in (("g_fi", g_fi), ("g_fr", g_fr), ("c_fi", c_fi), ("c_fr", c_fr)):
            banks[name][str(code)] = value(code)
    return {
        "trim_code": 13, "lo_freq": F_LO, "source_ohm": 50.0, "rf_bond_ohm": 0.2, "rf_bond_h": 1e-9,
        "pad_f": 0.5e-12, "r_sw": R_SW,
        "c_rf_core": 0.3e-12, "c_node_core": C_NODE_CORE, **banks, "amp": amp,
        "switch_profile": [[w / R_SW for w in profile_of(k)] for k in range(4)], "cpu_s": 0.0,
    }


def test_round_trip():
    params, checks = fit.fit(blocks_of())
    assert params[("w_hp", -1)] == pytest.approx(W_HP, rel=1e-6)
    assert params[("w_l", -1)] == pytest.approx(W_L, rel=1e-6)
    assert params[("c_t", -1)] == pytest.approx(C_IN_PLACE + C_NODE_CORE, rel=1e-9)
    assert params[("c_rf", -1)] == pytest.approx(0.8e-12, rel=1e-9)
    assert params[("l_bond", -1)] == 1e-9 and params[("r_bond", -1)] == 0.2 and params[("r_s", -1)] == 50.0
    for code in range(16):
        for name, value in (("g_fi", g_fi), ("g_fr", g_fr), ("c_fi", c_fi), ("c_fr", c_fr), ("a_0", a_0),
                            ("w_p", w_p), ("g_x", g_x)):
            assert params[(name, code)] == pytest.approx(value(code), rel=1e-6), (name, code)
    assert checks["c_t_spread_pct"] < 1e-6
    assert checks["amp_fit_error_db"] < 1e-6
    assert checks["switch_peak_over_bench"] == pytest.approx(1.0)


def test_no_line():
    """Gains with no line give w_l far above the rows and the form of one high-pass."""
    params, checks = fit.fit(blocks_of(w_l=math.inf))
    assert params[("w_l", -1)] > 2 * math.pi * 1e9
    assert params[("w_hp", -1)] == pytest.approx(W_HP, rel=1e-3)
    assert checks["amp_fit_error_deg"] < 0.01


def test_switch_timing():
    _, checks = fit.fit(blocks_of())
    assert checks["switch_gap50_min_ps"] == pytest.approx(5 * BIN * 1e12, abs=0.5)
    assert checks["switch_gap50_max_ps"] == pytest.approx(5 * BIN * 1e12, abs=0.5)
    assert checks["switch_dead_ps"] == pytest.approx(4 * 3.4 * BIN * 1e12, abs=2)


def test_switch_profile_order():
    """The gaps are read from switch k to switch k + 1: with switches 1 and 3 swapped each next phase
    rises half a period after the last one fell, which reads as an overlap."""
    blocks = blocks_of()
    blocks["switch_profile"][1], blocks["switch_profile"][3] = blocks["switch_profile"][3], blocks["switch_profile"][1]
    _, checks = fit.fit(blocks)
    assert checks["switch_gap50_max_ps"] < 0


# PLANTED BLOCK DATA
# each past one bound of the fit's checks
def spread_c_t(blocks):
    row = blocks["amp"]["15"][1]
    row["y_plus"][1] += 2 * math.pi * row["freq"] * 0.02 * C_IN_PLACE


def raise_real_part(blocks):
    row = blocks["amp"]["7"][1]
    row["y_plus"][0] *= 1.2


def bend_amplifier(blocks):
    row = blocks["amp"]["3"][2]
    turned = complex(*row["a_i"]) * cmath.rect(1, math.radians(0.5))
    row["a_i"] = [turned.real, turned.imag]


def raise_amplifier(blocks):
    row = blocks["amp"]["11"][0]
    for name in ("a_i", "a_q"):
        row[name] = [part * 10 ** (0.5 / 20) for part in row[name]]


def scale_switches(blocks):
    blocks["switch_profile"] = [[1.5 * value for value in profile] for profile in blocks["switch_profile"]]


def flip_switches(blocks):
    blocks["switch_profile"] = [[-value for value in profile] for profile in blocks["switch_profile"]]


@pytest.mark.parametrize("plant, check", [
    (spread_c_t, "c_t_spread_pct"),
    (raise_real_part, "node_real_residual_pct"),
    (bend_amplifier, "amp_fit_error_deg"),
    (raise_amplifier, "amp_fit_error_db"),
    (scale_switches, "switch_peak_over_bench"),
    (flip_switches, "switch"),
])
def test_planted_block_data_raises(plant, check):
    blocks = copy.deepcopy(blocks_of())
    plant(blocks)
    with pytest.raises(fit.FitError, match=check):
        fit.fit(blocks)


def test_main_exits_non_zero_on_a_failed_check(tmp_path, capsys):
    import json
    blocks = blocks_of()
    scale_switches(blocks)
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    assert fit.main(["fit.py", str(tmp_path / "blocks.json"), str(tmp_path / "params.txt")]) == 1
    assert not (tmp_path / "params.txt").exists()
    assert "switch_peak_over_bench" in capsys.readouterr().err
