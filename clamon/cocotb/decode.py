"""Known-answer cases of mon_decode"""
import os

import cocotb
from cocotb.triggers import Timer

from clamon.monitor import known_answer_cases


async def clock(dut):
    dut.clk.value = 1
    await Timer(2, unit="ns")
    dut.clk.value = 0
    await Timer(2, unit="ns")


@cocotb.test()
async def known_answers(dut):
    cases = known_answer_cases(os.environ["CLAMON_DECODE_CASES"])
    dut.rst_n.value = 0
    dut.mon.value = 0
    dut.zero_store.value = 0
    await clock(dut)
    dut.rst_n.value = 1
    await clock(dut)

    failures = []
    for name, bits, zero, code, reading in cases:
        word = sum(bit << k for k, bit in enumerate(bits))

        # Store the zero code from an ideal word
        zero_word = sum((1 if (zero + 0.5 - k) % 32 < 16 else 0) << k for k in range(32))
        dut.mon.value = zero_word
        await clock(dut)
        await clock(dut)
        dut.zero_store.value = 1
        await clock(dut)
        dut.zero_store.value = 0

        # Present the case
        dut.mon.value = word
        await clock(dut)
        await clock(dut)
        valid = int(dut.valid.value)
        got = int(dut.reading.value)
        dut._log.info("%s: valid %d, reading %d, expected %s", name, valid, got, reading)
        if code is None and valid:
            failures.append(f"{name}: read as valid")
        elif code is not None and (not valid or got != reading):
            failures.append(f"{name}: reading {got} (valid {valid}) against {reading}")
    assert not failures, "; ".join(failures)
