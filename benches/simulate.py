"""Baycif command testbench runs"""

import os
import re
import shutil
import subprocess

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ngspice goes on after many errors, so its log is read as well as its exit code.
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"no such vector|unable to open|could not find|cannot read|too (few|many) parameters|"
                   r"undefined parameter|is not a valid", re.I)


class SimulationError(measure.MeasureError):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimulationError(f"{name} is not set; run this testbench through signoff")
    return value


def run(deck, directory, log_name):
    """Run one deck in the run folder, with $ROOT and $SIGNOFF_DIR set for its includes."""
    environment = dict(os.environ, ROOT=ROOT, SIGNOFF_DIR=os.path.abspath(directory))
    log_path = os.path.join(directory, log_name)
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", os.path.join(ROOT, deck)], cwd=directory, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SimulationError(f"ngspice could not start: {error}") from None
    with open(log_path, errors="replace") as log:
        text = log.read()
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        shown = "; ".join(line.strip() for line in errors[:3]) or "no error line"
        raise SimulationError(f"{deck} failed (exit {done.returncode}): {shown}; see {log_path}")
    return text


def compile_clkgen(directory):
    """clkgen compiled by Icarus into the run folder, and the d_cosim model card that loads it."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise SimulationError("iverilog is not on the PATH")
    target = os.path.join(os.path.abspath(directory), "clkgen.vvp")
    done = subprocess.run([compiler, "-g2012", "-o", target, os.path.join(ROOT, "rtl", "clkgen.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed on rtl/clkgen.sv: {done.stderr.strip()}")
    with open(os.path.join(directory, "clkgen_model.spice"), "w") as handle:
        handle.write(f'.model clkgen d_cosim simulation="ivlng" sim_args=["{target}"]\n')
