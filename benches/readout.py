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

    A higher code raises a, mu and the reading. The gain d(ln a)/d(code) is
    the front end's, and mu moves by mu (1 - mu) of it.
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
