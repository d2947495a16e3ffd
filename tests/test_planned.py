"""Typical block figures tests"""
from dataclasses import asdict

import numpy as np
import pytest

from clamon import figures, planned

CASE = "tests/cases/blocks_tt.json"

# Hosts differ in the last digit of numpy's power (without AVX-512: 2248049851.598772 against 2248049851.5987725)
RELATIVE = 1e-12


def test_committed_file_matches_its_generator():
    print(f"planned: comparing {CASE} with clamon.planned within {RELATIVE:g} relative")
    committed, generated = asdict(figures.load(CASE)), asdict(planned.typical())
    assert committed.keys() == generated.keys()
    for key, value in generated.items():
        if isinstance(value, str):
            assert committed[key] == value, key
        else:
            assert np.shape(committed[key]) == np.shape(value), key
            assert np.allclose(committed[key], value, rtol=RELATIVE, atol=0), key


def test_comparison_catches_a_changed_value():
    generated = asdict(planned.typical())
    nudged = np.array(generated["ring_hz"])
    nudged[5, 0] *= 1 + 1e-9
    assert not np.allclose(nudged, generated["ring_hz"], rtol=RELATIVE, atol=0)
    nudged[5, 0] = generated["ring_hz"][5][0] * (1 + 1e-16)
    assert np.allclose(nudged, generated["ring_hz"], rtol=RELATIVE, atol=0)


def test_figures_hold_the_listed_values():
    block = planned.typical()
    assert block.frequency(0, 0.15) == pytest.approx(1.66e9)
    assert block.frequency(15, 0.55) == pytest.approx(6.42e9)
    assert block.pump(8, block.v_mid)[0] == pytest.approx(84.4e-6)
    assert "clamon.planned" in block.source

    # Gain near 5 GHz, within 10% of 5.4 GHz/V
    band = min(range(16), key=lambda b: abs(block.frequency(b, block.v_mid) - 5e9))
    assert block.slope(band, block.v_mid) == pytest.approx(5.4e9, rel=0.1)
