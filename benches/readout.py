"""Counts to temperature."""
import json
import math
import os
import re
from pathlib import Path

CONSTANTS = Path(__file__).with_name("constants.json")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReadoutError(Exception):
    """A reading that cannot be turned into a figure."""


def parse_figures(text, names):
    """Return {name: value} for each name printed as 'name = number' in text."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReadoutError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ReadoutError(f"{match.group(1)} is not finite: {match.group(2)!r}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReadoutError("missing from the log: " + ", ".join(missing))
    return found


def load_constants(path=CONSTANTS):
    """Return the fitted constants, checking that each is present."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReadoutError(f"no constants file {path}") from None
    except json.JSONDecodeError as error:
        raise ReadoutError(f"constants file {path} is garbled: {error}") from None
    for key in ("a_c", "b_c", "trim_gain_per_code"):
        if not isinstance(data.get(key), (int, float)):
            raise ReadoutError(f"constants file {path} has no number {key}")
    return data


def ratio_mu(x_count, s_count):
    """mu = (S + X) / (2 S)."""
    if s_count <= 0:
        raise ReadoutError(f"S count {s_count} is not positive")
    return (s_count + x_count) / (2.0 * s_count)


def check_offset_count(z_count, n_offset):
    """Fail unless the logic's Z equals floor(N) measured from the waveforms.

    A counter that saw two edges on every rise of p0 would still give the
    right mu, so the count of the offset alone is checked.
    """
    if not 1.0 <= n_offset < 100.0:
        raise ReadoutError(f"offset injection N = {n_offset} is out of range")
    if int(z_count) != math.floor(n_offset):
        raise ReadoutError(f"Z = {z_count:g} but floor(N) = {math.floor(n_offset)} (N = {n_offset:.3f})")


def temperature_c(x_count, s_count, constants):
    """T = A mu + B."""
    return constants["a_c"] * ratio_mu(x_count, s_count) + constants["b_c"]


def resolution_c(s_count, constants):
    """Temperature step for one code of X, A / (2 S)."""
    if s_count <= 0:
        raise ReadoutError(f"S count {s_count} is not positive")
    return constants["a_c"] / (2.0 * s_count)


def trim_code(error_c, x_count, s_count, constants, code=64):
    """Trim code that cancels a reading error measured at one temperature.

    The formula assumes a linear DAC, in which each code step moves ln a by
    the front end's mean gain, and mu by mu (1 - mu) of that. The bits weigh
    within a few tenths of a step of 2^k at 27 C, so the code returned lies
    near the one that the logic's search would find, but is not that search.
    """
    mu = ratio_mu(x_count, s_count)
    step_c = constants["a_c"] * mu * (1.0 - mu) * constants["trim_gain_per_code"]
    if step_c <= 0:
        raise ReadoutError(f"trim step {step_c} C a code is not positive")
    return max(0, min(127, round(code - error_c / step_c)))


def corner_temperature():
    """Temperature of the run, from signoff's environment."""
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise ReadoutError("SIGNOFF_TEMP is not set")
    return float(value)


STEP_COUNT = 44


def step_codes(figures, count=STEP_COUNT, prefix="x_step_"):
    """X codes of a step sweep, in order, each checked to be a whole code."""
    codes = []
    for index in range(1, count + 1):
        name = f"{prefix}{index}"
        if name not in figures:
            raise ReadoutError(f"missing from the log: {name}")
        value = figures[name]
        if abs(value - round(value)) > 0.1:
            raise ReadoutError(f"{name} = {value} is not a whole code")
        codes.append(int(round(value)))
    return codes


def step_analysis(codes, per_lsb=4, span=5):
    """Reversals, missing codes and the width of code 0 of a sweep in 1/per_lsb LSB steps.

    Each of the per_lsb interleaved sequences is a sweep in one-LSB steps at
    its own offset, and a reversal is a code lower than the one before it in
    that sequence. A code within +-span that no step produced is missing.
    """
    if len(codes) < 2 * per_lsb:
        raise ReadoutError(f"a sweep of {len(codes)} steps is too short")
    reversals = 0
    for offset in range(per_lsb):
        sequence = codes[offset::per_lsb]
        reversals += sum(1 for before, after in zip(sequence, sequence[1:]) if after < before)
    seen = set(codes)
    missing = [code for code in range(-span, span + 1) if code not in seen]
    return {
        "reversals": reversals,
        "missing_codes": len(missing),
        "code0_width_lsb": codes.count(0) / per_lsb,
    }
