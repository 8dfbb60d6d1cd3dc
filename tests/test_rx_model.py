import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import model_run  # noqa: E402

R_S = 50.0
C_T = 487e-12
F_LO = 1e9
TONE_V = 2e-3
STEPS = 64
# short runs: the nodes settle within 0.4 us (4 R_S C_T is 97 ns), and tones a whole MHz apart are
# orthogonal over a whole microsecond
SHORT_SETTLE = 0.4e-6
SHORT_WINDOW = 1e-6


def params_file(path, g_fr=0.0, g_fi=0.0, a_0=1.0, c_rf=1e-18, r_sw=0.01, c_fr=0.0, c_fi=0.0, w_p=1e13, w_hp=0.0,
                w_l=1e13, l_bond=0.0):
    """Ideal 25% switches, one set of values at every code; a per-code value may be given as a function of the code."""
    params = {("r_s", -1): R_S, ("c_rf", -1): c_rf, ("r_sw", -1): r_sw, ("c_t", -1): C_T,
              ("f_lo", -1): F_LO, ("w_hp", -1): w_hp, ("w_l", -1): w_l, ("r_bond", -1): 0.0, ("l_bond", -1): l_bond}
    per_code = {"g_fr": g_fr, "g_fi": g_fi, "c_fr": c_fr, "c_fi": c_fi, "g_x": 0.0, "a_0": a_0, "w_p": w_p}
    for code in range(16):
        for name, value in per_code.items():
            params[(name, code)] = value(code) if callable(value) else value
    for k in range(4):
        for step in range(STEPS):
            # switch k conducts for the quarter period centred on k T/4
            quarter = ((step + STEPS // 8) // (STEPS // 4)) % 4
            params[(f"w{k}", step)] = 1.0 if quarter == k else 0.0
    fit.write(path, params, "tests/test_rx_model.py")
    return path


def responses(binary, params, code, folder, offsets, name):
    """z = i + jq at each tone's offset from the LO, all tones in one short run (whole microseconds)."""
    stop = SHORT_SETTLE + SHORT_WINDOW
    time, i_out, q_out = model_run.simulate(binary, params, code, [(TONE_V, F_LO + f) for f in offsets], stop,
                                            folder, name)
    z = i_out + 1j * q_out
    return [model_run.if_project.project(time, z, f, SHORT_SETTLE, period=SHORT_WINDOW) / (TONE_V / 2)
            for f in offsets]


def band(binary, params, code, folder, offsets, name):
    """Centre and -3 dB bandwidth of a one-pole band-pass through the tones: 1/abs(H)^2 is a parabola in f."""
    levels = np.abs(responses(binary, params, code, folder, offsets, name))
    a, b, c = np.polyfit(np.array(offsets), 1 / levels ** 2, 2)
    centre = -b / (2 * a)
    least = c - b * b / (4 * a)
    return centre, 2 * math.sqrt(least / a)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model"))


def test_load_less_bandwidth(binary, tmp_path):
    """With no banks and a unity buffer the four-path filter's RF bandwidth is 1/(pi N R_S C) (review case 2)."""
    params = params_file(tmp_path / "params.txt")
    corner = 1 / (math.pi * 4 * R_S * C_T) / 2
    low = model_run.gain_db(binary, params, 0, tmp_path, TONE_V, offset=corner / 4)
    edge = model_run.gain_db(binary, params, 0, tmp_path, TONE_V, offset=corner)
    # the first-order response is 0.26 dB down at a quarter of its corner
    assert edge - low == pytest.approx(-3.01 + 0.26, abs=0.3)


def test_load_less_gain(binary, tmp_path):
    """The node holds 2 sqrt(2)/pi of the tone's open-circuit amplitude, and x = v0 - v2 twice that."""
    params = params_file(tmp_path / "params.txt")
    level = model_run.gain_db(binary, params, 0, tmp_path, TONE_V, offset=0.1e6)
    # gain_db divides by half the open-circuit amplitude
    assert level == pytest.approx(20 * math.log10(2 * 2 * math.sqrt(2) / math.pi * 2), abs=0.2)


def test_centre_from_cross_bank(binary, tmp_path):
    """With only R_FI and an ideal amplifier the node's susceptance vanishes at A G_FI / C_T."""
    g_fi = 2.2e-3
    params = params_file(tmp_path / "params.txt", g_fi=g_fi, a_0=14.0)
    offsets, levels, (peak, low, high) = model_run.passband_of(binary, params, 15, tmp_path)
    centre = 14.0 * g_fi / C_T / (2 * math.pi)
    assert (low + high) / 2 == pytest.approx(centre, rel=0.03)


def test_image_sign(binary, tmp_path):
    """A tone above the LO lands on +IF in i + jq, and one below on -IF."""
    params = params_file(tmp_path / "params.txt", g_fi=2.2e-3, a_0=14.0)
    for sign in (1, -1):
        time, i_out, q_out = model_run.simulate(binary, params, 15, [(TONE_V, F_LO + sign * 5e6)], 1.1e-6,
                                                tmp_path, f"sign{sign}")
        z = i_out + 1j * q_out
        wanted = abs(model_run.if_project.project(time, z, sign * 5e6, 0.5e-6))
        mirror = abs(model_run.if_project.project(time, z, -sign * 5e6, 0.5e-6))
        assert wanted > 10 * mirror


def test_missing_parameter_fails(binary, tmp_path):
    params = params_file(tmp_path / "params.txt")
    text = "\n".join(line for line in params.read_text().split("\n") if not line.startswith("c_t "))
    params.write_text(text)
    with pytest.raises(model_run.ModelError):
        model_run.gain_db(binary, params, 0, tmp_path, TONE_V)


def test_lead_cancels_amplifier_lag(binary, tmp_path):
    """C_FI/G_FI = 1/w_p: Y_FI A = a_0 G_FI, so centre and bandwidth follow the lag-free formulas with C_FI
    added to the node; without the lead the lag takes a third of the node's real part."""
    g_fi, a_0, w_p = 2.2e-3, 14.0, 2 * math.pi * 100e6
    offsets = [f * 1e6 for f in range(7, 14)]
    c_total = C_T + g_fi / w_p
    centre, width = band(binary, params_file(tmp_path / "lead.txt", g_fi=g_fi, a_0=a_0, w_p=w_p, c_fi=g_fi / w_p),
                         15, tmp_path, offsets, "lead")
    assert centre == pytest.approx(a_0 * g_fi / (2 * math.pi * c_total), rel=0.01)
    assert width == pytest.approx((1 / (4 * R_S) + g_fi) / (math.pi * c_total), rel=0.01)
    _, lagging = band(binary, params_file(tmp_path / "lag.txt", g_fi=g_fi, a_0=a_0, w_p=w_p), 15, tmp_path,
                      offsets, "lag")
    assert lagging < 0.8 * width


def test_own_bank_and_code_selection(binary, tmp_path):
    """G_FR adds G_FR (1 + A) to the node's real part; every code has its own banks, and code 9's set the band."""
    a_0 = 14.0

    def g_fi(code):
        return 1.0e-3 + 0.1e-3 * code

    def g_fr(code):
        return 0.1e-3 + 0.01e-3 * code

    params = params_file(tmp_path / "params.txt", g_fi=g_fi, g_fr=g_fr, a_0=a_0)
    centre, width = band(binary, params, 9, tmp_path, [f * 1e6 for f in range(4, 12)], "own")
    assert centre == pytest.approx(a_0 * g_fi(9) / (2 * math.pi * C_T), rel=0.01)
    real = 1 / (4 * R_S) + g_fr(9) * (1 + a_0) + g_fi(9)
    assert width == pytest.approx(real / (math.pi * C_T), rel=0.01)


def test_high_pass_and_its_null(binary, tmp_path):
    """A tone at the LO is nulled by the amplifier's high-pass, and a tone at w_hp keeps 1/(1 - j) of its level."""
    f_hp = 2e6
    offsets = [0.0, f_hp, 2 * f_hp]
    plain = responses(binary, params_file(tmp_path / "plain.txt"), 0, tmp_path, offsets, "plain")
    high = responses(binary, params_file(tmp_path / "high.txt", w_hp=2 * math.pi * f_hp), 0, tmp_path, offsets, "high")
    ratio = [h / p for h, p in zip(high, plain)]
    assert abs(plain[0]) > 1
    assert abs(ratio[0]) < 0.02
    assert ratio[1] == pytest.approx(1 / (1 - 1j), abs=0.02)
    assert ratio[2] == pytest.approx(2j / (2j + 1), abs=0.02)


def test_line_on_the_high_pass(binary, tmp_path):
    """With w_l = w_hp the high-pass is 1 + w_hp / (s (1 + s / w_l)): 1 + j of the plain level at w_l,
    1 / (0.8 - 0.1 j) at twice it, and the null at the LO kept."""
    f_l = 2e6
    offsets = [0.0, f_l, 2 * f_l]
    plain = responses(binary, params_file(tmp_path / "plain.txt"), 0, tmp_path, offsets, "plain")
    line = responses(binary, params_file(tmp_path / "line.txt", w_hp=2 * math.pi * f_l, w_l=2 * math.pi * f_l), 0,
                     tmp_path, offsets, "line")
    ratio = [h / p for h, p in zip(line, plain)]
    assert abs(ratio[0]) < 0.02
    assert ratio[1] == pytest.approx(1 + 1j, abs=0.03)
    assert ratio[2] == pytest.approx(1 / (0.8 - 0.1j), abs=0.02)


def test_bond_limit_and_stability(binary, tmp_path):
    """A vanishing bond gives the bond-less solve; a 1 nH bond with the pad's 0.8 pF (resonance at 5.6 GHz,
    11 model steps) settles: its reading over the window's two halves agrees."""
    offsets = [10e6]
    none = responses(binary, params_file(tmp_path / "none.txt", g_fi=2.2e-3, a_0=14.0), 15, tmp_path, offsets, "none")
    tiny = responses(binary, params_file(tmp_path / "tiny.txt", g_fi=2.2e-3, a_0=14.0, l_bond=1e-15), 15, tmp_path,
                     offsets, "tiny")
    assert abs(tiny[0] / none[0] - 1) < 1e-3
    params = params_file(tmp_path / "bond.txt", g_fi=2.2e-3, a_0=14.0, l_bond=1e-9, c_rf=0.8e-12, r_sw=12.5)
    time, i_out, q_out = model_run.simulate(binary, params, 15, [(TONE_V, F_LO + 10e6)], SHORT_SETTLE + SHORT_WINDOW,
                                            tmp_path, "bond")
    z = i_out + 1j * q_out
    half = SHORT_WINDOW / 2
    first = model_run.if_project.project(time[time <= SHORT_SETTLE + half + 1e-12], z[time <= SHORT_SETTLE + half + 1e-12],
                                         10e6, SHORT_SETTLE)
    second = model_run.if_project.project(time, z, 10e6, SHORT_SETTLE + half)
    assert abs(first) > 0.5 * abs(none[0]) * TONE_V / 2
    assert abs(second / first - 1) < 1e-3


def test_verilator_agrees_with_icarus(binary, tmp_path):
    """The Verilator build that the benches run gives Icarus's output to its printed digits, switch profile,
    bond, banks, lead, high-pass and line all in use."""
    reference = model_run.build_icarus(tmp_path / "icarus")
    params = params_file(tmp_path / "params.txt", g_fi=2.2e-3, g_fr=0.2e-3, a_0=14.0, w_p=2 * math.pi * 100e6,
                         c_fi=2.2e-3 / (2 * math.pi * 100e6), c_fr=0.1e-12, w_hp=2 * math.pi * 0.1e6,
                         w_l=2 * math.pi * 6e6, l_bond=1e-9,
                         c_rf=0.8e-12, r_sw=12.5)
    tones = [(TONE_V, F_LO + 10e6), (TONE_V, F_LO - 10e6), (TONE_V / 2, F_LO + 3e6)]
    runs = [model_run.simulate(build, params, 15, tones, 0.3e-6, tmp_path, name)
            for build, name in ((binary, "verilator"), (reference, "icarus"))]
    assert binary.suffix != ".vvp" and reference.suffix == ".vvp"
    for ours, theirs in zip(*runs):
        assert np.allclose(ours, theirs, rtol=1e-8, atol=1e-11)
    assert np.max(np.abs(runs[0][1])) > 1e-3
