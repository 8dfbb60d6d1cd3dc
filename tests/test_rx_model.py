import math
import sys
from pathlib import Path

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


def params_file(path, g_fr=0.0, g_fi=0.0, a_0=1.0, c_rf=1e-18, r_sw=0.01):
    """Ideal 25% switches, no amplifier poles, one set of values at every code."""
    params = {("r_s", -1): R_S, ("c_rf", -1): c_rf, ("r_sw", -1): r_sw, ("c_t", -1): C_T,
              ("f_lo", -1): F_LO, ("w_hp", -1): 0.0}
    for code in range(16):
        params.update({("g_fr", code): g_fr, ("g_fi", code): g_fi, ("g_x", code): 0.0,
                       ("a_0", code): a_0, ("w_p", code): 1e13})
    for k in range(4):
        for step in range(STEPS):
            # switch k conducts for the quarter period centred on k T/4
            quarter = ((step + STEPS // 8) // (STEPS // 4)) % 4
            params[(f"w{k}", step)] = 1.0 if quarter == k else 0.0
    fit.write(path, params, "tests/test_rx_model.py")
    return path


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
