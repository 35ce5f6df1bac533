#!/usr/bin/env python3
"""Model reading against a transistor reading at code 64."""
import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import inaccuracy  # noqa: E402
import logic  # noqa: E402
import readout  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
READING_BENCH = ROOT / "benches" / "model" / "reading_tb.sv"
MODEL = ROOT / "model" / "begonia_model.sv"
MODEL_FIGURES = ("model_z", "model_x", "model_s", "model_timed_out")
CODE = 64


class BenchError(Exception):
    """A run that gives no agreement figure."""


def corner_params(corner):
    """The model's parameter lines for one corner."""
    path = ROOT / "model" / f"params_{corner}.json"
    try:
        params = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"no model parameters for corner {corner}: {error}") from None
    if params.get("corner") != corner:
        raise BenchError(f"{path.name} holds corner {params.get('corner')}, not {corner}")
    return logic.model_lines(params)


def model_reading(work, corner, temp):
    """Counts of one wake-up reading of the logic around the model."""
    params_file = work / "model_params.txt"
    params_file.write_text(corner_params(corner))
    text = logic.simulate(READING_BENCH, work, extra_sources=[MODEL],
                          plusargs=[f"+model_params={params_file}", f"+temp_c={temp!r}"])
    counts = readout.parse_figures(text, MODEL_FIGURES)
    if counts["model_timed_out"] != 0:
        raise BenchError(f"the model's reading at {temp:g} C timed out")
    return counts


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = readout.corner_temperature()
        constants = readout.load_constants()

        # read the model first, since it takes seconds
        print(f"model: model reading at {corner}, {temp:g} C", flush=True)
        model = model_reading(work, corner, temp)
        model_c = readout.temperature_c(model["model_x"], model["model_s"], constants)

        # then the transistor chain at the same corner and code
        deck = inaccuracy.deck_text(header, netlist, temp)
        chain = inaccuracy.run_reading(work / "chain", deck, CODE, vdd)
        chain_c = readout.temperature_c(chain["x_count"], chain["s_count"], constants)
    except (KeyError, OSError, BenchError, logic.BenchError, inaccuracy.BenchError, readout.ReadoutError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: model Z {model['model_z']:.0f} X {model['model_x']:.0f} S {model['model_s']:.0f}, "
          f"chain Z {chain['z_count']:.0f} X {chain['x_count']:.0f} S {chain['s_count']:.0f}")
    print(f"model_c = {model_c:.4f}")
    print(f"chain_c = {chain_c:.4f}")
    print(f"agreement_c = {model_c - chain_c:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
