#!/usr/bin/env python3
# gm/ID tables from ngspice

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.62, -20),
    "ff_hot": ("ff", 1.98, 85),
    "ff_lowv": ("ff", 1.62, 85),
}

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}

LENGTHS = (0.5, 1, 2, 4, 8)
TARGETS = (6, 8, 10, 12, 15)
WIDTH = 5.0
STEP = 0.005
RUNS_AT_ONCE = 2
DIFFUSION = 0.29

# Store SI units and PMOS magnitudes
COLUMNS = ("vgs", "id_per_um", "gm_id", "vdsat", "vt", "ft", "gm_gds")
QUANTITIES = ("id", "gm", "gds", "vdsat", "vth", "cgg")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERRORS = re.compile(r"^\s*(error|fatal)\b|undefined parameter|cannot compute substitute|"
                    r"timestep too small|simulation\(s\) aborted|unable to open|no such command|"
                    r"is not a valid .* line", re.I | re.M)


class TableError(ValueError):
    pass


def length_name(length):
    return f"{length:g}"


def table_path(out, corner, device, length):
    return Path(out, corner, f"{device}_L{length_name(length)}.csv")


def header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root, "sky130A/libs.tech/combined")
    process = CORNERS[corner][0]
    files = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", f"corners/{process}.spice"]
    for name in files:
        if not (kit / name).is_file():
            raise RuntimeError(f"model file {kit / name} is missing")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f'.include "{kit / name}"' for name in files]
    return lines


def probe(index, device, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]"


def deck(corner, device):
    _, vdd, temp = CORNERS[corner]
    sign = 1 if DEVICES[device] == "n" else -1
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    lines = [f"* gm/ID sweep of {device} at {corner}", *header(corner), f".temp {temp}",
             "vg g 0 0", f"vd d 0 {sign * vdd / 2:g}"]

    # Place one device per length
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    vectors = [probe(index, device, quantity) for index in range(len(LENGTHS)) for quantity in QUANTITIES]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "save " + " ".join(vectors),
              f"dc vg 0 {sign * vdd:g} {sign * STEP:g}",
              "wrdata sweep.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    rows = Path(path).read_text().split("\n")
    names = rows[0].split()
    data = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    if not data or any(len(row) != len(names) for row in data):
        raise TableError(f"{path}: no data or ragged rows")
    return names, data


def tables_from_sweep(names, data, device):
    tables = {}
    for index, length in enumerate(LENGTHS):
        columns = [names.index(probe(index, device, quantity)) for quantity in QUANTITIES]
        rows = []
        for row in data:
            current, gm, gds, vdsat, vth, cgg = (abs(row[column]) for column in columns)
            if current <= 0 or gds <= 0 or cgg <= 0:
                continue
            rows.append({"vgs": abs(row[0]), "id_per_um": current / WIDTH, "gm_id": gm / current,
                         "vdsat": vdsat, "vt": vth, "ft": gm / (2 * math.pi * cgg), "gm_gds": gm / gds})
        tables[length] = rows
    return tables


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" for name in COLUMNS])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        names = next(reader, None)
        if names is None or tuple(name.strip() for name in names) != COLUMNS:
            raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
        table = {name: [] for name in COLUMNS}
        for number, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
            try:
                values = [float(word) for word in row]
            except ValueError:
                raise TableError(f"{path}:{number}: not a number in {row}") from None
            if not all(map(math.isfinite, values)):
                raise TableError(f"{path}:{number}: value is not finite")
            for name, value in zip(COLUMNS, values):
                table[name].append(value)
    if not table["vgs"]:
        raise TableError(f"{path}: table is empty")
    if any(later <= earlier for earlier, later in zip(table["vgs"], table["vgs"][1:])):
        raise TableError(f"{path}: vgs does not rise monotonically")
    return table


def at_gm_id(table, target):
    """Interpolates every column at gm/ID = target on the branch above the gm/ID peak; None if out of reach."""
    gm_id = table["gm_id"]
    peak = max(range(len(gm_id)), key=gm_id.__getitem__)
    for index in range(peak, len(gm_id) - 1):
        high, low = gm_id[index], gm_id[index + 1]
        if high >= target >= low and high > low:
            fraction = (high - target) / (high - low)
            return {name: values[index] + fraction * (values[index + 1] - values[index])
                    for name, values in table.items()}
    return None


def run_ngspice(out, corner, device):
    folder = Path(out, corner, "runs", device)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.txt").unlink(missing_ok=True)
    (folder / "sweep.sp").write_text(deck(corner, device))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "sweep.log").write_text(log)
    problems = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if done.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed for {device} at {corner} (exit {done.returncode}): "
                           f"{'; '.join(problems[:3])}; see {folder / 'sweep.log'}")
    names, data = read_sweep(folder / "sweep.txt")
    tables = tables_from_sweep(names, data, device)
    for length, rows in tables.items():
        if len(rows) < 10:
            raise TableError(f"{device} L={length_name(length)} at {corner}: only {len(rows)} usable points")
        write_table(table_path(out, corner, device, length), rows)
    return time.monotonic() - started


def summary(out):
    lines = [f"gm/ID tables, W = {WIDTH:g} um, VDS = VDD/2, source and bulk at 0 (PMOS values are magnitudes)", ""]
    missing = []
    for corner, (process, vdd, temp) in CORNERS.items():
        lines.append(f"{corner}: {process}, {vdd:g} V, {temp:g} C")
        for device in DEVICES:
            lines.append(f"  sky130_fd_pr__{device}")
            lines.append(f"    {'L um':>5} {'gm/ID':>6} {'ID uA/um':>9} {'VGS V':>7} {'VDSAT V':>8} {'fT MHz':>8} "
                         f"{'gm/gds':>7}")
            for length in LENGTHS:
                table = read_table(table_path(out, corner, device, length))
                for target in TARGETS:
                    point = at_gm_id(table, target)
                    if point is None:
                        missing.append(f"{corner} {device} L={length_name(length)} gm/ID={target}")
                        lines.append(f"    {length_name(length):>5} {target:>6} {'out of reach':>9}")
                        continue
                    lines.append(f"    {length_name(length):>5} {target:>6} {point['id_per_um'] * 1e6:9.3f} "
                                 f"{point['vgs']:7.3f} {point['vdsat']:8.3f} {point['ft'] / 1e6:8.1f} "
                                 f"{point['gm_gds']:7.1f}")
        lines.append("")
    Path(out, "summary.txt").write_text("\n".join(lines))
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID tables of the SKY130 1.8 V devices with ngspice.")
    parser.add_argument("--out", default="build/gmid", help="output folder (default: build/gmid)")
    options = parser.parse_args(argv)

    # Run two ngspice processes at a time
    jobs = [(corner, device) for corner in CORNERS for device in DEVICES]
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {pool.submit(run_ngspice, options.out, corner, device): (corner, device) for corner, device in jobs}
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            corner, device = futures[future]
            try:
                seconds = future.result()
            except Exception as error:
                failures.append(str(error))
                print(f"[{count}/{len(jobs)}] {corner} {device}: FAILED: {error}", flush=True)
            else:
                print(f"[{count}/{len(jobs)}] {corner} {device}: {len(LENGTHS)} tables in {seconds:.1f} s", flush=True)
    if failures:
        print(f"gmid: {len(failures)} of {len(jobs)} runs failed", file=sys.stderr)
        return 1

    # Summarise at the target gm/ID values
    try:
        missing = summary(options.out)
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: wrote {Path(options.out, 'summary.txt')}", flush=True)
    if missing:
        print(f"gmid: {len(missing)} points out of reach, first {missing[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
