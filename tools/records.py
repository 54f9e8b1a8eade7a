"""Records of the ladder model"""

import argparse
import json
import math
import subprocess
import sys
import textwrap
import time

import numpy as np

from corner_runs import ROOT, rst_table, simulate
from datasheet_table import TableError, load_config

sys.path.insert(0, str(ROOT))
from model import ladder  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RECORDS = "mk/records.toml"
FILTER = "signoff/baycif.toml"
DRIFT_CORNERS = ["tt_cold", "tt", "tt_hot"]
DRIFT_REFERENCE = "tt"
RIPPLE_EDGE_MHZ = 1.92
VC = [round(0.5 + 0.1 * step, 1) for step in range(10)]
SAMPLES = 30
DRAWS = 1000
SEED = 1
NOISE_BAND = (1e3, 2.1e6)
NOISE_POINTS = [1e3, 1e4, 1e5, 1e6, 2.1e6]
OUT = "build/records"


class RecordError(Exception):
    pass


def run_signoff(signoff, arguments, log_name):
    """One signoff sim command, its output kept in the records folder."""
    command = [signoff, "sim", *arguments]
    print(f"start: {' '.join(command[1:])}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / OUT / log_name
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    print(f"done in {time.monotonic() - start:.0f} s, exit {result.returncode}, log {log.relative_to(ROOT)}",
          flush=True)
    return result.returncode


def load_record(folder):
    path = folder / "model_fit.json"
    if not path.is_file():
        raise RecordError(f"{path.relative_to(ROOT)} missing, the run failed (see its command.log)")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path.relative_to(ROOT)} is no record ({error})") from None


# tuning over vc

def sweep(signoff, cores):
    lines, failures, misses, spans = [], [], [], {}
    values = ",".join(f"{vc:.1f}" for vc in VC)
    for corner in CORNERS:
        out = f"{OUT}/sweep.{corner}"
        run_signoff(signoff, [RECORDS, "model_vc", "--corner", corner, "--at", f"model_vc={values}",
                              "-j", str(cores), "--out", out], f"sweep.{corner}.log")
        found = {}
        for vc in VC:
            folder = ROOT / out / "spec" / "model_vc" / f"{corner}_model_vc_{vc:.1f}"
            try:
                record = load_record(folder)
                model, transistors = record["model"], record["transistors"]
                error = ladder.f3db_error_pct(model["f3db_hz"], transistors["f3db_hz"])
            except (RecordError, KeyError, ladder.ModelError) as problem:
                failures.append(f"- {corner}, vc {vc:g} V: {problem}")
                lines.append([corner, f"{vc:.1f}", "failed", "", "", "", ""])
                continue
            found[vc] = transistors["f3db_hz"]
            state = "met" if error <= 5 else "missed"
            if state == "missed":
                misses.append(f"- {corner}, vc {vc:g} V: the model's -3 dB frequency is {error:.2f}% off")
            lines.append([corner, f"{vc:.1f}", f"{transistors['f3db_hz'] / 1e6:.4f}", f"{model['f3db_hz'] / 1e6:.4f}",
                          f"{error:.2f} ({state})", f"{transistors['atten_10m_db']:.1f}", f"{model['atten_10m_db']:.1f}"])
        if VC[0] in found and VC[-1] in found:
            spans[corner] = found[VC[-1]] / found[VC[0]]
    return lines, failures, misses, spans


# cutoff over temperature at the vc tuned at tt

def tuned_vc(run):
    """The vc that a tune run found, or an error when it found none."""
    if run.failure:
        raise RecordError(f"tune at {run.corner}: {run.failure}")
    if "tuned_f3db" in run.missed:
        raise RecordError(f"tune at {run.corner} missed 2.1 MHz, so its vc is no tuned value")
    text = run.figures.get("vc_v")
    try:
        vc = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"tune at {run.corner} printed no number for vc_v ({text!r})") from None
    if not 0 < vc < 1.98:
        raise RecordError(f"tune at {run.corner} printed vc_v = {vc}, outside the supply")
    return vc


def drift_temperatures(config=RECORDS, root=ROOT):
    """Temperature of each drift corner, which must differ from the reference in temperature alone."""
    try:
        settings = {corner["name"]: corner for corner in load_config(config, root).settings}
    except TableError as error:
        raise RecordError(str(error)) from None
    missing = [name for name in DRIFT_CORNERS if name not in settings]
    if missing:
        raise RecordError(f"{config} has no corner {', '.join(missing)}")
    reference = settings[DRIFT_REFERENCE]
    temperatures = {}
    for name in DRIFT_CORNERS:
        corner = settings[name]
        for key in ("process", "vdd", "res", "cap"):
            if corner.get(key) != reference.get(key):
                raise RecordError(f"{config}: corner {name} differs from {DRIFT_REFERENCE} in {key}")
        temperatures[name] = corner["temp"]
    return temperatures


