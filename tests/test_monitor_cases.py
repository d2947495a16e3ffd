"""Shared decoder known answers, read by this test and by the mon_decode cocotb test"""
import json

import pytest

from clamon import monitor

CASES = "tests/cases/monitor_decode.json"


@pytest.mark.parametrize("name, bits, zero, code, reading", monitor.known_answer_cases(CASES))
def test_decoder_known_answer(name, bits, zero, code, reading):
    print(f"monitor: {name}")
    if code is None:
        with pytest.raises(ValueError):
            monitor.decode(bits)
        return
    assert monitor.decode(bits) == code
    assert monitor.subtract_zero(code, zero) == reading


def test_case_file_covers_garbled_bubbled_and_wrapped_words():
    names = " ".join(case[0] for case in monitor.known_answer_cases(CASES))
    for word in ("garbled", "bubble", "wrap"):
        assert word in names


def test_bad_case_file_fails(tmp_path):
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"cases": [{"name": "x", "bits": "0101", "zero": 0, "code": 1, "reading": 1}]}))
    with pytest.raises(ValueError):
        monitor.known_answer_cases(short)
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"cases": []}))
    with pytest.raises(ValueError):
        monitor.known_answer_cases(empty)
    with pytest.raises(FileNotFoundError):
        monitor.known_answer_cases(tmp_path / "missing.json")
