"""Compile and run one SystemVerilog bench in Icarus for the tests."""
import subprocess
from pathlib import Path


def run_bench(sources, bench, workdir, timeout=300):
    """Build the bench with its sources and return what it printed."""
    compiled = Path(workdir) / "bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(compiled), *map(str, sources), str(bench)]
    print("building:", " ".join(command))
    built = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr
    print("running:", compiled)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stderr
    print(result.stdout[-2000:])
    return result.stdout
