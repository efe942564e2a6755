"""Training on one corner's model"""

import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_cases import open_link  # noqa: E402


@cocotb.test()
async def train_on_model(dut):
    from model.link import LinkModel

    model = LinkModel.load(Path(os.environ["HEISS_MODEL"]))
    link = await open_link(dut, model)
    result = await link.train()
    link.stop()

    # hand the codes to the lane
    Path(os.environ["HEISS_CODES"]).write_text(json.dumps(result, indent=1) + "\n")
