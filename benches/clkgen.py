"""Baycif clkgen testbenches"""

import math
import os
import re
import shutil
import subprocess
import time

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/clkgen.sv"
MINUTES = 5

# testbench: (its top module, source files from the project's root, the figures that it prints)
BENCHES = [
    ("clkgen_tb", ["benches/clkgen_tb.sv", "benches/clkgen_tuner.sv", RTL], ["failures", "ready_us"]),
    ("clkgen_reset_tb", ["benches/clkgen_reset_tb.sv", RTL], ["unknown_outputs"]),
]
FIGURES = ["failures", "unknown_outputs", "ready_us"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise measure.MeasureError(f"{name} not found on PATH")
    return path


def figure(text, name):
    """The value of the one line 'name = number' in a testbench's output."""
    lines = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
    if not lines:
        raise measure.MeasureError(f"no line '{name} = ...' in the output")
    if len(lines) > 1:
        raise measure.MeasureError(f"{len(lines)} lines '{name} = ...' in the output, one expected")
    try:
        value = float(lines[0])
    except ValueError:
        raise measure.MeasureError(f"'{name} = {lines[0]}': not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"'{name} = {lines[0]}': not finite")
    return value


def figures(text, names):
    return {name: figure(text, name) for name in names}


def run(command, what, cwd):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"{what} took more than {MINUTES} minutes") from None


def echo(name, text):
    """The output with each line marked, so that its own 'name = value' lines stay its own."""
    for line in text.splitlines():
        print(f"[{name}] {line}", flush=True)


def simulate(directory, top, sources, names):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    compiled = os.path.join(directory, f"{top}.vvp")
    paths = [os.path.join(ROOT, source) for source in sources]
    print(f"clkgen: compiling {top} from {', '.join(sources)}", flush=True)
    done = run([iverilog, "-g2012", "-Wall", "-s", top, "-o", compiled, *paths], f"iverilog of {top}", directory)
    echo(f"iverilog {top}", done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"iverilog failed on {top} (exit {done.returncode})")

    print(f"clkgen: running {top}", flush=True)
    start = time.monotonic()
    done = run([vvp, "-n", compiled], f"vvp of {top}", directory)
    echo(top, done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"vvp failed on {top} (exit {done.returncode})")
    print(f"clkgen: {top} done in {time.monotonic() - start:.1f} s", flush=True)
    try:
        return figures(done.stdout, names)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{top}: {error}") from None


def main(directory):
    found = {}
    for top, sources, names in BENCHES:
        found |= simulate(directory, top, sources, names)
    for name in FIGURES:
        measure.emit(name, found[name])


if __name__ == "__main__":
    measure.main(main)
