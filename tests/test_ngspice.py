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
