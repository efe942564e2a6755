"""Training on one corner's model"""

import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_cases import open_link  # noqa: E402

REGISTER_WRITES = "HEISS_REGISTER_WRITES"
ADDRESSES = 32
VALUES = 1 << 16


def register_writes(text):
    """(address, value) pairs from a JSON list such as [[8, 517], [9, 1292]]."""
    try:
        pairs = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ValueError(f"{REGISTER_WRITES} is not JSON: {exc}") from None
    if not isinstance(pairs, list):
        raise ValueError(f"{REGISTER_WRITES} must be a list of [address, value] pairs, not {text!r}")
    writes = []
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(number, int) and not isinstance(number, bool) for number in pair)):
            raise ValueError(f"{REGISTER_WRITES} holds {pair!r}, which is no [address, value] pair")
        address, value = pair
        if not 0 <= address < ADDRESSES or not 0 <= value < VALUES:
            raise ValueError(f"{REGISTER_WRITES} holds [{address}, {value}], outside the register file")
        writes.append((address, value))
    return writes


@cocotb.test()
async def train_on_model(dut):
    from model.link import LinkModel

    model = LinkModel.load(Path(os.environ["HEISS_MODEL"]))
    writes = register_writes(os.environ.get(REGISTER_WRITES, "[]"))
    link = await open_link(dut, model)

    # write the extra registers over the model's own, and log what each reads back
    written = []
    held = []
    for address, value in writes:
        await link.write(address, value)
        held.append(await link.read(address))
        dut._log.info("register %d written %d, reads %d", address, value, held[-1])
        written.append([address, value])

    result = await link.train()
    result["registers_written"] = written
    result["registers_read_back"] = held
    link.stop()

    # hand the codes to the lane
    Path(os.environ["HEISS_CODES"]).write_text(json.dumps(result, indent=1) + "\n")
