"""Baycif datasheet curves and tables"""

import argparse
import math
import subprocess
import sys
import time

import numpy as np

from corner_runs import ROOT, simulate_all
from datasheet_table import (TableError, corners_section, grid_table, layout_section, load_config, number,
                             paragraph, replace_section, spec_section)
from plot_response import load_response

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

FILTER = "signoff/baycif.toml"
DRAWN = "signoff/integrator1.toml"
CURVES = "mk/datasheet.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT_ROOT = "build/datasheet"
DOC = "doc/datasheet.rst"
GENERATOR = "tools/datasheet.py (make datasheet)"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:olive", "ff_cold": "tab:purple",
           "ff_hot": "tab:red"}
LINES = {"tt": "-", "ss_cold": "--", "ss_hot": "-.", "ff_cold": (0, (5, 1, 1, 1, 1, 1)), "ff_hot": ":"}
NOISE_SPOTS = (10e3, 100e3, 1e6, 2e6)


class DatasheetError(Exception):
    pass


def run_name(config, bench, corner):
    return f"signoff sim {config} {bench} --corner {corner}"


def tone_label(khz):
    return f"{khz / 1e3:g} MHz" if khz >= 1e3 else f"{khz:g} kHz"


def run_folder(bench, corner):
    return ROOT / OUT_ROOT / f"{bench}.{corner}" / "spec" / bench / corner


# sign-off runs that the tables read

