"""Calibration engine in closed loop with the stage model, run by cocotb in Icarus."""

import csv
import logging
import os
from dataclasses import dataclass

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from boorza import calibration
from boorza.calibration_bench import WINDOWS_VARIABLE, read_windows
from boorza.model import StageModel, StageParameters

STEP_MV = StageParameters().trim_step_mv
FULL_SCALE_MV = 400.0
SEED = 2024
REPORTED_FAILURES = 20
TRACE = "codes.csv"

log = logging.getLogger("cocotb.calibration")


@dataclass(frozen=True)
class Case:
    name: str
    force_high_mv: float
    force_low_mv: float
    windows: int
    deadline: int


CASES = (
    Case("upper +50 mV", 50.0, 0.0, 16, 10),
    Case("upper -50 mV", -50.0, 0.0, 16, 10),
    Case("lower +50 mV", 0.0, 50.0, 16, 10),
    Case("lower -50 mV", 0.0, -50.0, 16, 10),
    Case("upper -50 mV, lower +50 mV", -50.0, 50.0, 16, 10),
    Case("upper +100 mV", 100.0, 0.0, 20, 12),
    Case("upper -100 mV", -100.0, 0.0, 20, 12),
    Case("lower +100 mV", 0.0, 100.0, 20, 12),
    Case("lower -100 mV", 0.0, -100.0, 20, 12),
)

# the single +-50 mV cases, with the stage's own output timing
TIMED_CASES = CASES[:4]
TIMED_SEED = 3024


def cancelling_code(side, force_mv):
    """Trim code nearest to cancelling a forced threshold offset, and whether it lies on a rail."""
    # A positive code raises the upper threshold but lowers the lower one.
    wanted = -force_mv / STEP_MV if side == "high" else force_mv / STEP_MV
    code = int(np.floor(wanted + 0.5))
    clamped = calibration.clamp(code)
    return clamped, clamped != code


class Checks:
    def __init__(self):
        self.count = 0
        self.failures = 0

    def expect(self, condition, message):
        self.count += 1
        if not condition:
            self.failures += 1
            if self.failures <= REPORTED_FAILURES:
                log.warning("check failed: %s", message)


def read_code(signal, checks, what):
    value = signal.value
    checks.expect(value.is_resolvable, f"{what} is {value}")
    return value.to_signed() if value.is_resolvable else 0


class Tracker:
    """Convergence of one comparator's code toward the code that cancels its forced offset."""

    def __init__(self, case, side, force_mv, checks):
        self.case, self.side, self.checks = case, side, checks
        self.target, self.on_rail = cancelling_code(side, force_mv)
        self.forced = force_mv != 0.0
        self.reached = None

    def after_window(self, window, code):
        label = f"{self.case.name}, trim_{self.side} after window {window}"
        if not self.forced:
            self.checks.expect(abs(code - self.target) <= 1, f"{label} is {code}, left {self.target}")
            return

        if self.reached is None and code == self.target:
            self.reached = window
        if self.reached is None:
            self.checks.expect(window < self.case.deadline, f"{label} is {code}, not yet at {self.target}")
        elif self.on_rail:
            self.checks.expect(code == self.target, f"{label} is {code}, left the rail {self.target}")
        else:
            # a balanced code may dither by one step
            self.checks.expect(abs(code - self.target) <= 1, f"{label} is {code}, strayed from {self.target}")

    def finish(self):
        if self.forced:
            self.checks.expect(self.reached is not None and self.reached <= self.case.deadline,
                               f"{self.case.name}, trim_{self.side} reached {self.target} "
                               f"at window {self.reached}, deadline {self.case.deadline}")


def drive(dut, d, fh, fl):
    dut.dh.value = int(d == 1)
    dut.dl.value = int(d == -1)
    dut.fh.value = int(fh)
    dut.fl.value = int(fl)


async def reset(dut):
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    drive(dut, 0, False, False)
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


def start_case(dut, case, seed, checks):
    """Window length, stage model, input source and convergence trackers of one case."""
    model = StageModel(force_high_mv=case.force_high_mv, force_low_mv=case.force_low_mv)
    trackers = {"high": Tracker(case, "high", case.force_high_mv, checks),
                "low": Tracker(case, "low", case.force_low_mv, checks)}
    return 2 ** int(dut.WINDOW_LOG2.value), model, np.random.default_rng(seed), trackers


