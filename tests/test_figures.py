import json

import numpy as np
import pytest

from clamon import figures


def example(**changes):
    controls = (0.15, 0.25, 0.35, 0.45, 0.55)
    ring = tuple(tuple(1e9 * (1 + 0.1 * band) * (1 + 2 * (v - 0.35)) for v in controls) for band in range(16))
    up = tuple(tuple(10e-6 * code * (1 - 0.1 * (v - 0.35)) for v in controls) for code in range(1, 16))
    down = tuple(tuple(10e-6 * code * (1 + 0.1 * (v - 0.35)) for v in controls) for code in range(1, 16))
    values = dict(source="test", corner="tt", vdd=0.7, f_ref=250e6, r=5e3, c1=17e-12, c2=0.57e-12,
                  controls=controls, ring_hz=ring, pump_up=up, pump_down=down, v_lo=0.30, v_mid=0.35,
                  v_hi=0.40, precharge_s=400e-9, divider_delay_s=60e-12)
    values.update(changes)
    return figures.BlockFigures(**values)


def test_interpolation_and_slope():
    block = example()
    assert block.frequency(0, 0.35) == pytest.approx(1e9)
    assert block.frequency(10, 0.30) == pytest.approx(2e9 * 0.9)
    assert block.slope(10, 0.30) == pytest.approx(2e9 * 2)
    assert block.frequency(0, 0.0) == pytest.approx(block.frequency(0, 0.15))


def test_pump_by_code_and_side():
    block = example()
    up, down = block.pump(4, 0.45)
    assert up == pytest.approx(40e-6 * 0.99)
    assert down == pytest.approx(40e-6 * 1.01)
    with pytest.raises(figures.FiguresError):
        block.pump(0, 0.35)
    with pytest.raises(figures.FiguresError):
        block.pump(16, 0.35)


def test_bad_figures_fail():
    with pytest.raises(figures.FiguresError):
        example(v_lo=0.36)
    with pytest.raises(figures.FiguresError):
        example(ring_hz=example().ring_hz[:15])
    with pytest.raises(figures.FiguresError):
        example(precharge_s=float("nan"))
    with pytest.raises(figures.FiguresError):
        example(controls=(0.15, 0.45, 0.35, 0.25, 0.55))


def test_round_trip_and_garbled_files(tmp_path):
    path = tmp_path / "blocks.json"
    figures.save(example(), path)
    again = figures.load(path)
    assert again.frequency(3, 0.41) == pytest.approx(example().frequency(3, 0.41))
    data = json.loads(path.read_text())
    del data["v_hi"]
    path.write_text(json.dumps(data))
    with pytest.raises(figures.FiguresError, match="v_hi"):
        figures.load(path)
    path.write_text("{ not json")
    with pytest.raises(figures.FiguresError):
        figures.load(path)
    with pytest.raises(figures.FiguresError):
        figures.load(tmp_path / "missing.json")
    assert np.isfinite(again.slope(15, 0.5))


WIDTHS = (30e-12, 1e-9, 3e-9)
CURVE = dict(pump_widths=WIDTHS, pump_charge_up=(1.2e-15, 40e-15, 150e-15), pump_charge_down=(1.5e-15, 50e-15, 140e-15))


def test_pump_curve_is_optional_and_checked():
    print("figures: pump charge curve")
    assert example().pump_widths == ()
    assert example(**CURVE).pump_charge_down[2] == pytest.approx(140e-15)
    for bad in (dict(CURVE, pump_charge_up=CURVE["pump_charge_up"][:2]),
                dict(CURVE, pump_widths=(30e-12, 3e-9, 1e-9)),
                dict(CURVE, pump_charge_down=(1.5e-15, 50e-15, 40e-15)),
                dict(CURVE, pump_charge_up=(-1.2e-15, 40e-15, 150e-15)),
                dict(CURVE, pump_charge_up=(1.2e-15, float("nan"), 150e-15)),
                dict(pump_widths=WIDTHS),
                dict(CURVE, pump_widths=None)):
        with pytest.raises(figures.FiguresError):
            example(**bad)


def test_pump_curve_round_trip_and_files_without_it(tmp_path):
    print("figures: pump curve through a file")
    path = tmp_path / "blocks.json"
    figures.save(example(**CURVE), path)
    assert figures.load(path) == example(**CURVE)

    # Figures without a curve keep their file and read back without one
    figures.save(example(), path)
    assert "pump_widths" not in json.loads(path.read_text())
    assert figures.load(path).pump_widths == ()
    data = json.loads(path.read_text())
    data["pump_widths"] = "garbled"
    path.write_text(json.dumps(data))
    with pytest.raises(figures.FiguresError):
        figures.load(path)
