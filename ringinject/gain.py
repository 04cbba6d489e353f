"""Gain normalisation arithmetic of the logic"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REGISTERS = ROOT / "rtl" / "ctrl_regs.sv"

# fine codes and window of the gain counts, and the shifts that the FTL takes
GAIN_CODES = (16, 112)
GAIN_CYCLES = 96
SHIFTS = 16


class GainError(ValueError):
    """The logic's gain arithmetic has no answer for these counts"""


def reset_gain_target(path=REGISTERS):
    """GAIN_TARGET as the register block resets it, read from the RTL"""
    path = Path(path)
    if not path.exists():
        raise GainError(f"{path} is missing")
    found = re.findall(r"^\s*gain_target\s*<=\s*(\d+)'d(\d+)\s*;", path.read_text(), re.M)
    if len(found) != 1:
        raise GainError(f"{path} holds {len(found)} reset assignments of gain_target, not 1")
    width, value = (int(number) for number in found[0])
    if not 0 < value < 2 ** width:
        raise GainError(f"gain_target resets to {value}, outside its {width} bits")
    return value


def window_count(frequency_hz, cycles, reference_hz):
    """Whole DCO cycles that the gated counter reads in a window of reference cycles"""
    frequency_hz = float(frequency_hz)
    if not frequency_hz > 0 or frequency_hz == float("inf"):
        raise GainError(f"no count for a frequency of {frequency_hz} Hz")
    return int(frequency_hz * cycles // reference_hz)


def ki_setting(gain_target, ndiv, difference):
    """KI mantissa and shift for the count difference D between fine codes 16 and 112

    KI = GAIN_TARGET N / (4096 D), rounded to a mantissa of 16 to 31 at the smallest shift, as
    the sequencer does it. KI goes as N because the loop gain goes as KI Kfine / f.
    """
    if difference <= 0:
        raise GainError(f"the fine code does not slow the ring (D = {difference})")
    if gain_target <= 0 or ndiv <= 0:
        raise GainError(f"no gain for GAIN_TARGET {gain_target} and N {ndiv}")

    # the numerator saturates at 24 bits, as the logic's product does
    quotient = min(gain_target * ndiv << 4, (1 << 24) - 1) // difference
    for shift in range(SHIFTS):
        mantissa = (quotient + (1 << (15 - shift))) >> (16 - shift)
        if 16 <= mantissa <= 31:
            return mantissa, shift
    raise GainError(f"no mantissa of 16 to 31 for D = {difference}")
