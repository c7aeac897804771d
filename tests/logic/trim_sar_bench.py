# ----------------------------------------------------------------------
# trim_sar_bench.py  cocotb bench of trim_sar against the model
# ----------------------------------------------------------------------
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from twiller import search

PERIOD_NS    = 1000
RESULTS      = Path("logic_results.txt")
OUTPUTS      = ("trim", "loop_open", "fire", "done")
RESET_VALUES = search.Outputs(search.MID_CODE, 0, 0, 0)
SHOWN_MISSES = 5

# ---- case draw -------------------------------------------------------
UNTRIMMED_MV   = 30.0
UNIT_MV        = (0.15, 0.19)
UNIT_SIGMA     = 0.03
LATCH_SIGMA_MV = 0.5


def draw_cases(count, seed):
    """Offset tables and latch offsets, one per case."""
    rng = np.random.default_rng(seed)
    cases = []
    for _ in range(count):
        untrimmed_mv = rng.uniform(-UNTRIMMED_MV, UNTRIMMED_MV)
        unit_mv = rng.uniform(*UNIT_MV)
        unit_errors = [rng.normal(0.0, UNIT_SIGMA, 1 << bit) for bit in range(search.BITS)]
        latch_offset_mv = rng.normal(0.0, LATCH_SIGMA_MV)
        cases.append((search.dac_offsets(untrimmed_mv, unit_mv, unit_errors), latch_offset_mv))
    return cases


def record(**counts):
    with RESULTS.open("a") as results:
        for name, count in counts.items():
            results.write(f"{name} = {count}\n")


# ---- sampling --------------------------------------------------------
def read(signal):
    """An output's value as an int, or its text when a bit is x or z."""
    value = signal.value
    return int(value) if value.is_resolvable else str(value)


def sample(dut):
    return search.Outputs(*(read(getattr(dut, name)) for name in OUTPUTS))


# ---- reset test ------------------------------------------------------
class ResetCheck:
    """Collects the outputs found unknown, off their reset value during
    reset, or leaving it before the first clock edge after reset."""

    def __init__(self, dut):
        self.dut = dut
        self.checks = 0
        self.bad = set()

    def known(self, scenario):
        self.checks += 1
        for name, value in zip(OUTPUTS, sample(self.dut)):
            if isinstance(value, str):
                self.bad.add((scenario, name))
                self.dut._log.error("%s: %s is %s", scenario, name, value)

    def at_reset(self, scenario):
        self.known(scenario)
        for name, value, reset in zip(OUTPUTS, sample(self.dut), RESET_VALUES):
            if value != reset:
                self.bad.add((scenario, name))
                self.dut._log.error("%s: %s is %s, reset value %s", scenario, name, value, reset)

    async def reset(self, scenario, cycles=3):
        """Asserts rst_n and checks the outputs while it is held."""
        self.dut.rst_n.value = 0
        await Timer(1, "ns")
        self.at_reset(scenario)
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)
            self.at_reset(scenario)

    async def release(self, scenario, clock_running=True):
        """Releases rst_n between edges and watches until the next rising edge."""
        self.dut.rst_n.value = 1
        await Timer(1, "ns")
        self.at_reset(scenario)

        end = RisingEdge(self.dut.clk) if clock_running else Timer(5 * PERIOD_NS, "ns")
        changes = [getattr(self.dut, name).value_change for name in OUTPUTS]
        fired = await First(end, *changes)
        if fired is not end:
            name = OUTPUTS[changes.index(fired)]
            self.bad.add((scenario, name))
            self.dut._log.error("%s: %s left its reset value before the first edge", scenario, name)


async def run_cycles(dut, cycles, comp=0):
    dut.comp.value = comp
    for _ in range(cycles):
        await FallingEdge(dut.clk)


@cocotb.test()
async def reset_outputs(dut):
    check = ResetCheck(dut)
    clock = Clock(dut.clk, PERIOD_NS, unit="ns")
    dut.comp.value = 0

    # power-up with the clock running
    dut.rst_n.value = 0
    clock.start(start_high=False)
    await check.reset("power-up", cycles=4)
    await RisingEdge(dut.clk)
    await Timer(PERIOD_NS // 4, "ns")
    await check.release("power-up")
    for _ in range(search.DONE_EDGE + search.TAIL_CYCLES):
        await FallingEdge(dut.clk)
        check.known("power-up run")

    # reset after done
    await RisingEdge(dut.clk)
    await Timer(PERIOD_NS // 4, "ns")
    await check.reset("after done")
    await check.release("after done")

    # reset with fire high in the third bit
    await run_cycles(dut, search.FIRST_BIT_EDGE + 2 * search.BIT_CYCLES + 14, comp=1)
    await RisingEdge(dut.clk)
    await Timer(PERIOD_NS // 4, "ns")
    await check.reset("mid-search")
    await check.release("mid-search")

    # reset and release with the clock stopped
    await run_cycles(dut, search.FIRST_BIT_EDGE + search.BIT_CYCLES + 14, comp=1)
    await RisingEdge(dut.clk)
    clock.stop()
    await Timer(PERIOD_NS // 4, "ns")
    await check.reset("clock stopped", cycles=0)
    await Timer(2 * PERIOD_NS, "ns")
    check.at_reset("clock stopped")
    await check.release("clock stopped", clock_running=False)
    clock.start(start_high=False)
    for _ in range(search.FIRST_BIT_EDGE):
        await FallingEdge(dut.clk)
        check.known("clock stopped run")

    clock.stop()
    record(reset_checks=check.checks, unknown_outputs=len(check.bad))
    assert not check.bad, f"{len(check.bad)} outputs unknown or off reset: {sorted(check.bad)}"


# ---- search against the model ----------------------------------------
async def run_search(dut, offsets, latch_offset_mv, cycles):
    """Resets, releases and answers comp for the current code each cycle."""
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.comp.value = int(search.latch(offsets[search.MID_CODE], latch_offset_mv=latch_offset_mv))

    rows = []
    for _ in range(cycles):
        await FallingEdge(dut.clk)
        row = sample(dut)
        rows.append(row)
        if isinstance(row.trim, int):
            dut.comp.value = int(search.latch(offsets[row.trim], latch_offset_mv=latch_offset_mv))
    return tuple(rows)


def first_difference(expected, observed):
    for edge, (want, got) in enumerate(zip(expected, observed), start=1):
        if want != got:
            return edge, want, got
    raise ValueError("the sequences are equal")


@cocotb.test()
async def search_against_model(dut):
    count = int(os.environ["LOGIC_CASES"])
    cases = draw_cases(count, int(os.environ["LOGIC_SEED"]))
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    await FallingEdge(dut.clk)

    failures = 0
    for index, (offsets, latch_offset_mv) in enumerate(cases):
        expected = search.search(offsets, latch_offset_mv=latch_offset_mv)
        observed = await run_search(dut, offsets, latch_offset_mv, len(expected.sequence))
        if observed == expected.sequence:
            continue
        failures += 1
        if failures <= SHOWN_MISSES:
            edge, want, got = first_difference(expected.sequence, observed)
            dut._log.error("case %d: after edge %d expected %s, got %s", index, edge, want, got)

    record(cases=count, failures=failures)
    assert failures == 0, f"{failures} of {count} cases differ from the model"