def cutoffs(record):
    """-3 dB frequency of the transistors and of the model in one record."""
    try:
        values = (float(record["transistors"]["f3db_hz"]), float(record["model"]["f3db_hz"]))
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"record has no -3 dB frequency ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise RecordError(f"record has a -3 dB frequency that is not a positive number {values}")
    return values


def ripple(record):
    """Ripple of the transistor filter in one record."""
    try:
        value = float(record["transistors"]["ripple_db"])
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"record has no ripple ({error})") from None
    if not math.isfinite(value) or value < 0:
        raise RecordError(f"record has a ripple of {value} dB")
    return value


def drift_rows(records, temperatures, reference=DRIFT_REFERENCE):
    """Cutoff at each temperature and its change against the reference, coolest first."""
    if reference not in records:
        raise RecordError(f"no record at {reference}, so no change can be given")
    base = cutoffs(records[reference])
    rows = []
    for corner in sorted(temperatures, key=temperatures.get):
        label = [f"{temperatures[corner]:g}", corner]
        if corner not in records:
            rows.append(label + ["failed", "", "", "", ""])
            continue
        values = cutoffs(records[corner])
        cells = []
        for value, start in zip(values, base):
            cells += [f"{value / 1e6:.4f}", f"{100 * (value / start - 1):+.1f}"]
        rows.append(label + cells + [f"{ripple(records[corner]):.2f}"])
    return rows


def drift(signoff, cores):
    """Tune at tt, then hold that vc at each drift corner."""
    temperatures = drift_temperatures()
    run = simulate(FILTER, "tune", DRIFT_REFERENCE, OUT, signoff=signoff, cores=cores)
    vc = tuned_vc(run)
    text = f"{vc:.4f}"
    out = f"{OUT}/drift"
    run_signoff(signoff, [RECORDS, "model_vc", "--corner", ",".join(DRIFT_CORNERS), "--at", f"model_vc={text}",
                          "-j", str(cores), "--out", out], "drift.log")
    records, failures = {}, []
    for corner in DRIFT_CORNERS:
        folder = ROOT / out / "spec" / "model_vc" / f"{corner}_model_vc_{text}"
        try:
            records[corner] = load_record(folder)
            cutoffs(records[corner])
            ripple(records[corner])
        except RecordError as problem:
            records.pop(corner, None)
            failures.append(f"- {corner}, vc {text} V: {problem}")
    try:
        rows = drift_rows(records, temperatures)
    except RecordError as problem:
        rows = []
        failures.append(f"- cutoff over temperature: {problem}")
    return text, rows, failures


# noise and offset from the tuned runs with their samples

def samples(signoff, cores, corner):
    out = f"{OUT}/samples.{corner}"
    run_signoff(signoff, [FILTER, "model", "--corner", corner, "--samples", str(SAMPLES),
                          "-j", str(cores), "--out", out], f"samples.{corner}.log")
    folder = ROOT / out / "spec" / "model"
    nominal = load_record(folder / corner)
    drawn = []
    for index in range(1, SAMPLES + 1):
        drawn.append(load_record(folder / f"{corner}_sample_{index}"))
    return nominal, drawn


def block_offsets(record):
    offsets = {f"core {k}": record["integrators"][k]["offset"] for k in record["integrators"]}
    offsets.update({f"copy {name}": entry["offset"] for name, entry in record["copies"].items()})
    return offsets


def offset_spread(nominal, drawn):
    """1,000 draws of the block offsets about the nominal run's, each with its own sigma from the samples."""
    model = ladder.Ladder.from_record(nominal)
    centre = block_offsets(nominal)
    table = [block_offsets(record) for record in drawn]
    spread = {name: (centre[name], np.std([entry[name] for entry in table], ddof=1)) for name in centre}
    generator = np.random.default_rng(SEED)
    results = []
    for _ in range(DRAWS):
        for k, integrator in model.integrators.items():
            integrator.offset = generator.normal(*spread[f"core {k}"])
        for name, copy in model.copies.items():
            copy.offset = generator.normal(*spread[f"copy {name}"])
        results.append(model.offset_input())
    results = np.array(results)
    samples_model = np.array([record["model"]["offset_a"] for record in drawn])
    samples_transistors = np.array([record["transistors"]["offset_a"] for record in drawn])
    return spread, results, samples_model, samples_transistors


