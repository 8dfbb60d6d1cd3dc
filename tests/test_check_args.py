import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import check_args  # noqa: E402


def test_defaults_pass():
    assert check_args.problems("tt", "27", "1.8", "10") == []


def test_every_if_setting_passes():
    for setting in ("2.5", "3", "7.5", "10"):
        assert check_args.problems("ss", "-40", "1.71", setting) == []


def test_unknown_corner():
    assert "CORNER=nokit" in check_args.problems("nokit", "27", "1.8", "10")[0]


def test_if_between_settings():
    assert "IF=7.2" in check_args.problems("tt", "27", "1.8", "7.2")[0]


def test_supply_edges():
    assert check_args.problems("ff", "85", "1.89", "10") == []
    assert "VDD=1.9" in check_args.problems("ff", "85", "1.9", "10")[0]
    assert "VDD=1.7" in check_args.problems("ss", "27", "1.7", "10")[0]


def test_garbled_number():
    assert "not a number" in check_args.problems("tt", "warm", "1.8", "10")[0]


def test_main_exit_code():
    assert check_args.main(["tt", "27", "1.8", "12"]) == 2
    assert check_args.main(["tt", "27", "1.8", "10"]) == 0
