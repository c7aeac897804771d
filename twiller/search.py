# ----------------------------------------------------------------------
# search.py  trim DAC offsets and the successive-approximation search
# ----------------------------------------------------------------------
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

BITS     = 7
CODES    = 1 << BITS
MID_CODE = 1 << (BITS - 1)

# ---- sequencer timing in clock cycles --------------------------------
# fire is set on the edge that ends count 14, so it is high in the last
# open cycle alone, and the latch fires 11 cycles after the loop opens.
SYNC_CYCLES    = 2
SETTLE_CYCLES  = 16
CLOSED_CYCLES  = 4
OPEN_CYCLES    = 12
FIRE_CYCLES    = 1
BIT_CYCLES     = CLOSED_CYCLES + OPEN_CYCLES
FIRST_BIT_EDGE = SYNC_CYCLES + SETTLE_CYCLES
DONE_EDGE      = FIRST_BIT_EDGE + BITS * BIT_CYCLES
TAIL_CYCLES    = 4


class Outputs(NamedTuple):
    trim: int
    loop_open: int
    fire: int
    done: int


@dataclass(frozen=True)
class Search:
    code: int
    decisions: tuple
    residual_mv: float
    sequence: tuple


# ---- trim DAC --------------------------------------------------------
def bit_weights(unit_mv, unit_errors=None):
    """Weight of each bit in mV, the sum of its 2**b units."""
    if not np.isfinite(unit_mv) or unit_mv <= 0:
        raise ValueError(f"unit_mv must be a positive number, not {unit_mv}")
    if unit_errors is None:
        unit_errors = [np.zeros(1 << bit) for bit in range(BITS)]
    if len(unit_errors) != BITS:
        raise ValueError(f"unit_errors needs {BITS} arrays, one per bit, not {len(unit_errors)}")

    weights = np.empty(BITS)
    for bit, errors in enumerate(unit_errors):
        errors = np.asarray(errors, dtype=float)
        if errors.shape != (1 << bit,) or not np.all(np.isfinite(errors)):
            raise ValueError(f"bit {bit} needs {1 << bit} finite unit errors")
        weights[bit] = np.sum(unit_mv * (1 + errors))
    return weights


def dac_offsets(untrimmed_mv, unit_mv, unit_errors=None):
    """Output offset v(out) - v(ref) in mV in unity gain at every code.

    A set bit steers its units to the side that lowers the output, a clear
    bit to the other side, so the offset falls as the code rises.
    """
    if not np.isfinite(untrimmed_mv):
        raise ValueError(f"untrimmed_mv must be finite, not {untrimmed_mv}")
    weights = bit_weights(unit_mv, unit_errors)

    codes = np.arange(CODES)
    bits_set = (codes[:, None] >> np.arange(BITS)) & 1
    steering = np.where(bits_set, 1.0, -1.0)
    level = -steering @ weights
    return untrimmed_mv + level - level[MID_CODE]


# ---- latch -----------------------------------------------------------
def latch(offset_mv, open_gain=150.0, latch_offset_mv=0.0):
    """comp after the open phase: high while the output is above ref."""
    return open_gain * offset_mv > latch_offset_mv


# ---- search ----------------------------------------------------------
def checked_offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (CODES,):
        raise ValueError(f"offsets needs {CODES} values, one per code, not shape {offsets.shape}")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets holds a value that is not finite")
    return offsets


def outputs_after_edge(edge, trials, code):
    """Outputs after rising edge `edge`, counted from 1 after rst_n rises."""
    if edge < FIRST_BIT_EDGE:
        return Outputs(MID_CODE, 0, 0, 0)
    if edge >= DONE_EDGE:
        return Outputs(code, 0, 0, 1)

    bit_index, count = divmod(edge - FIRST_BIT_EDGE, BIT_CYCLES)
    loop_open = int(count >= CLOSED_CYCLES)
    fire = int(count >= BIT_CYCLES - FIRE_CYCLES)
    return Outputs(trials[bit_index], loop_open, fire, 0)


def search(offsets, open_gain=150.0, latch_offset_mv=0.0):
    """The trim search as trim_sar runs it, MSB first from code 64."""
    offsets = checked_offsets(offsets)

    code = MID_CODE
    trials = []
    decisions = []
    for bit in reversed(range(BITS)):
        trials.append(code)
        comp = bool(latch(offsets[code], open_gain, latch_offset_mv))
        decisions.append(comp)
        if not comp:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)

    sequence = tuple(outputs_after_edge(edge, trials, code) for edge in range(1, DONE_EDGE + TAIL_CYCLES + 1))
    return Search(code, tuple(decisions), float(offsets[code]), sequence)
