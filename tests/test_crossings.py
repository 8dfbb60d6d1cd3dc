import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402


def test_figures_from_a_log():
    text = "Total analysis time (seconds) = 12.5\ngain_db = 26.66\ns11_db = -9.5e0\nnote: x = y\ngain_db = 27.1\n"
    assert crossings.figures_of(text) == {"gain_db": 27.1, "s11_db": -9.5}


def test_garbled_log_gives_no_figure():
    assert crossings.figures_of("gain_db = fast\ns11_db =\n") == {}


def test_misses_both_directions():
    bounds = {"rx.gain_db": (18, None), "rx.s11_db": (None, -8)}
    assert crossings.misses("rx", {"gain_db": 17.5, "s11_db": -9.0}, bounds) == ["gain_db 17.5 < 18"]
    assert crossings.misses("rx", {"gain_db": 19.0, "s11_db": -7.5}, bounds) == ["s11_db -7.5 > -8"]
    assert crossings.misses("lo", {"gain_db": 1.0}, bounds) == []


def test_tightest_row_wins(tmp_path):
    first = tmp_path / "a.toml"
    second = tmp_path / "b.toml"
    first.write_text('[[spec]]\nname = "a"\nfigure = "lo.gap_min_ps"\nmin = 15\n')
    second.write_text('[[spec]]\nname = "b"\nfigure = "lo.gap_min_ps"\nmin = 16\n[[spec]]\nname = "c"\nfigure = "noise.nf_db"\nmax = 6\nstretch = true\n')
    assert crossings.limits([first, second]) == {"lo.gap_min_ps": (16, None)}
    assert crossings.limits([second, first]) == {"lo.gap_min_ps": (16, None)}


def test_a_missed_row_is_not_a_failed_run():
    output = "rx ff: gain_db=25.7\nrow power, missed on the schematic: 15.711 mW (at most 14) at ff_lowv_hot_low\n"
    assert crossings.outcome(1, output, [("ff_lowv_hot_low", {"gain_db": 25.7})]) == ""


def test_a_crash_or_a_point_without_figures_fails():
    assert crossings.outcome(1, "rx: ngspice failed on wanted.sp\n", [("tt", {"gain_db": 27.0})]) == "rx: ngspice failed on wanted.sp"
    assert crossings.outcome(0, "done\n", [("tt", {})]) == "done"
    assert crossings.outcome(0, "", []) == "signoff sim exit 0"
    missed = "row power, missed on the schematic: 15 mW\n"
    assert crossings.outcome(1, missed, [("tt", {})]) != ""
