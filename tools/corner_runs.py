"""Corner runs of signoff sim"""

import csv
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class RunError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    at: str = ""
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    missed: set = field(default_factory=set)
    netlist: str = ""
    failure: str = ""
    seconds: float = 0.0
    output: str = ""


def load_rows(config):
    """Spec rows of a configuration and its includes, listed by figure, since rows may share one."""
    rows = {}
    pending = [ROOT / config]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise RunError(f"{path}: missing")
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
        include = settings.get("include", [])
        pending.extend(ROOT / name for name in ([include] if isinstance(include, str) else include))
        for row in settings.get("spec", []):
            rows.setdefault(row["figure"], []).append(row)
    return rows


def limit_text(rows):
    if not rows:
        return "no row"
    texts = []
    for row in rows:
        parts = []
        if "min" in row:
            parts.append(f"at least {row['min']:g}")
        if "max" in row:
            parts.append(f"at most {row['max']:g}")
        texts.append(" and ".join(parts) + (f" {row['unit']}" if row.get("unit") else ""))
    return "; ".join(texts)


def parse_run(run, text, out):
    """Figures, rows and netlist of one finished run, or its failure."""
    run.output = text
    at = re.escape(f" {run.at}") if run.at else ""
    figure_line = re.compile(rf"^{re.escape(run.bench)} {re.escape(run.corner)}( mismatch)?{at}: (.*)$", re.M)
    lines = figure_line.findall(text)
    if not lines:
        last = [line.strip() for line in text.splitlines() if line.strip()]
        raise RunError("signoff printed no figure line" + (f" ({last[-1]})" if last else ""))
    for _, body in lines:
        for item in body.strip().split(", "):
            figure = re.fullmatch(r"(\w+)=([^\s,][^,]*)", item)
            if figure is None:
                raise RunError(body.strip())
            run.figures[figure.group(1)] = figure.group(2)
    run.missed = set(re.findall(r"^row (\S+), missed", text, re.M))
    unmeasured = re.findall(r"^row (\S+), not measured", text, re.M)
    if unmeasured:
        raise RunError(f"row {', '.join(unmeasured)} not measured")

    # take the row values and the netlist from the run's own table
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise RunError(f"{values.relative_to(ROOT)}: missing")
    with open(values, newline="") as handle:
        for entry in csv.DictReader(handle):
            run.rows[entry["row"]] = entry
    netlists = {entry["netlist"] for entry in run.rows.values()}
    summary = re.search(r"^Not a sign-off\. (\w+) of ", text, re.M)
    if summary:
        netlists.add(summary.group(1).lower())
    if len(netlists) != 1:
        raise RunError(f"netlist not known ({', '.join(sorted(netlists)) or 'none named'})")
    run.netlist = netlists.pop()


def simulate(config, bench, corner, out_root, signoff="signoff", samples=None, cores=1, at=""):
    """Run signoff sim for one bench at one corner, with at as NAME=VALUE, and parse what it printed."""
    run = Run(bench, corner, at=at)
    out = ROOT / out_root / f"{bench}.{corner}"
    command = [signoff, "sim", config, bench, "--corner", corner, "-j", str(cores), "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    if at:
        command += ["--at", at]
    print(f"start: {' '.join(command[1:])}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    text = result.stdout + result.stderr
    try:
        parse_run(run, text, out)
    except RunError as error:
        run.failure = str(error)
    # A missed row is the only reason for a non-zero exit that leaves the figures standing.
    if result.returncode != 0 and not run.failure and not run.missed:
        run.failure = f"signoff exited with {result.returncode}"
    state = f"failed, {run.failure}" if run.failure else "done"
    print(f"{bench} at {corner}: {state} in {run.seconds:.0f} s", flush=True)
    return run


def simulate_all(jobs, parallel=2, **options):
    """Every (config, bench, corner) job, at most parallel at a time, in order."""
    with ThreadPoolExecutor(parallel) as pool:
        futures = [pool.submit(simulate, config, bench, corner, **options) for config, bench, corner in jobs]
    return [future.result() for future in futures]


def rst_table(header, rows):
    """A grid table in reStructuredText."""
    widths = [max(len(str(line[index])) for line in [header] + rows) for index in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = "+" + "+".join("=" * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    text = [rule, line(header), head]
    for cells in rows:
        text += [line(cells), rule]
    return "\n".join(text)
