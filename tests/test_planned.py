"""Typical block figures tests"""
import pytest

from clamon import figures, planned

CASE = "tests/cases/blocks_tt.json"


def test_committed_file_matches_its_generator():
    print(f"planned: comparing {CASE} with clamon.planned")
    assert figures.load(CASE) == planned.typical()


def test_figures_hold_the_listed_values():
    block = planned.typical()
    assert block.frequency(0, 0.15) == pytest.approx(1.66e9)
    assert block.frequency(15, 0.55) == pytest.approx(6.42e9)
    assert block.pump(8, block.v_mid)[0] == pytest.approx(84.4e-6)
    assert "clamon.planned" in block.source

    # Gain near 5 GHz, within 10% of 5.4 GHz/V
    band = min(range(16), key=lambda b: abs(block.frequency(b, block.v_mid) - 5e9))
    assert block.slope(band, block.v_mid) == pytest.approx(5.4e9, rel=0.1)
