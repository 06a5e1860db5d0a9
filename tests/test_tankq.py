"""Tank Q deck"""
import re
from pathlib import Path

import pytest

from loopdeck import TRIM_MAP

DECK = Path(__file__).resolve().parents[1] / "benches" / "tankq.sp"


def deck_trim_map(text):
    """The trim code of each band as the deck sets it."""
    match = re.search(r"^\s*compose trimmap values ((?:\d+\s*)+)$", text, re.MULTILINE)
    if not match:
        raise ValueError("the deck sets no trim map")
    return [int(code) for code in match.group(1).split()]


def test_the_deck_loads_each_band_with_the_loops_trim_code():
    print("tankq: comparing the deck's trim map with loopdeck.TRIM_MAP")
    assert deck_trim_map(DECK.read_text()) == list(TRIM_MAP)


def test_a_deck_without_a_trim_map_fails():
    with pytest.raises(ValueError):
        deck_trim_map("* a deck\n.end\n")


def test_a_changed_map_is_noticed():
    text = DECK.read_text().replace("values 0 1 1 2 2 3", "values 0 0 1 2 2 3")
    assert deck_trim_map(text) != list(TRIM_MAP)