def signoff_run(config, signoff, cores):
    command = [signoff, "run", config, "-j", str(cores)]
    log = ROOT / OUT_ROOT / f"signoff.{config.split('/')[-1].removesuffix('.toml')}.log"
    print(f"datasheet: {' '.join(command[1:])}, log in {log.relative_to(ROOT)}", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    verdict = lines[-1] if lines else "no output"
    print(f"datasheet: {verdict} ({(time.monotonic() - start) / 60:.1f} min)", flush=True)

    # A failed row still leaves its report for the table, but a run that could not be read leaves none.
    if result.returncode not in (0, 1) or not verdict.startswith("SIGNOFF"):
        raise DatasheetError(f"{' '.join(command)} exited with {result.returncode}: {verdict}")
    return result.returncode == 0


# simulations behind the curves

def simulations(signoff, parallel):
    jobs = [(FILTER, "tune", corner) for corner in CORNERS]
    jobs += [(CURVES, "tuning_curve", corner) for corner in CORNERS]
    jobs += [(FILTER, "noise", "tt"), (CURVES, "thd_sweep", "tt")]
    runs = simulate_all(jobs, parallel=parallel, out_root=OUT_ROOT, signoff=signoff)
    failed = [f"{run.bench} at {run.corner}: {run.failure}" for run in runs if run.failure]
    if failed:
        raise DatasheetError("simulations failed: " + "; ".join(failed))
    return {(run.bench, run.corner): run for run in runs}


def printed(runs, bench, corner, name):
    text = runs[(bench, corner)].figures.get(name)
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{bench} at {corner} printed no number for {name} ({text!r})") from None


def tuned_row():
    """Limits of the tuned -3 dB frequency, from the filter's locked row."""
    rows = {row["name"]: row for row in load_config(FILTER).rows}
    if "tuned_f3db" not in rows:
        raise DatasheetError(f"{FILTER} has no row tuned_f3db")
    return rows["tuned_f3db"]


def is_tuned(cutoff_mhz, row):
    """Whether a search ended inside the tuned_f3db row, so that its vc is a tuned one."""
    return row.get("min", -math.inf) <= cutoff_mhz <= row.get("max", math.inf)


def check_corners():
    """The curves must cover every corner of the filter's configuration."""
    corners = load_config(FILTER).corners
    if corners != CORNERS:
        raise DatasheetError(f"{FILTER} has the corners {', '.join(corners)}, the datasheet {', '.join(CORNERS)}")


# curve data

def supplies():
    supply = {corner["name"]: corner["vdd"] for corner in load_config(FILTER).settings}
    missing = [corner for corner in CORNERS if corner not in supply]
    if missing:
        raise DatasheetError(f"no supply for {', '.join(missing)}")
    return supply


def response(corner):
    # plot_response stops with SystemExit on a bad file, so turn that into an error here.
    try:
        return load_response(run_folder("tune", corner) / "response.txt")
    except SystemExit as error:
        raise DatasheetError(str(error)) from None


def tuning_curve(corner):
    path = run_folder("tuning_curve", corner) / "tuning_curve.txt"
    columns = measure.read_wrdata(path)
    control = measure.increasing_scale(measure.column(columns, "vc", path), str(path))
    cutoff = measure.finite(measure.column(columns, "cutoff", path), str(path))
    if np.any(cutoff <= 0):
        raise DatasheetError(f"{path}: a -3 dB frequency is not positive")
    return control, cutoff


def noise_density(corner="tt"):
    """Output noise density over the DC transimpedance, as the noise row refers it."""
    folder = run_folder("noise", corner)
    spectrum = measure.read_wrdata(folder / "noise_spectrum.txt")
    freq = measure.increasing_scale(measure.column(spectrum, "frequency", "noise_spectrum.txt").real,
                                    "noise_spectrum.txt")
    density = measure.finite(measure.column(spectrum, "onoise_spectrum", "noise_spectrum.txt").real,
                             "noise_spectrum.txt")
    gain = abs(measure.transimpedance(folder / "noise_zdc.txt"))
    return freq, density / gain


def distortion_table(corner="tt"):
    """Peak input, output and THD of each tone of the sweep."""
    path = run_folder("thd_sweep", corner) / "thd_sweep.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["tone_khz", "peak_ua", "output_mv", "thd_db"]:
        raise DatasheetError(f"{path}: not a distortion table")
    tones = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        try:
            tone, peak, output, thd = (float(field) for field in fields)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: not four numbers") from None
        tones.setdefault(tone, []).append((peak, output, thd))
    if not tones or any(len(points) < 2 for points in tones.values()):
        raise DatasheetError(f"{path}: fewer than two amplitudes for a tone")
    return {tone: sorted(points) for tone, points in tones.items()}


# plots

def axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    chart, axis = plt.subplots(figsize=(6, 4), dpi=100)
    return plt, chart, axis


def save(plt, chart, axis, path):
    axis.grid(True, which="both", linewidth=0.3)
    chart.tight_layout()
    chart.savefig(ROOT / path)
    plt.close(chart)
    print(f"datasheet: wrote {path}", flush=True)


def plot_response(runs, path):
    row = tuned_row()
    plt, chart, axis = axes()
    for corner in CORNERS:
        freq, gain = response(corner)
        control = printed(runs, "tune", corner, "vc_v")
        label = f"{corner}, vc = {control:.3f} V"
        if not is_tuned(printed(runs, "tune", corner, "f3db_mhz"), row):
            label += ", 2.1 MHz not reached"
        axis.semilogx(freq, gain - gain[0], color=COLOURS[corner], linestyle=LINES[corner], label=label)
    for marker in (1.92e6, 10e6):
        axis.axvline(marker, color="grey", linestyle=":", linewidth=1)
    axis.axvline(2.1e6, color="grey", linestyle="--", linewidth=1)
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain relative to DC (dB)")
    axis.set_title("Tuned response (transistors, integrator 1 extracted)")
    axis.legend(loc="lower left", fontsize="small")
    save(plt, chart, axis, path)


def plot_tuning(runs, path):
    row = tuned_row()
    plt, chart, axis = axes()
    for corner in CORNERS:
        control, cutoff = tuning_curve(corner)
        label = corner
        if not is_tuned(printed(runs, "tune", corner, "f3db_mhz"), row):
            label += ", 2.1 MHz not reached"
        axis.plot(control, cutoff / 1e6, color=COLOURS[corner], marker=".", label=label)
        axis.plot(printed(runs, "tune", corner, "vc_v"), printed(runs, "tune", corner, "f3db_mhz"),
                  color=COLOURS[corner], marker="o", fillstyle="none", markersize=8)
    axis.axhline(2.1, color="grey", linestyle="--", linewidth=1)
    axis.set_xlim(0.5, 1.4)
    axis.set_xlabel("vc (V)")
    axis.set_ylabel("-3 dB frequency (MHz)")
    axis.set_title("Tuning curve, tuned points circled (transistors)")
    axis.legend(loc="upper left", fontsize="small")
    save(plt, chart, axis, path)


def plot_noise(runs, path):
    plt, chart, axis = axes()
    freq, density = noise_density()
    inside = (freq >= 1e3) & (freq <= 2.1e6)
    total = printed(runs, "noise", "tt", "in_rms_na")
    axis.semilogx(freq[inside], density[inside] * 1e12, color=COLOURS["tt"],
                  label=f"tt, {total:.1f} nA rms from 1 kHz to 2.1 MHz")
    axis.set_xlim(1e3, 2.1e6)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    axis.set_title("Input-referred noise density (transistors)")
    axis.legend(loc="upper right")
    save(plt, chart, axis, path)


def plot_distortion(path):
    plt, chart, axis = axes()
    colours = ["tab:blue", "tab:orange"]
    for colour, (tone, points) in zip(colours, sorted(distortion_table().items(), reverse=True)):
        peaks, _, thd = zip(*points)
        axis.plot(peaks, thd, color=colour, marker="o", label=f"{tone_label(tone)}, tt")
    axis.axvline(20, color="grey", linestyle="--", linewidth=1)
    axis.axhline(-40, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("input, peak differential (uA)")
    axis.set_ylabel("THD, harmonics 2 to 5 (dB)")
    axis.set_title("Distortion against input (transistors)")
    axis.legend(loc="lower right")
    save(plt, chart, axis, path)


# generated tables

def generated(source, header, lines, widths):
    text = f"Generated by {GENERATOR} from {source} (transistors, integrator 1 extracted)."
    return "\n".join([paragraph(text), "", grid_table(header, lines, widths)])


def tuning_section(runs):
    lines = []
    for label, name, unit in (("-3 dB frequency at vc = 0.5 V", "f3db_low_mhz", " MHz"),
                              ("-3 dB frequency at vc = 1.4 V", "f3db_high_mhz", " MHz"),
                              ("span, 1.4 V over 0.5 V", "tuning_span", "")):
        lines.append([label] + [number(printed(runs, "tuning_curve", corner, name)) + unit for corner in CORNERS])
    return generated(f"``{run_name(CURVES, 'tuning_curve', 'CORNER')}``", ["figure"] + CORNERS, lines,
                     [30] + [12] * len(CORNERS))


def operating_section(runs, supply, row):
    vc_cells, untuned = [], []
    for corner in CORNERS:
        cell = number(printed(runs, "tuning_curve", corner, "vc_v")) + " V"
        cutoff = printed(runs, "tuning_curve", corner, "f3db_mhz")
        if not is_tuned(cutoff, row):
            cell += f", not tuned ({number(cutoff)} MHz)"
            untuned.append(corner)
        vc_cells.append(cell)
    lines = [["tuned vc"] + vc_cells,
             ["supply"] + [f"{supply[corner]:g} V" for corner in CORNERS],
             ["supply current"] + [number(printed(runs, "tuning_curve", corner, "supply_ua")) + " uA"
                                   for corner in CORNERS],
             ["power"] + [number(printed(runs, "tuning_curve", corner, "supply_ua") * supply[corner] / 1e3) + " mW"
                          for corner in CORNERS],
             ["input common mode"] + [number(printed(runs, "tuning_curve", corner, "in_cm_v")) + " V"
                                      for corner in CORNERS],
             ["output common mode"] + [number(printed(runs, "tuning_curve", corner, "out_cm_v")) + " V"
                                       for corner in CORNERS],
             ["DC transimpedance at 1 kHz"] + [number(printed(runs, "tune", corner,
                                                                "dc_transimpedance_kohm")) + " kOhm"
                                               for corner in CORNERS]]
    text = generated(f"the operating point at the tuned vc in ``{run_name(CURVES, 'tuning_curve', 'CORNER')}``, "
                     f"and the DC transimpedance in ``{run_name(FILTER, 'tune', 'CORNER')}``",
                     ["figure"] + CORNERS, lines, [30] + [12] * len(CORNERS))
    if untuned:
        text += "\n\n" + paragraph(f"The search did not reach 2.1 MHz at {', '.join(untuned)}, so the figures "
                                    "there are taken at the end of the search, not at a tuned vc.")
    return text


def noise_section(runs):
    freq, density = noise_density()
    lines = []
    for spot in NOISE_SPOTS:
        level = float(np.exp(np.interp(np.log(spot), np.log(freq), np.log(density))))
        lines.append([tone_label(spot / 1e3), number(level * 1e12) + " pA/sqrt(Hz)"])
    lines.append(["1 kHz to 2.1 MHz, integrated", number(printed(runs, "noise", "tt", "in_rms_na")) + " nA rms"])
    gain = abs(measure.transimpedance(run_folder("noise", "tt") / "noise_zdc.txt"))
    lines.append(["DC transimpedance at 1 kHz", number(gain / 1e3) + " kOhm"])
    return generated(f"``{run_name(FILTER, 'noise', 'tt')}``", ["figure", "tt"], lines, [30, 18])


def distortion_section():
    tones = sorted(distortion_table().items(), reverse=True)
    peaks = [point[0] for point in tones[0][1]]
    if any([point[0] for point in points] != peaks for _, points in tones):
        raise DatasheetError("the tones of the distortion sweep have different amplitudes")
    header = ["input (uA peak)"]
    for tone, _ in tones:
        header += [f"output at {tone_label(tone)} (mV peak)", f"THD at {tone_label(tone)} (dB)"]
    lines = []
    for index, peak in enumerate(peaks):
        cells = [f"{peak:g}"]
        for _, points in tones:
            cells += [number(points[index][1]), number(points[index][2])]
        lines.append(cells)
    return generated(f"``{run_name(CURVES, 'thd_sweep', 'tt')}``", header, lines,
                     [10] + [14] * (len(header) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--reuse-reports", action="store_true",
                        help="read the last signoff run reports instead of running signoff again")
    args = parser.parse_args()
    start = time.monotonic()
    (ROOT / OUT_ROOT).mkdir(parents=True, exist_ok=True)

    try:
        check_corners()

        # run the whole sign-off of both configurations
        failed = []
        if not args.reuse_reports:
            failed = [config for config in (DRAWN, FILTER) if not signoff_run(config, args.signoff, args.parallel)]

        # build every table before a file is written
        sections = {
            "corners": corners_section(FILTER, GENERATOR),
            "filter table": spec_section(FILTER, "build/signoff/baycif/spec/values.csv",
                                         "build/signoff/baycif/report.json",
                                         f"signoff run {FILTER}", GENERATOR),
            "drawn table": spec_section(DRAWN, "build/signoff/integrator1/spec/values.csv",
                                        "build/signoff/integrator1/report.json",
                                        f"signoff run {DRAWN}", GENERATOR, drawn=True),
            "layout": layout_section("build/signoff/integrator1/report.json", f"signoff run {DRAWN}", GENERATOR,
                                     "integrator1"),
        }
        runs = simulations(args.signoff, args.parallel)
        sections["operating point"] = operating_section(runs, supplies(), tuned_row())
        sections["tuning"] = tuning_section(runs)
        sections["noise"] = noise_section(runs)
        sections["distortion"] = distortion_section()
        document = (ROOT / DOC).read_text()
        for name, body in sections.items():
            document = replace_section(document, name, body, GENERATOR)

        # draw the curves
        plot_response(runs, "doc/datasheet_response.png")
        plot_tuning(runs, "doc/datasheet_tuning.png")
        plot_noise(runs, "doc/datasheet_noise.png")
        plot_distortion("doc/datasheet_distortion.png")
    except (DatasheetError, TableError, measure.MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    (ROOT / DOC).write_text(document)
    print(f"datasheet: wrote {DOC} in {(time.monotonic() - start) / 60:.1f} min", flush=True)
    if failed:
        print(f"datasheet: {', '.join(failed)} failed, its missed rows are marked in the table", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
