import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_parts  # noqa: E402


def listing(total, devices):
    lines = ["frequency = 1.000000e+07", "inoise_spectrum = 1.0e-08", f"onoise_spectrum = {total:e}"]
    for name, value in devices:
        lines.append(f"{name} = {value:e}")
        # the components beside a total must not count twice
        lines.append(f"{name}.id = {value:e}" if name.startswith("onoise.m.") else f"{name}_thermal = {value:e}")
    return "\n".join(lines)


DEVICES = [
    ("onoise_rs0", 3e-9),
    ("onoise.m.xbb.xampi.xsinka.msky130_fd_pr__nfet_01v8_lvt", 4e-9),
    ("onoise.m.xbb.xampq.xinb.msky130_fd_pr__pfet_01v8_lvt", 2e-9),
    ("onoise_r.xbb.xampi.xrcma.rbody", 1e-9),
    ("onoise_r.xbb.xampi.xrcma.rhead", 1e-9),
    ("onoise_r.xbb.xfi3.xr00.rbody", 1e-9),
]


def test_blocks_add_up():
    total = (9 + 16 + 4 + 1 + 1 + 1) ** 0.5 * 1e-9
    parts, read_total = noise_parts.read_parts(listing(total, DEVICES))
    blocks, whole = noise_parts.by_block(parts, read_total)
    assert whole == pytest.approx(32e-18)
    assert blocks["source"] == pytest.approx(9e-18)
    assert blocks["fold_sinks"] == pytest.approx(16e-18)
    assert blocks["input_pairs"] == pytest.approx(4e-18)
    assert blocks["amplifiers_other"] == pytest.approx(2e-18)
    assert blocks["banks"] == pytest.approx(1e-18)


def test_unequal_parts_keep_their_blocks_in_either_order():
    total = (9 + 16 + 4 + 1 + 1 + 1) ** 0.5 * 1e-9
    forward = noise_parts.by_block(*noise_parts.read_parts(listing(total, DEVICES)))[0]
    backward = noise_parts.by_block(*noise_parts.read_parts(listing(total, list(reversed(DEVICES)))))[0]
    assert forward == pytest.approx(backward)
    assert forward["fold_sinks"] > forward["source"] > forward["input_pairs"]


@pytest.mark.parametrize("text", [
    listing(2e-9, DEVICES),
    listing(32 ** 0.5 * 1e-9, DEVICES + [("onoise.m.xother.xm1.msky130_fd_pr__nfet_01v8", 1e-12)]),
    listing(32 ** 0.5 * 1e-9, DEVICES).replace("onoise_spectrum", "inoise_other"),
    listing(32 ** 0.5 * 1e-9, DEVICES).replace("3.000000e-09", "3.0e-0x"),
    "",
])
def test_bad_listing_fails(text):
    with pytest.raises(noise_parts.PartsError):
        noise_parts.by_block(*noise_parts.read_parts(text))


def test_code_inverters_count_with_the_banks():
    """The R_FR banks' code inverters sit in the baseband, beside the amplifiers, and belong to the banks."""
    devices = [("onoise.m.xbb.xin0.msky130_fd_pr__nfet_01v8", 3e-9), ("onoise.m.xbb.xip3.msky130_fd_pr__pfet_01v8", 4e-9)]
    parts, total = noise_parts.read_parts(listing(5e-9, devices))
    blocks, _ = noise_parts.by_block(parts, total)
    assert blocks["banks"] == pytest.approx(25e-18)
    assert blocks["amplifiers_other"] == 0
