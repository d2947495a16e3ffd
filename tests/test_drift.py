"""Band drift measurement"""
import numpy as np
import pytest

from clamon import ROOT, ngspice
from clamon import bench_drift as drift
from clamon.ngspice import SimulationError


def ladder(band):
    # Bands 8.5% apart, 5 GHz between bands 11 and 12
    return 2.0e9 * 1.085 ** band


class Counter:
    def __init__(self, function):
        self.function = function
        self.bands = []

    def __call__(self, band):
        self.bands.append(band)
        return self.function(band)


def test_reach_margin_known_answers():
    assert drift.reach_margin(5e9, 5.5e9, True) == pytest.approx(10.0)
    assert drift.reach_margin(5e9, 4.5e9, False) == pytest.approx(10.0)


def test_reach_margin_sign():
    assert drift.reach_margin(5e9, 4.5e9, True) == pytest.approx(-10.0)
    assert drift.reach_margin(5e9, 5.5e9, False) == pytest.approx(-10.0)


def test_reach_margin_rejects_garbled_input():
    for target, frequency in ((5e9, np.nan), (0.0, 5e9), (5e9, -1.0)):
        with pytest.raises(ValueError):
            drift.reach_margin(target, frequency, True)


def test_choices_nearer_band():
    assert drift.choices(5.0, 13, 4.9, 5.5) == [13]
    assert drift.choices(5.0, 13, 4.5, 5.1) == [14]


def test_choices_count_tips_the_search():
    # Half step 0.35 plus one count 0.078 reaches 0.4 below the target
    assert drift.choices(5.0, 13, 4.6, 5.3) == [13, 14]

    # Half step 0.4 plus one count falls short of 0.5
    assert drift.choices(5.0, 13, 4.5, 5.3) == [14]


def test_choices_reject_bands_that_miss_the_target():
    with pytest.raises(ValueError):
        drift.choices(5.0, 13, 5.1, 5.5)
    with pytest.raises(ValueError):
        drift.choices(5.0, 13, 4.5, 4.9)
    with pytest.raises(ValueError):
        drift.choices(np.nan, 13, 4.5, 5.5)


@pytest.mark.parametrize("guess", [0, 5, 11, 12, 15])
def test_bracket_closes_from_any_guess(guess):
    measure = Counter(ladder)
    known = drift.bracket(5e9, measure, guess)
    assert known[11] <= 5e9 < known[12]
    assert len(measure.bands) <= 4
    assert len(set(measure.bands)) == len(measure.bands)


def test_bracket_at_the_ends():
    known = drift.bracket(1e9, ladder, 8)
    assert drift.searched(1e9, known) == [0]
    known = drift.bracket(9e9, ladder, 8)
    assert drift.searched(9e9, known) == [15]


def test_bracket_rejects_falling_bands():
    with pytest.raises(SimulationError):
        drift.bracket(5e9, lambda band: 1e10 / 1.085 ** band, 3)


def test_searched_takes_the_nearer_band():
    known = drift.bracket(5e9, ladder, 3)
    assert drift.searched(5e9, known) == [11]


class FakeRing:
    """Window edges of two bands as given, V_mid frequencies on the ladder."""

    def __init__(self, edges):
        self.edges = edges

    def frequency(self, band, control, divide):
        if control in self.edges.get(band, {}):
            return self.edges[band][control]
        return ladder(band)


def test_case_takes_the_worst_band_in_either_order():
    cold_mid = drift.COLD.controls()[1]
    bottom, _, top = drift.HOT.controls()

    # With V_mid frequencies of 4.7 and 5.3 GHz both bands 11 and 12 can be chosen at N = 20
    cold = FakeRing({11: {cold_mid: 4.7e9}, 12: {cold_mid: 5.3e9}})
    for worse, better in ((11, 12), (12, 11)):
        hot = FakeRing({worse: {top: 5.1e9, bottom: 4.0e9}, better: {top: 5.5e9, bottom: 4.0e9}})
        margin, candidates = drift.case({drift.COLD: cold, drift.HOT: hot}, drift.COLD, drift.HOT, 20, 11)
        assert candidates == [11, 12]
        assert margin == pytest.approx(2.0)


def test_case_checks_the_bottom_edge_too():
    bottom, _, top = drift.HOT.controls()
    hot = FakeRing({11: {top: 5.5e9, bottom: 4.9e9}, 12: {top: 5.5e9, bottom: 4.0e9}})
    margin, _ = drift.case({drift.COLD: FakeRing({}), drift.HOT: hot}, drift.COLD, drift.HOT, 20, 11)
    assert margin == pytest.approx(2.0)


def test_conditions_read_from_the_log():
    table = {"v(vring)": np.full(4, 0.665)}
    drift.check_conditions("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000", table, drift.HOT, "run")
    with pytest.raises(SimulationError):
        drift.check_conditions("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", table, drift.HOT, "run")
    with pytest.raises(SimulationError):
        drift.check_conditions("no analysis line", table, drift.HOT, "run")
    with pytest.raises(SimulationError):
        drift.check_conditions("Doing analysis at TEMP = 125.000000", {"v(vring)": np.full(4, 0.7)},
                               drift.HOT, "run")


def test_decks_fill_every_field():
    fields = {"TEMP": -40.0, "SUPPLY": 0.735, "BAND": 3, "CONTROL": "0.3675", "PSTART": "0.3", "NSTART": "0.3",
              "STOP": "2e-09", "STEP": "4e-12", "DATA": "ring.txt", "LOAD0": "0.735", "LOAD1": "0", "LOAD2": "0",
              "LOAD3": "0", "EDGES": "7"}
    deck = ngspice.fill(ROOT / "benches" / "drift.spice", fields)
    assert ".temp -40.0" in deck and "wrdata ring.txt" in deck
    assert "stop when v(count) > 7\n" in deck
    fields.pop("BAND")
    with pytest.raises(ValueError, match="BAND"):
        ngspice.fill(ROOT / "benches" / "drift.spice", fields)


def test_run_ends_at_its_stop_or_its_edge_count():
    table = {"time": np.array([0.0, 1e-9, 2e-9])}
    drift.check_ended("", table, 2e-9, "run")
    drift.check_ended("1 : condition met: stop  when v(count) > 7", table, 3e-9, "run")
    with pytest.raises(SimulationError):
        drift.check_ended("tran simulation(s) interrupted", table, 3e-9, "run")
    with pytest.raises(SimulationError):
        drift.check_ended("1 : condition met: stop  when v(other) > 7", table, 3e-9, "run")
