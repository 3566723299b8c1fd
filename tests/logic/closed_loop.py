import heapq
import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from model.plant import Plant, PlantParameters

REGISTERS = {
    "run": 0, "channel": 1, "fraction": 2, "gain_preset": 3, "coarse_preset": 4,
    "icp_preset": 5, "trim_preset": 6, "icp_c0": 7, "icp_k0": 8, "half_window": 9,
    "bias_time": 10, "acquire_time": 11, "lms_time": 12, "lock_time": 13, "lms_rates": 14,
    "lms_gear": 15, "settle_time": 16, "band_preset": 17, "force_time": 18, "shape": 19, "tilt": 20, "status": 24,
    "band_status": 25, "gain_status": 26, "coarse_status": 27, "low_count": 28, "high_count": 29,
}

RESET_CYCLES = 8
WINDOW_DELAY = 60e-12
DIV_WIDTH = 1e-9
LAST_WIDTH = 0.5e-9


class UnknownOutput(AssertionError):
    pass


def read(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise UnknownOutput(f"{name} is unknown: {value}")
    return int(value)


class ClosedLoop:
    """The logic top in Icarus with its loops closed around model.plant.Plant.

    Events run in time order: reference edges, div edges from the plant, the DTC's last and
    feedback edges, and a tri-state phase detector that pairs the first waiting reference
    edge with the first waiting feedback edge."""

    def __init__(self, dut, parameters, n_int, frac, seed, writes=(), control=1, second_band_writes=()):
        self.dut = dut
        self.p = parameters
        self.plant = Plant(parameters)
        self.n_int = n_int
        self.frac = frac
        self.period = 1 / parameters.f_ref
        self.ref_phase = random.Random(seed).uniform(0.2, 0.8) * self.period
        self.writes = [("channel", n_int), ("fraction", frac), *writes, ("run", control)]
        self.second_band_writes = list(second_band_writes)
        self.second_band = 0
        self.heap = []
        self.order = 0
        self.now_ps = 0
        self.ref_index = 0
        self.ref_waiting = None
        self.fb_waiting = None
        self.modulus = None
        self.errors = []
        self.moduli = set()
        self.codes = []
        self.lock_times = []
        self.loss_times = []
        self.locked = 0
        self.cal_fail = 0
        self.states = []
        self.release = None
        self.fail_time = None
        self.hooks = []
        self.started = False
        self.start_outputs = []
        self.start_states = set()
        self.updates = []

    def push(self, time, kind, data=None):
        heapq.heappush(self.heap, (time, self.order, kind, data))
        self.order += 1

    def outputs(self):
        dut = self.dut
        self.plant.band = read(dut.band, "band")
        self.plant.icp_code = read(dut.icp, "icp")
        self.plant.force = read(dut.force_mode, "force_mode")
        self.plant.early_trim = read(dut.early_trim, "early_trim")

    def status(self, name):
        return read(getattr(self.dut.registers, name), name)

    async def run(self, stop_time, stop_when=None):
        dut = self.dut
        for name in ("ref_clk", "div", "last", "early", "in_window", "we"):
            getattr(dut, name).value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        self.now_ps = 1

        self.push(self.ref_phase, "ref")
        self.outputs()
        self.modulus = read(dut.modulus, "modulus")
        self.push(self.plant.next_div_edge(self.modulus), "div")

        while self.heap:
            time, _, kind, data = heapq.heappop(self.heap)
            if time > stop_time:
                break
            ps = round(time * 1e12)
            if ps > self.now_ps:
                await Timer(ps - self.now_ps, unit="ps")
                self.now_ps = ps
            getattr(self, "on_" + kind)(time, data)
            if kind == "ref" and stop_when is not None and stop_when(self, time):
                break
        return self

    def on_ref(self, time, data):
        dut = self.dut
        dut.ref_clk.value = 1
        self.push(time + self.period / 2, "ref_fall")
        self.push(self.ref_phase + (self.ref_index + 1) * self.period, "ref")
        self.ref_index += 1

        if self.fb_waiting is not None:
            self.compare(time, self.fb_waiting)
            self.fb_waiting = None
        elif self.ref_waiting is None:
            self.ref_waiting = time

        locked = read(dut.lock, "lock")
        if locked and not self.locked:
            self.lock_times.append(time)
        if self.locked and not locked:
            self.loss_times.append(time)
        self.locked = locked
        if read(dut.control.second, "second") and not self.second_band:
            self.writes.extend(self.second_band_writes)
            self.second_band = 1
        cal_fail = read(dut.cal_fail, "cal_fail")
        if cal_fail and not self.cal_fail:
            self.fail_time = time
        self.cal_fail = cal_fail
        if self.ref_index % 32 == 0:
            self.states.append((
                time,
                read(dut.control.state, "state"),
                read(dut.calibration.weight, "weight") / 256,
                read(dut.calibration.coarse_step, "coarse_step"),
                read(dut.calibration.fine_gear, "fine_gear"),
            ))
        for hook in list(self.hooks):
            hook(self, time)

    def on_ref_fall(self, time, data):
        dut = self.dut
        dut.ref_clk.value = 0
        state = read(dut.control.state, "state")
        self.started = self.started or state != 0
        if self.started:
            self.start_states.add(state)
            self.start_outputs.append(
                (read(dut.band, "band"), read(dut.icp, "icp"), read(dut.force_mode, "force_mode"))
            )
        if self.ref_index == RESET_CYCLES:
            dut.rst_n.value = 1
            self.release = time
        elif self.ref_index > RESET_CYCLES + 1:
            if self.writes:
                name, value = self.writes.pop(0)
                dut.addr.value = REGISTERS[name]
                dut.wdata.value = value
                dut.we.value = 1
            else:
                dut.we.value = 0

    def on_div(self, time, data):
        dut = self.dut
        dut.div.value = 1
        self.outputs()
        code = read(dut.code, "code")
        self.codes.append(code)
        t_fb = self.plant.feedback_edge(time, code)
        self.push(t_fb, "fb")
        self.push(self.plant.last_edge(time, code), "last")
        self.push(time + DIV_WIDTH, "div_fall")
        self.modulus = read(dut.modulus, "modulus")
        if self.plant.force == 0:
            self.moduli.add(self.modulus)

    def on_div_fall(self, time, data):
        self.dut.div.value = 0

    def on_last(self, time, data):
        # a pulse that starts while the last one is still high is no edge
        edge = not read(self.dut.last, "last")
        updating = edge and bool(read(self.dut.accumulate_rst_n, "accumulate_rst_n"))
        self.dut.last.value = 1
        self.push(time + LAST_WIDTH, "last_fall", updating)

    def on_last_fall(self, time, updating):
        self.dut.last.value = 0
        if updating and len(self.updates) < 64:
            self.updates.append((read(self.dut.modulus, "modulus"), read(self.dut.code, "code")))

    def on_fb(self, time, data):
        if self.ref_waiting is not None:
            self.compare(self.ref_waiting, time)
            self.ref_waiting = None
        elif self.fb_waiting is None:
            self.fb_waiting = time
        self.push(self.plant.next_div_edge(self.modulus), "div")

    def compare(self, t_ref, t_fb):
        early, in_window = self.plant.compare(t_ref, t_fb)
        self.errors.append((t_ref, t_fb - t_ref))
        self.push(self.plant.early_ready(t_fb), "early", early)
        self.push(max(t_ref, t_fb) + WINDOW_DELAY, "window", in_window)

    def on_early(self, time, value):
        self.dut.early.value = value

    def on_window(self, time, value):
        self.dut.in_window.value = value

    def summary(self):
        release = self.release or 0.0
        first_lock = self.lock_times[0] if self.lock_times else None
        tail = [error for t, error in self.errors if first_lock is not None and t > first_lock]
        tail = tail[-256:]
        rms = (sum(e * e for e in tail) / len(tail)) ** 0.5 if tail else None
        return {
            "lock_time_us": (first_lock - release) * 1e6 if first_lock is not None else None,
            "lock_times_us": [(t - release) * 1e6 for t in self.lock_times],
            "loss_times_us": [(t - release) * 1e6 for t in self.loss_times],
            "locked": self.locked,
            "cal_fail": self.cal_fail,
            "cause": (self.status("cause")),
            "state": self.status("state"),
            "band": read(self.dut.band, "band"),
            "icp_code": read(self.dut.icp, "icp"),
            "gain": read(self.dut.calibration.gain, "gain"),
            "weight": read(self.dut.calibration.weight, "weight") / 256,
            "coarse_step": read(self.dut.calibration.coarse_step, "coarse_step"),
            "early_trim": read(self.dut.early_trim, "early_trim"),
            "settled": read(self.dut.calibration.settled, "settled"),
            "low_count": self.status("low_count"),
            "high_count": self.status("high_count"),
            "second_band": self.second_band,
            "force_time": self.status("force_time"),
            "moduli": sorted(self.moduli),
            "max_code": max(self.codes) if self.codes else 0,
            "rms_error_ps": rms * 1e12 if rms is not None else None,
            "mean_error_ps": sum(tail) / len(tail) * 1e12 if tail else None,
            "states": [(round((t - release) * 1e6, 3), *rest) for t, *rest in self.states],
            "end_us": (self.now_ps * 1e-12 - release) * 1e6,
            "fail_time_us": (self.fail_time - release) * 1e6 if self.fail_time is not None else None,
            "start_states": sorted(self.start_states),
            "start_outputs": self.start_outputs[:64],
            "start_outputs_held": all(values == self.start_outputs[0] for values in self.start_outputs),
            "updates": self.updates,
        }


def phase_jump(at_lock_us, jump):
    """After lock plus at_lock_us, move every later reference edge by jump seconds."""
    def hook(loop, time):
        if loop.lock_times and time > loop.lock_times[0] + at_lock_us * 1e-6:
            loop.ref_phase += jump
            loop.heap = [event for event in loop.heap if event[2] != "ref"]
            heapq.heapify(loop.heap)
            loop.push(loop.ref_phase + loop.ref_index * loop.period, "ref")
            loop.hooks.remove(hook)
            loop.jump_time = time
    return hook


@cocotb.test()
async def closed_loop(dut):
    case = json.loads(Path(os.environ["LOGIC_CASE"]).read_text())
    parameters = PlantParameters(**case["plant"])
    loop = ClosedLoop(
        dut, parameters, case["n_int"], case["frac"], case.get("seed", 1), case.get("writes", []), case.get("control", 1),
        case.get("second_band_writes", []),
    )
    if case.get("phase_jump_ps"):
        loop.hooks.append(phase_jump(case["phase_jump_after_us"], case["phase_jump_ps"] * 1e-12))

    after_lock = case.get("after_lock_us", 2.0) * 1e-6
    relocks = case.get("locks", 1)

    def stop_when(loop, time):
        if loop.cal_fail:
            return True
        return len(loop.lock_times) >= relocks and time > loop.lock_times[-1] + after_lock

    await loop.run(case["stop_us"] * 1e-6, stop_when)
    result = loop.summary()
    result["jump_us"] = (getattr(loop, "jump_time", None) - loop.release) * 1e6 if hasattr(loop, "jump_time") else None
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result, indent=1))
