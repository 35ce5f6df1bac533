#!/usr/bin/env python3
"""Post scripts: counts printed by a deck to degrees."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402


def reading(figures, constants):
    if figures["done_seen"] != 1 or figures["timeout_seen"] != 0:
        raise readout.ReadoutError("the reading did not complete")
    value = readout.temperature_c(figures["x_count"], figures["s_count"], constants)
    yield "reading_c", value
    yield "error_c", value - readout.corner_temperature()
    yield "resolution_c", readout.resolution_c(figures["s_count"], constants)


def supply(figures, constants):
    if figures["done_high"] != 1 or figures["timeout_seen"] != 0:
        raise readout.ReadoutError("the second reading did not complete")
    low = readout.temperature_c(figures["x_low"], figures["s_low"], constants)
    high = readout.temperature_c(figures["x_high"], figures["s_high"], constants)
    yield "reading_low_c", low
    yield "reading_high_c", high
    yield "shift_c", high - low


def first(figures, constants):
    if figures["done_late"] != 1 or figures["timeout_seen"] != 0:
        raise readout.ReadoutError("the later reading did not complete")
    early = readout.temperature_c(figures["x_first"], figures["s_first"], constants)
    late = readout.temperature_c(figures["x_late"], figures["s_late"], constants)
    yield "first_c", early
    yield "settled_c", late
    yield "error_c", early - late


def steps(figures, constants):
    result = readout.step_analysis(readout.step_codes(figures))
    yield "reversals", result["reversals"]
    yield "missing_codes", result["missing_codes"]
    yield "code0_width_lsb", result["code0_width_lsb"]


BENCHES = {
    "reading": (reading, ("done_seen", "timeout_seen", "x_count", "s_count")),
    "supply": (supply, ("done_high", "timeout_seen", "x_low", "s_low", "x_high", "s_high")),
    "first": (first, ("done_late", "timeout_seen", "x_first", "s_first", "x_late", "s_late")),
    "steps": (steps, tuple(f"x_step_{index}" for index in range(1, 51))),
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print("usage: post.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    convert, names = BENCHES[sys.argv[1]]
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = readout.parse_figures(log.read_text(), names)
        lines = [f"{name} = {value:.4f}" for name, value in convert(figures, readout.load_constants())]
    except (OSError, readout.ReadoutError) as error:
        print(f"post {sys.argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