def noise_table(nominal):
    """Input density of the model and the transistors, and each node's share of the input noise power."""
    model = ladder.Ladder.from_record(nominal)
    noise = nominal["noise"]
    freq = np.array(noise["frequency"])
    model.noise = {(node if node == "out" else int(node)): np.array(density)
                   for node, density in noise["nodes"].items()}
    rows = []
    for point in NOISE_POINTS:
        index = int(np.argmin(abs(np.log(freq / point))))
        rows.append([f"{freq[index] / 1e3:.4g}", f"{noise['transistor_input'][index] * 1e12:.3f}",
                     f"{noise['model_input'][index] * 1e12:.3f}"])
    band = (freq >= NOISE_BAND[0] * 0.999) & (freq <= NOISE_BAND[1])
    powers = {node: np.trapezoid(density[band] * np.abs(model.injection(freq[band], node)) ** 2, freq[band])
              for node, density in model.noise.items()}
    total = sum(powers.values())

    # power weights of a white and a 1/f density at each node, over the band, against the input's
    grid = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 2001)
    reference = abs(model.transimpedance([NOISE_BAND[0]])[0]) ** 2
    shares = []
    for node, power in powers.items():
        gain = np.abs(model.injection(grid, node)) ** 2 / reference
        white = np.trapezoid(gain, grid) / np.trapezoid(np.ones_like(grid), grid)
        flicker = np.trapezoid(gain / grid, grid) / np.trapezoid(1 / grid, grid)
        shares.append([str(node), f"{100 * power / total:.1f}", f"{model.referral(node):.3f}",
                       f"{white:.2f}", f"{flicker:.2f}"])
    return rows, shares


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/records.rst")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    start = time.monotonic()

    try:
        fixed, drift_table, drift_failures = drift(args.signoff, args.cores)
    except RecordError as problem:
        fixed, drift_table, drift_failures = None, [], [f"- cutoff over temperature: {problem}"]

    tuning, failures, misses, spans = sweep(args.signoff, args.cores)
    failures = drift_failures + failures

    offsets, noise = [], None
    for corner in CORNERS:
        try:
            nominal, drawn = samples(args.signoff, args.cores, corner)
            spread, results, samples_model, samples_transistors = offset_spread(nominal, drawn)
        except (RecordError, KeyError, ladder.ModelError) as problem:
            failures.append(f"- offset at {corner}: {problem}")
            offsets.append([corner, "failed", "", "", "", ""])
            continue
        worst = max(spread.items(), key=lambda item: item[1][1])
        offsets.append([corner, f"{np.std(results, ddof=1) * 1e9:.1f}", f"{np.mean(results) * 1e9:+.1f}",
                        f"{np.std(samples_model, ddof=1) * 1e9:.1f}", f"{np.std(samples_transistors, ddof=1) * 1e9:.1f}",
                        f"{worst[0]}, {worst[1][1] * 1e9:.1f}"])
        if corner == "tt":
            noise = noise_table(nominal)
    minutes = (time.monotonic() - start) / 60
    print(f"records: done in {minutes:.1f} min, {len(failures)} failed runs, {len(misses)} misses", flush=True)

    # write the records
    short = [corner for corner, span in spans.items() if span < 3]
    command = "make records"
    text = [
        f".. Generated by tools/records.py ({command}). Do not edit, run {command} again.",
        "",
        "Records of the ladder model",
        "===========================",
        "",
        "These records take too long for CI. Each comes from the model testbench (benches/model_bench.py),",
        "which fits the ladder model to block runs of the transistor filter at the same corner and control",
        "voltage, with integrator 1 extracted from its layout and the other blocks from their schematics.",
        f"The whole set took {minutes:.0f} minutes.",
        "",
        "Tuning",
        "------",
        "",
        f"``signoff sim mk/records.toml model_vc --corner NAME --at model_vc=...`` sets ``vc`` from {VC[0]:g} V to",
        f"{VC[-1]:g} V without tuning. The -3 dB frequency of the transistor filter and of its model, the",
        "difference against the 5% of the model row, and the attenuation at 10 MHz are:",
        "",
        rst_table(["corner", "vc (V)", "transistors (MHz)", "model (MHz)", "difference (%)",
                   "atten. transistors (dB)", "atten. model (dB)"], tuning),
        "",
        "The tuning span from 0.5 V to 1.4 V is " + ", ".join(f"{span:.2f}:1 at {corner}" for corner, span in spans.items())
        + " (transistors). The plan asks for at least 3:1 at every corner, "
        + (f"which {' and '.join(short)} {'misses' if len(short) == 1 else 'miss'}."
           if short else "which every corner meets."),
        "",
        "Temperature",
        "-----------",
        "",
    ]
    if drift_table:
        temperatures = {row[1]: row[0] for row in drift_table}
        changes = [float(row[3]) for row in drift_table if row[2] != "failed"]
        warmest, coolest, reference = drift_table[-1][0], drift_table[0][0], temperatures[DRIFT_REFERENCE]
        others = " and ".join(name for name in DRIFT_CORNERS if name != DRIFT_REFERENCE)
        text += [
            textwrap.fill(
                f"``signoff sim {FILTER} tune --corner {DRIFT_REFERENCE}`` tunes the filter to 2.1 MHz at "
                f"{DRIFT_REFERENCE} and {reference} C, at vc = {fixed} V. ``signoff sim {RECORDS} model_vc --corner "
                f"{','.join(DRIFT_CORNERS)} --at model_vc={fixed}`` then holds that vc from {coolest} C to "
                f"{warmest} C at tt and 1.8 V (the corners {others} of {RECORDS}). The cutoff moves with the "
                "mobility of the triode devices, so the table shows what a tuner must correct when the part warms "
                f"or cools after it was tuned. The changes are against the cutoff at {reference} C, and the ripple "
                "is read from 1 kHz to 1.92 MHz as in the ripple row.",
                100, break_on_hyphens=False, break_long_words=False),
            "",
            rst_table(["temperature (C)", "corner", "transistors (MHz)", "change (%)", "model (MHz)", "change (%)",
                       "ripple, transistors (dB)"], drift_table),
            "",
            f"Over the range the transistor filter's cutoff moves from {min(changes):+.1f}% to {max(changes):+.1f}%"
            f" of its value at {reference} C.",
            "",
        ]
        below = [row[0] for row in drift_table if row[2] != "failed" and float(row[2]) < RIPPLE_EDGE_MHZ]
        if below:
            text += [textwrap.fill(
                f"At {' and '.join(below)} C the cutoff lies below the {RIPPLE_EDGE_MHZ:g} MHz edge of the ripple "
                "band, so the ripple there holds the start of the roll-off, which is the loss that the edge of "
                "the channel would see.", 100, break_on_hyphens=False), ""]
    else:
        text += ["The record over temperature is missing because its runs failed (see Failures).", ""]
    text += [
        "Noise",
        "-----",
        "",
    ]
    if noise:
        rows, shares = noise
        text += [
            "Input-referred noise density at tt, tuned, from the ``model`` run at tt:",
            "",
            rst_table(["frequency (kHz)", "transistors (pA/rtHz)", "model (pA/rtHz)"], rows),
            "",
            f"Each node's share of the model's input noise power from {NOISE_BAND[0] / 1e3:g} kHz to "
            f"{NOISE_BAND[1] / 1e6:g} MHz,",
            "its current referred to the input at 1 kHz, and the power weight that a white and a 1/f",
            "density at the node carry over the band against the same density at the input (the plan's 9",
            "and 5.6 for integrator 2 and 4 for the output):",
            "",
            rst_table(["node", "share (%)", "referred at 1 kHz", "white weight", "1/f weight"], shares),
            "",
        ]
    else:
        text += ["The noise record is missing because the tt run failed (see Failures).", ""]
    text += [
        "Offset spread",
        "-------------",
        "",
        f"``signoff sim signoff/baycif.toml model --corner NAME --samples {SAMPLES}`` gives each core's and each",
        f"copy's offset in {SAMPLES} mismatch samples. The model then draws {DRAWS:,} sets of block offsets, each",
        "block from a normal distribution about its offset in the run without mismatch, with its own sigma",
        f"from the samples (seed {SEED}), and refers each set to the input. The same samples give the model's",
        "and the transistor filter's own offsets.",
        "",
        rst_table(["corner", f"sigma of {DRAWS:,} draws (nA)", "mean (nA)", f"model, {SAMPLES} samples (nA)",
                   f"transistors, {SAMPLES} samples (nA)", "largest block sigma (nA)"], offsets),
        "",
        "Failures and misses",
        "-------------------",
        "",
    ]
    text += failures + misses if failures or misses else [
        "No run failed and every -3 dB frequency of the model lies within 5% of the transistors'."]
    (ROOT / args.out).write_text("\n".join(text) + "\n")
    print(f"records: wrote {args.out}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
