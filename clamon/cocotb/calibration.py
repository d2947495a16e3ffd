"""Cold start of the logic around the plant"""
import json
import os
from pathlib import Path

import cocotb

from clamon import figures as block_figures
from clamon.cocotb.harness import CTRL, Harness, ctrl_word
from clamon.plant import Options, Plant


@cocotb.test()
async def cold_start(dut):
    case = json.loads(Path(os.environ["CLAMON_CASE"]).read_text())
    block = block_figures.load(case["figures"])
    plant = Plant(block, Options(**case["options"]))
    harness = Harness(dut, plant)
    await harness.reset()

    # Enable at the chosen N and wait for lock or failure
    await harness.write(CTRL, ctrl_word(enable=1, n=case["n"]))
    enabled = plant.time - plant.period
    settled = await harness.run(case["cycles"], until=lambda h: h.outputs.pfd_en and int(dut.locked.value)
                                or int(dut.cal_fail.value))
    locked = bool(int(dut.locked.value))
    failed = bool(int(dut.cal_fail.value))
    lock_time = plant.time - plant.period - enabled
    v_lock = plant.vctrl

    # Check that the lock holds
    held = False
    if locked:
        dropped = await harness.run(case["hold"], until=lambda h: not int(dut.locked.value))
        held = not dropped
    dut._log.info("N = %d: %s after %d cycles", case["n"], "locked" if locked else "cal_fail" if failed
                  else "neither locked nor failed", harness.cycle_index)

    result = {
        "n": case["n"],
        "locked": locked,
        "cal_fail": failed,
        "settled": bool(settled),
        "lock_time_s": lock_time if locked else None,
        "held": held,
        "band": int(dut.u_regs.band.value),
        "count": int(dut.u_freq_count.count.value),
        "trim": int(dut.trim.value),
        "gain": int(dut.u_gain_trim.gain.value) / 2048,
        "gain_repeated": bool(int(dut.u_gain_trim.retried.value)),
        "v_lock": v_lock if locked else None,
        "zero_code": int(dut.u_mon_decode.zero_code.value),
        "status": int(dut.u_regs.status.value),
        "states": harness.summary(),
        "cycles": harness.cycle_index,
    }
    Path(case["result"]).write_text(json.dumps(result, indent=1) + "\n")
