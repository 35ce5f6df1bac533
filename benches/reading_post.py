#!/usr/bin/env python3
"""Reading bench: counts to degrees."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402

COUNTS = ("done_seen", "timeout_seen", "z_count", "x_count", "s_count")


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        counts = readout.parse_figures(log.read_text(), COUNTS)
        if counts["done_seen"] != 1 or counts["timeout_seen"] != 0:
            raise readout.ReadoutError("the reading did not complete")
        constants = readout.load_constants()
        temp = readout.corner_temperature()
        reading = readout.temperature_c(counts["x_count"], counts["s_count"], constants)
        resolution = readout.resolution_c(counts["s_count"], constants)
    except (OSError, readout.ReadoutError) as error:
        print(f"reading_post: {error}", file=sys.stderr)
        return 1
    print(f"reading_c = {reading:.4f}")
    print(f"error_c = {reading - temp:.4f}")
    print(f"resolution_c = {resolution:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
