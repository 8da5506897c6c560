# ------------------------------------------------------------------------------
# simulation.py    cocotb entry for one logic case
# ------------------------------------------------------------------------------

import json
import os

import cocotb
import numpy as np

from logic import cases
from model.zloop import Params


@cocotb.test()
async def case(dut):
    spec = json.loads(os.environ["LOGIC_CASE"])
    params = Params.from_json(spec["params"])
    function = cases.CASES[spec["case"]]
    result = await function(dut, params, spec["seed"], **spec["options"])

    arrays = result.arrays()
    times = {"t_enable": None, "t_wake": None, "t_locked": None}
    times.update(result.times())
    np.savez(spec["output"], checks=json.dumps(result.checks), times=json.dumps(times), **arrays)
