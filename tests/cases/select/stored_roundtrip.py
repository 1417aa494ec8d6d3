import json
import os
from pathlib import Path

import cocotb

from fw.bringup import PLL_OK, decode
from logic_tb import LOCKED, MASK, Harness, firmware, run_firmware, value

WORD = int(os.environ["SELECT_WORD"], 0)
RESULTS = Path(os.environ["SELECT_RESULTS"])


@cocotb.test()
async def stored_word_to_mask(dut):
    """A stored word decoded by the C code and loaded by pll_bringup through the registers of pll_ctrl."""
    decoded, stored = decode(firmware(), WORD)
    assert decoded == PLL_OK, f"the C decoder refused word {WORD:#010x} with {decoded}"
    harness = Harness(dut)
    await harness.start()
    try:
        result, status = await run_firmware(harness, stored.mask, stored.icp)
        harness.check_plant()
        register = await harness.read(MASK)
    finally:
        harness.stop()
    RESULTS.write_text(json.dumps({"word": WORD, "decoded_mask": stored.mask, "decoded_icp": stored.icp,
                                   "result": result, "status": status, "mask_register": register,
                                   "mask_pins": value(dut.mask), "icp_pins": value(dut.icp)}))
    assert result == PLL_OK and status & LOCKED, f"bring-up returned {result}, status {status:#x}"
