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
    if figures["window_failures"] != 0:
        raise readout.ReadoutError("a window of the reading was not found in the waveforms")
    readout.check_offset_count(figures["z_count"], figures["n_offset"])
    value = readout.temperature_c(figures["x_count"], figures["s_count"], constants)
    yield "reading_c", value
    yield "error_c", value - readout.corner_temperature()
    yield "resolution_c", readout.resolution_c(figures["s_count"], constants)
    yield "reading_unrounded_c", readout.temperature_c(figures["x_unrounded"], figures["s_unrounded"], constants)


def reading_pair(figures, constants, done, early, late):
    """Temperatures of two readings in one run, and the later one less the earlier."""
    if figures[done] != 1 or figures["timeout_seen"] != 0:
        raise readout.ReadoutError("the second reading did not complete")
    first_c = readout.temperature_c(figures[f"x_{early}"], figures[f"s_{early}"], constants)
    second_c = readout.temperature_c(figures[f"x_{late}"], figures[f"s_{late}"], constants)
    return first_c, second_c


def supply(figures, constants):
    low, high = reading_pair(figures, constants, "done_high", "low", "high")
    yield "reading_low_c", low
    yield "reading_high_c", high
    yield "shift_c", high - low


def first(figures, constants):
    early, late = reading_pair(figures, constants, "done_late", "first", "late")
    yield "first_c", early
    yield "settled_c", late
    yield "error_c", early - late


def steps(figures, constants):
    result = readout.step_analysis(readout.step_codes(figures))
    yield "reversals", result["reversals"]
    yield "missing_codes", result["missing_codes"]
    yield "code0_width_lsb", result["code0_width_lsb"]


BENCHES = {
    "reading": (reading, ("done_seen", "timeout_seen", "z_count", "x_count", "s_count", "n_offset",
                          "x_unrounded", "s_unrounded", "window_failures")),
    "supply": (supply, ("done_high", "timeout_seen", "x_low", "s_low", "x_high", "s_high")),
    "first": (first, ("done_late", "timeout_seen", "x_first", "s_first", "x_late", "s_late")),
    "steps": (steps, tuple(f"x_step_{index}" for index in range(1, readout.STEP_COUNT + 1))),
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
