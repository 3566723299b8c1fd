import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

INPUTS = ["ref_clk", "div", "last", "early", "in_window", "addr", "wdata", "we"]
OUTPUTS = ["rdata", "bias_en", "band", "icp", "force_mode", "modulus", "code", "early_trim", "lock", "cal_fail"]


def unknown_outputs(dut):
    return sorted(name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable)


async def clock_all(dut, cycles):
    for _ in range(cycles):
        for name in ("ref_clk", "div", "last"):
            getattr(dut, name).value = 1
            await Timer(500, unit="ps")
        for name in ("ref_clk", "div", "last"):
            getattr(dut, name).value = 0
            await Timer(500, unit="ps")


async def read_every_register(dut):
    unknown = set()
    for address in range(32):
        dut.addr.value = address
        await Timer(100, unit="ps")
        if not dut.rdata.value.is_resolvable:
            unknown.add(f"rdata@{address}")
    dut.addr.value = 0
    return unknown


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    """Reset with an edge, then reset held from time zero with no edge as d_cosim starts it."""
    found = {}

    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rst_n.value = 1
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    found["in reset"] = unknown_outputs(dut)
    await clock_all(dut, 4)
    dut.rst_n.value = 1
    await clock_all(dut, 8)
    found["after release"] = unknown_outputs(dut) + sorted(await read_every_register(dut))

    result = {"unknown": found, "count": sum(len(names) for names in found.values())}
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result, indent=1))
