from pathlib import Path

import pytest

from loopdeck import ROOT, core_variant


def test_variant_includes_resolve_from_any_folder():
    text = core_variant(["vco"])
    includes = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes, "pll_core.spice includes its wire loads"
    for path in includes:
        assert Path(path).is_absolute() and Path(path).is_file()
        assert Path(path).parent == ROOT / "spice"


def test_variant_swaps_only_the_named_cells():
    text = core_variant(["vco", "miller_core"])
    assert " vco_behav" in text and " miller_core_behav" in text
    assert " cml_div2_behav" not in text and " cml_div2" in text
    assert "* xlvco" in text and "* xlmil" in text


def test_variant_refuses_unknown_cells():
    with pytest.raises(ValueError):
        core_variant(["pll"])
