"""Ring sweep schedule and run checks"""
import numpy as np
import pytest

from clamon import tuning

END_ABORT = """Circuit: * vco_run0
Using KLU as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
doAnalyses: TRAN:  Timestep too small; time = 1.1603e-08, timestep = 5e-24: trouble with node "vband15#branch"

tran simulation(s) aborted
Error: incomplete or empty netlist
       or no ".plot", ".print", or ".fourier" lines in batch mode;
no simulations run!

No. of Data Rows : 2994
Note: Simulation executed from .control section
"""


def test_abort_on_last_step_is_accepted():
    print("abort at the stop time of the run")
    assert tuning.ended_at_stop(END_ABORT, [1.1603e-08])
    assert tuning.ended_at_stop(END_ABORT, [5e-09, 1.1603e-08])


def test_abort_before_stop_fails():
    print("abort 0.1 ns early, and a clean log, are not accepted")
    assert not tuning.ended_at_stop(END_ABORT, [1.1703e-08])
    assert not tuning.ended_at_stop(END_ABORT.replace("1.1603e-08", "1.0e-09"), [1.1603e-08])
    assert not tuning.ended_at_stop("No. of Data Rows : 2994\n", [1.1603e-08])


def test_other_fault_next_to_end_abort_fails():
    print("an error beside the end abort is not accepted")
    log = END_ABORT.replace("Using KLU", "Error on line 12 : unknown parameter\nUsing KLU")
    assert not tuning.ended_at_stop(log, [1.1603e-08])


def test_schedule_rises_and_sizes_from_guesses():
    print("segments grow with the expected period")
    guesses = 4e9 / 1.07 ** np.arange(15, -1, -1)
    ends = tuning.schedule(guesses)
    assert np.all(np.diff(ends) < 0)
    lengths = -np.diff(ends)
    periods = 1 / guesses[:-1]
    assert lengths / periods == pytest.approx(np.full(15, lengths[0] / periods[0]), rel=0.02)
    faster = tuning.schedule(2 * guesses)
    assert faster[0] == pytest.approx((ends[0] - tuning.START) / 2 + tuning.START, rel=0.01)


def test_schedule_leaves_room_for_start_up():
    print("band 15 gets the start-up on top of its cycle")
    guesses = np.full(16, 4e9)
    ends = tuning.schedule(guesses)
    assert ends[15] * 4e9 > ends[14] * 4e9 - ends[15] * 4e9 + 3


def test_next_guesses_follow_the_rise():
    print("equal spacing repeats the last rise, double spacing squares it")
    found = np.array([2e9, 4e9])
    below = found / 1.03
    assert tuning.next_guesses(found, below, 0.1, 0.2, 0.3) == pytest.approx(found * 1.03)
    assert tuning.next_guesses(found, below, 0.1, 0.2, 0.4) == pytest.approx(found * 1.03 ** 2)


def test_next_guesses_never_fall_or_jump():
    print("a falling band keeps its frequency, a steep one is capped at 10%")
    found = np.array([2e9, 4e9])
    assert tuning.next_guesses(found, np.array([2.1e9, 3.0e9]), 0.1, 0.2, 0.3) == pytest.approx([2e9, 4.4e9])
    assert tuning.next_guesses(found, np.array([1.9e9, 3.8e9]), 0.2, 0.2, 0.3) == pytest.approx(found)
