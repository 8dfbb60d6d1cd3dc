import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import deck  # noqa: E402
import if_project  # noqa: E402
import receiver  # noqa: E402


@pytest.mark.parametrize("code, stop", [(15, 600e-9), (0, 700e-9), (10, 700e-9), (5, 700e-9), (13, 0.3e-6 + 3 / 9e6)])
def test_stop_holds_whole_cycles(code, stop):
    freq = receiver.if_of(code)
    assert deck.stop_for(freq) == pytest.approx(stop)
    cycles = (deck.stop_for(freq) - deck.SETTLE) * freq
    assert cycles == pytest.approx(round(cycles)) and cycles * (1 / freq) >= deck.WINDOW * (1 - 1e-9)


def test_window_of_the_stop_is_whole():
    freq = receiver.if_of(15)
    time = [0.0, deck.SETTLE, deck.stop_for(freq)]
    begin, end = if_project.window(time, freq, deck.SETTLE)
    assert (end - begin) * freq == pytest.approx(3)


def test_deck_stops_on_the_tone_and_names_the_solver(tmp_path):
    env = {"vdd": 1.8, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    env["netlist"].write_text("")
    tones = [(receiver.TONE_V, 1e9 + 10e6), (receiver.TONE_V, 1e9 + 50e6)]
    path = receiver.write(tmp_path, "two", env, tones, 15, [], 1e9, solver="sparse")
    text = path.read_text()
    assert re.search(r"^\.tran \S+ 6\.000000e-07 ", text, re.M)
    assert re.search(r"^\.options reltol=2e-3 sparse$", text, re.M)
