import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deck  # noqa: E402
import receiver  # noqa: E402


@pytest.mark.parametrize("text, freq", [("1g", 1e9), ("0.8g", 0.8e9), ("900meg", 0.9e9), ("1e9", 1e9)])
def test_lo_settings(text, freq):
    assert receiver.lo_of(text) == pytest.approx(freq)


@pytest.mark.parametrize("text", ["2g", "0.5g", "fast", ""])
def test_lo_outside_or_garbled(text):
    with pytest.raises(deck.BenchError):
        receiver.lo_of(text)