async def run_case(dut, case, seed, checks, trace):
    window_length, model, rng, trackers = start_case(dut, case, seed, checks)

    await reset(dut)
    code_high = read_code(dut.trim_high, checks, f"{case.name}, trim_high after reset")
    code_low = read_code(dut.trim_low, checks, f"{case.name}, trim_low after reset")
    checks.expect(code_high == 0 and code_low == 0,
                  f"{case.name}, codes after reset are {code_high}, {code_low}")

    # The stage gives a conversion's flags one clock after its code, so each drive pairs this
    # conversion's code with the flags of the one before, and the engine counts that pair.
    codes, pairs, previous = [], [], None
    last = case.windows * window_length
    for conversion in range(last + 1):
        # The DUT takes the inputs driven here at the next rising edge, so the codes read at a
        # falling edge are the ones that the model's comparators use for this conversion.
        if conversion:
            await FallingEdge(dut.clk)
            code_high = read_code(dut.trim_high, checks, f"{case.name}, trim_high")
            code_low = read_code(dut.trim_low, checks, f"{case.name}, trim_low")

        if conversion and conversion % window_length == 0:
            window = conversion // window_length
            start_high, start_low = codes[0]
            d, fh, fl = (np.array(column) for column in zip(*pairs))
            expected = calibration.window_step(start_high, start_low, d, fh, fl)
            checks.expect((code_high, code_low) == expected,
                          f"{case.name}, window {window}: codes {code_high}, {code_low}, "
                          f"reference {expected[0]}, {expected[1]}")
            for code, start in ((code_high, start_high), (code_low, start_low)):
                checks.expect(abs(code - start) <= 1,
                              f"{case.name}, window {window}: code went from {start} to {code}")
            trace.append((case.name, window, code_high, code_low))
            trackers["high"].after_window(window, code_high)
            trackers["low"].after_window(window, code_low)
            codes, pairs = [], []
        elif codes:
            checks.expect((code_high, code_low) == codes[-1],
                          f"{case.name}, conversion {conversion}: codes moved inside a window")

        if conversion < last:
            vin = rng.uniform(-FULL_SCALE_MV, FULL_SCALE_MV)
            d, _, fh, fl = model.convert(vin, code_high, code_low)
            before_fh, before_fl = (previous[1], previous[2]) if previous else (False, False)
            drive(dut, d, before_fh, before_fl)
            codes.append((code_high, code_low))
            if previous:
                pairs.append(previous)
            previous = (d, bool(fh), bool(fl))

    for tracker in trackers.values():
        tracker.finish()
    log.info("%s: trim_high %d, trim_low %d after %d windows",
             case.name, code_high, code_low, case.windows)


async def set_later(signal, value, delay_ps):
    await Timer(delay_ps, unit="ps")
    signal.value = value


def pulse(signal, window_ns):
    start, stop = (round(edge * 1000) for edge in window_ns)
    cocotb.start_soon(set_later(signal, 1, start))
    cocotb.start_soon(set_later(signal, 0, stop))


async def run_timed_case(dut, case, seed, checks, windows):
    """One case with each output high only inside its window after the sampling edge, as the stage drives it."""
    window_length, model, rng, trackers = start_case(dut, case, seed, checks)

    await reset(dut)
    last = case.windows * window_length
    for conversion in range(last + 1):
        # each falling edge samples a conversion, with the codes the engine holds then
        if conversion:
            await FallingEdge(dut.clk)
        code_high = read_code(dut.trim_high, checks, f"{case.name}, trim_high")
        code_low = read_code(dut.trim_low, checks, f"{case.name}, trim_low")

        if conversion and conversion % window_length == 0:
            window = conversion // window_length
            trackers["high"].after_window(window, code_high)
            trackers["low"].after_window(window, code_low)

        if conversion < last:
            vin = rng.uniform(-FULL_SCALE_MV, FULL_SCALE_MV)
            d, _, fh, fl = model.convert(vin, code_high, code_low)
            for signal, high, window_ns in ((dut.dh, d == 1, windows["code_ns"]),
                                            (dut.dl, d == -1, windows["code_ns"]),
                                            (dut.fh, fh, windows["flags_ns"]),
                                            (dut.fl, fl, windows["flags_ns"])):
                if high:
                    pulse(signal, window_ns)

    for tracker in trackers.values():
        tracker.finish()
    log.info("%s: trim_high %d, trim_low %d after %d windows with the stage's timing",
             case.name, code_high, code_low, case.windows)

    # the last pulses end before the next case resets the engine
    await Timer(round(max(windows["code_ns"][1], windows["flags_ns"][1]) * 1000) + 1, unit="ps")


@cocotb.test()
async def stage_timing(dut):
    period_ns, windows = read_windows(os.environ[WINDOWS_VARIABLE])
    checks = Checks()
    dut.rst_n.value = 0
    drive(dut, 0, False, False)
    # high first, so each falling edge is a sampling edge and the engine takes its inputs half a period later
    Clock(dut.clk, period_ns, unit="ns").start()

    for index, case in enumerate(TIMED_CASES):
        await run_timed_case(dut, case, TIMED_SEED + index, checks, windows)

    log.info("timed bench result: checks=%d failures=%d", checks.count, checks.failures)
    assert checks.failures == 0, f"{checks.failures} of {checks.count} checks failed"


@cocotb.test()
async def closed_loop(dut):
    checks = Checks()
    trace = []
    dut.rst_n.value = 0
    drive(dut, 0, False, False)
    Clock(dut.clk, 10, unit="ns").start()

    for index, case in enumerate(CASES):
        await run_case(dut, case, SEED + index, checks, trace)

    # codes after each window, for the datasheet's convergence plot
    with open(TRACE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("case", "window", "trim_high", "trim_low"))
        writer.writerows(trace)

    log.info("engine bench result: checks=%d failures=%d", checks.count, checks.failures)
    assert checks.failures == 0, f"{checks.failures} of {checks.count} checks failed"
