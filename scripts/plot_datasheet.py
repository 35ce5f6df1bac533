#!/usr/bin/env python3
"""Datasheet plots from a sign-off run and the front end's bench logs.

Writes doc/plots/reading_error.png from the values table of a `signoff run` or
`signoff sim`, doc/plots/trim_dac.png from frontend_tb logs at 27 C, and
doc/plots/logic_layout.png from the flow's routed-layout image.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "plots"
BITS = (1, 2, 4, 8, 16, 32, 64)

# temperature of each corner where a row gives none (the specification's corners)
OWN_TEMP = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0}


def reading_errors(values):
    """(corner, temperature, error) of every reading row in a values table."""
    points = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in ("reading_typical", "reading_corners"):
                continue
            found = re.match(r"^(\S+)(?: temp=(\S+))?$", row["where"])
            if not found or (found.group(2) is None and found.group(1) not in OWN_TEMP):
                raise ValueError(f"unreadable place {row['where']!r}")
            corner = found.group(1)
            temp = float(found.group(2)) if found.group(2) else OWN_TEMP[corner]
            points[(corner, temp)] = float(row["value"])
    if not points:
        raise ValueError(f"{values} holds no reading rows")
    return points


def plot_reading_errors(points, source):
    """Reading error against temperature, one line a corner."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in sorted({corner for corner, _ in points}):
        temps = sorted(temp for name, temp in points if name == corner)
        axes.plot(temps, [points[(corner, temp)] for temp in temps], "o-", label=corner)
    axes.axhspan(-2, 2, color="0.9", label="typical limit")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Reading error at code 64 (C)")
    axes.set_title(f"Untrimmed reading error, {source}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "reading_error.png")
    plt.close(figure)


def dac_gains(log_text):
    """a at code 0 and at each single bit from one frontend_tb log."""
    gains = {}
    for code, value in re.findall(r"^x_a_code(\d+) = (\S+)$", log_text, flags=re.MULTILINE):
        gains[int(code)] = float(value)
    missing = [code for code in (0, *BITS) if code not in gains]
    if missing:
        raise ValueError(f"the log gives no a at codes {missing}")
    return gains


def dac_curve(gains):
    """a at every code, built from the single-bit weights, which add."""
    base = gains[0]
    return [base + sum(gains[bit] - base for bit in BITS if code & bit) for code in range(128)]


def plot_dac(curves, source):
    """a against the trim code at each corner, relative to code 64."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, curve in sorted(curves.items()):
        axes.plot(range(128), [100 * (value / curve[64] - 1) for value in curve], label=corner, linewidth=1)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("a against code 64 (%)")
    axes.set_title(f"Trim DAC at 27 C, {source}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "trim_dac.png")
    plt.close(figure)


def plot_layout(image, source):
    """The routed logic, scaled down."""
    picture = plt.imread(image)
    figure, axes = plt.subplots(figsize=(3.2, 3.4), dpi=100)
    axes.imshow(picture[::3, ::3])
    axes.set_axis_off()
    axes.set_title(f"Logic after routing, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "logic_layout.png")
    plt.close(figure)

    # keep the committed picture small
    Image.open(OUT / "logic_layout.png").convert("RGB").quantize(32).save(OUT / "logic_layout.png", optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", type=Path, help="values.csv of a sign-off run")
    parser.add_argument("--frontend", nargs="*", default=[], help="CORNER=LOG of frontend_tb at 27 C")
    parser.add_argument("--layout", type=Path, help="image of the routed logic from the flow")
    parser.add_argument("--source", required=True, help="run that made the figures, for the titles")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        if args.values:
            print(f"plot: reading errors from {args.values}")
            plot_reading_errors(reading_errors(args.values), args.source)
        if args.frontend:
            curves = {}
            for item in args.frontend:
                corner, log = item.split("=", 1)
                print(f"plot: trim DAC at {corner} from {log}")
                curves[corner] = dac_curve(dac_gains(Path(log).read_text()))
            plot_dac(curves, args.source)
        if args.layout:
            print(f"plot: layout from {args.layout}")
            plot_layout(args.layout, args.source)
    except (OSError, ValueError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
