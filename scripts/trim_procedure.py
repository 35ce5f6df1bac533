#!/usr/bin/env python3
"""Production trim of begonia-therm at 27 C.

The tester holds the part at a known temperature, writes the expected mu to
expected[15:0] as mu x 2^16, raises cal and waits for cal_done. The logic's
search then holds the trim code on trim[6:0], and the tester stores it for the
host to drive onto trim_in. A check reading with the stored code follows.
"""
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONSTANTS = ROOT / "benches" / "constants.json"
CODES = 128
MU_SCALE = 1 << 16


class TrimError(Exception):
    """A trim that did not end with a stored, checked code."""


@dataclass
class TrimResult:
    code: int
    reading_c: float
    error_c: float


def expected_word(temp_c, a_c, b_c):
    """expected[15:0] for a part held at temp_c, from T = A mu + B."""
    mu = (temp_c - b_c) / a_c
    word = round(mu * MU_SCALE)
    if not 0 < word < MU_SCALE:
        raise TrimError(f"mu {mu:.5f} at {temp_c} C lies outside the expected word")
    return word


def reading_c(x, s, a_c, b_c):
    """Temperature of one reading from its X and S counts."""
    if s <= 0:
        raise TrimError(f"S = {s} gives no reading")
    return a_c * (s + x) / (2 * s) + b_c


def trim(part, temp_c, a_c, b_c, limit_c, cycles=4000):
    """Run the search on a part and check it with one reading.

    part provides write_expected(word), pulse_cal(), cal_done() -> bool,
    trim() -> int, clock(cycles), reading(code) -> (x, s), as the tester's
    driver does.
    """
    part.write_expected(expected_word(temp_c, a_c, b_c))
    part.pulse_cal()
    for _ in range(cycles):
        if part.cal_done():
            break
        part.clock(1)
    else:
        raise TrimError(f"cal_done did not rise within {cycles} clk cycles")
    code = part.trim()
    if not 0 <= code < CODES:
        raise TrimError(f"trim reads {code}, outside the DAC")
    x, s = part.reading(code)
    value = reading_c(x, s, a_c, b_c)
    error = value - temp_c
    if abs(error) > limit_c:
        raise TrimError(f"the check reading at code {code} is {error:+.2f} C off")
    return TrimResult(code, value, error)


def main():
    parser = argparse.ArgumentParser(description="expected[15:0] for the trim temperature")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature of the part in C")
    args = parser.parse_args()
    constants = json.loads(CONSTANTS.read_text())
    try:
        word = expected_word(args.temp, constants["a_c"], constants["b_c"])
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim: expected[15:0] = {word} (0x{word:04x}) at {args.temp:g} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
