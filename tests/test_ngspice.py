"""Deck filling"""
import pytest

from clamon import ngspice


def deck(tmp_path, text):
    path = tmp_path / "bench.spice"
    path.write_text(text)
    return path


def test_fill_replaces_every_placeholder(tmp_path):
    path = deck(tmp_path, "* title\nVvc vc 0 @VC@\nRload vc 0 @LOAD@\n.tran @STEP@ @STOP@\n")
    text = ngspice.fill(path, {"VC": "0.35", "LOAD": "1k", "STEP": "2p", "STOP": "6n"})
    assert text == "* title\nVvc vc 0 0.35\nRload vc 0 1k\n.tran 2p 6n\n"


def test_fill_repeats_a_placeholder(tmp_path):
    path = deck(tmp_path, ".ic v(a)=@VC@ v(b)=@VC@\n")
    assert ngspice.fill(path, {"VC": 0.4}) == ".ic v(a)=0.4 v(b)=0.4\n"


def test_fill_fails_on_a_missing_value(tmp_path):
    path = deck(tmp_path, "Vvc vc 0 @VC@\n.tran @STEP@ 1n\n")
    with pytest.raises(ValueError, match="STEP"):
        ngspice.fill(path, {"VC": "0.35"})


def test_fill_fails_on_an_unused_value(tmp_path):
    path = deck(tmp_path, "Vvc vc 0 @VC@\n")
    with pytest.raises(ValueError, match="STOP"):
        ngspice.fill(path, {"VC": "0.35", "STOP": "1n"})


def test_fill_fails_on_a_garbled_placeholder(tmp_path):
    path = deck(tmp_path, "Vvc vc 0 @VC@\nRload vc 0 @load\n")
    with pytest.raises(ValueError, match="malformed"):
        ngspice.fill(path, {"VC": "0.35"})


def test_fill_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngspice.fill(tmp_path / "none.spice", {})


class _Corner:
    header = "header.spice"
    netlist = "cells.spice"


def test_deck_runs_one_thread_before_the_body():
    text = ngspice.deck(_Corner(), "bench", ".control\nrun\n.endc")
    lines = text.splitlines()
    assert lines[:4] == ["* bench", ".control", "set num_threads=1", ".endc"]
    assert text.index("set num_threads=1") < text.index("run")


def test_deck_fails_on_more_threads():
    with pytest.raises(ValueError, match="num_threads"):
        ngspice.deck(_Corner(), "bench", ".control\nset num_threads=2\nrun\n.endc")
    with pytest.raises(ValueError, match="num_threads"):
        ngspice.deck(_Corner(), "bench", ".control\nset num_threads = 12\nrun\n.endc")


def test_deck_keeps_a_body_that_sets_one_thread():
    text = ngspice.deck(_Corner(), "bench", ".control\nset num_threads=1\nrun\n.endc")
    assert text.count("set num_threads=1") == 2
