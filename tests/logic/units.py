import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from model import trim

async def tick(clock, period_ps=4000):
    clock.value = 1
    await Timer(period_ps // 2, unit="ps")
    clock.value = 0
    await Timer(period_ps // 2, unit="ps")


async def reset(dut, clock):
    clock.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    await tick(clock)


# (low, high, n_int, frac, shape, tilt): a straight line, bent ones, the lock point beyond either
# tap, the largest shape and tilt, a falling pair, a flat pair, a lock point far outside the taps and
# the largest counts
PAIRS = [
    (1482, 1590, 8, 0, 0, 0), (1482, 1590, 8, 0, 41, -12), (1482, 1590, 8, 0, 42, 60),
    (1570, 1694, 6, 26214, 41, -12), (1651, 1783, 9, 39322, 42, -128), (1485, 1625, 7, 65535, 127, 127),
    (1590, 1482, 8, 0, 41, -12), (1536, 1536, 8, 0, 41, -12), (1500, 1501, 6, 0, 255, 0),
    (4095, 4095, 15, 65535, 255, -128), (1, 4095, 1, 0, 0, 0), (0, 4095, 15, 65535, 128, 127),
]


async def trim_once(dut, low, high, n_int, frac, shape, tilt):
    dut.low_count.value = low
    dut.high_count.value = high
    dut.n_int.value = n_int
    dut.frac.value = frac
    dut.shape.value = shape
    dut.tilt.value = tilt & 0xFF
    dut.start.value = 1
    await tick(dut.clk)
    dut.start.value = 0
    for _ in range(60):
        await tick(dut.clk)
        if int(dut.done.value):
            return int(dut.quotient.value), int(dut.code.value)
    raise AssertionError("no done")


@cocotb.test()
async def icp_trim_relation(dut):
    """The pump code and the quotient floor(k_f 2^26) from two counts against model.trim, integer for integer."""
    dut.start.value = 0
    dut.c0.value = trim.ICP_C0
    dut.k0.value = trim.ICP_K0
    await reset(dut, dut.clk)
    draw = random.Random(7)
    drawn = []
    for _ in range(300):
        n_int = draw.randint(6, 9)
        centre = draw.uniform(1350, 1950)
        slope = draw.uniform(-8, 180)
        drawn.append((round(centre - slope / 2), round(centre + slope / 2), n_int, draw.randrange(65536),
                      draw.randrange(256), draw.randrange(-128, 128)))
    for values in PAIRS + drawn:
        quotient, code = await trim_once(dut, *values)
        wanted = trim.quotient(*values)
        assert quotient == wanted, (values, quotient, wanted)
        assert code == trim.code(wanted), (values, code, trim.code(wanted))


@cocotb.test()
async def band_search_count(dut):
    """div at 4000/3766 and 4000/5334 of ref reads within one of 136 and 96 over 128 cycles, twelve times that over 1536."""
    dut.start.value = 0
    dut.long_count.value = 0
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    dut.div.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    Clock(dut.ref_clk, 4000, unit="ps").start()
    await Timer(777, unit="ps")

    for div_period in (3766, 5334):
        divider = Clock(dut.div, div_period, unit="ps")
        divider.start()
        for long_count in (0, 1):
            length = 1536 if long_count else 128
            wanted = length * 4000 / div_period
            await RisingEdge(dut.ref_clk)
            while int(dut.busy.value):
                await RisingEdge(dut.ref_clk)
            dut.start.value = 1
            dut.long_count.value = long_count
            await RisingEdge(dut.ref_clk)
            dut.start.value = 0
            for _ in range(length + 64):
                await RisingEdge(dut.ref_clk)
                await Timer(1, unit="ps")
                if int(dut.done.value):
                    break
            else:
                raise AssertionError("no count")
            assert abs(int(dut.count.value) - wanted) <= 1, (div_period, length, int(dut.count.value), wanted)
        divider.stop()


@cocotb.test()
async def lock_detect_counts(dut):
    """Lock after 256 consecutive hits, held through 3 misses in 16, lost on the fourth."""
    dut.enable.value = 1
    dut.in_window.value = 1
    await reset(dut, dut.clk)
    for cycle in range(300):
        if cycle == 100:
            dut.in_window.value = 0
        if cycle == 101:
            dut.in_window.value = 1
        await tick(dut.clk)
        if cycle < 101 + 256:
            assert int(dut.locked.value) == 0, cycle
    for _ in range(100):
        await tick(dut.clk)
    assert int(dut.locked.value) == 1

    pattern = [0, 1, 1, 0, 1, 1, 1, 0] + [1] * 20
    for value in pattern:
        dut.in_window.value = value
        await tick(dut.clk)
    assert int(dut.locked.value) == 1, "three misses in sixteen dropped lock"

    for value in [0, 1, 0, 1, 0, 1, 0, 1, 1, 1]:
        dut.in_window.value = value
        await tick(dut.clk)
    assert int(dut.locked.value) == 0, "four misses in sixteen kept lock"


@cocotb.test()
async def frac_accum_dither(dut):
    """Near an integer the dithered accumulator keeps sum(modulus - n_int) + (q - D) equal to k F."""
    for n_int, frac, offset, toggling in ((8, 1, 0, True), (7, 1023, 0, False), (8, 65535, 16384, True), (6, 64513, 16384, False)):
        dut.n_int.value = n_int
        dut.frac.value = frac
        dut.gain.value = 300
        dut.coarse_step.value = 33
        await reset(dut, dut.clk)
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        total = 0
        toggles = 0
        shifted = int(dut.shifted.value)
        last_regressor = None
        for k in range(1, 201):
            await tick(dut.clk)
            modulus = int(dut.modulus.value)
            assert 6 <= modulus <= 10 and abs(modulus - n_int) <= 2, (n_int, frac, k, modulus)
            total += modulus - n_int

            delay = (shifted * 300 + 32768) >> 16
            coarse = min(delay // 33, 15)
            assert int(dut.code.value) == 64 * coarse + min(delay - 33 * coarse, 63), (n_int, frac, k, delay)
            assert int(dut.regressor.value) == (shifted >= 32768), (n_int, frac, k)

            shifted = int(dut.shifted.value)
            assert 0 <= shifted < 5 * 16384, (n_int, frac, k, shifted)
            assert total * 65536 + shifted - offset == k * frac, (n_int, frac, k, total, shifted)

            regressor = int(dut.regressor.value)
            toggles += last_regressor is not None and regressor != last_regressor
            last_regressor = regressor
        if toggling:
            assert toggles >= 190, (n_int, frac, toggles)
