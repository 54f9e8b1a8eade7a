"""Datasheet tables from signoff reports"""

import csv
import json
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

SOURCE_MODEL = "model"
SOURCE_LAYOUT = "extracted layout"
SOURCE_FILTER = "transistors"


class TableError(Exception):
    pass


@dataclass
class Config:
    path: str
    corners: list = field(default_factory=list)
    settings: list = field(default_factory=list)
    rows: list = field(default_factory=list)


@dataclass
class Result:
    status: str
    text: str = ""
    pending: str = ""


# configuration and its includes

def load_config(path, root=ROOT):
    """Corners and spec rows of a configuration, included files first, in file order."""
    config = Config(str(path))
    seen = set()

    def visit(name):
        file = Path(root) / name
        if file in seen:
            raise TableError(f"{name}: included twice")
        seen.add(file)
        if not file.is_file():
            raise TableError(f"{name}: missing")
        try:
            with open(file, "rb") as handle:
                settings = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{name}: {error}") from None
        include = settings.get("include", [])
        for other in [include] if isinstance(include, str) else include:
            visit(other)
        if any("name" not in corner for corner in settings.get("corner", [])):
            raise TableError(f"{name}: a corner has no name")
        config.settings += settings.get("corner", [])
        config.corners += [corner["name"] for corner in settings.get("corner", [])]
        for row in settings.get("spec", []):
            if "name" not in row or ("min" not in row and "max" not in row):
                raise TableError(f"{name}: a spec row has no name or no limit")
            config.rows.append(row)

    visit(path)
    if not config.corners:
        raise TableError(f"{path}: no corners")
    names = [row["name"] for row in config.rows]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: a spec row is named twice")
    return config


# signoff's own records of a run

def read_values(path):
    """Entries of spec/values.csv, keyed by row, each a list of (where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing, run signoff first")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        where_text = f"{path}:{line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{where_text}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, _ = fields
        if not row or not where:
            raise TableError(f"{where_text}: no row or no corner")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{where_text}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where_text}: {text} is not finite")
        values.setdefault(row, []).append((where, value, unit))
    return values


def load_report(path):
    """A report.json of signoff, or an error that says to run it."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing, run signoff first")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not a signoff report ({error})") from None


def other_checks(report, path):
    """What each check other than spec that did not pass says about its items."""
    found = []
    try:
        for name, check in report["checks"].items():
            if name == "spec" or check["status"] in ("pass", "n/a"):
                continue
            items = [f"{item['name']}, {item['status']}: {item.get('text', '').rstrip('.')}"
                     for item in check.get("items", []) if item["status"] != "pass"]
            found.append((name, check["status"], items or [str(note) for note in check.get("notes", [])]))
    except (AttributeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a signoff report ({error})") from None
    return found


def read_report(path):
    """Verdict and the spec check's result for each row of a report.json."""
    report = load_report(path)
    try:
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        results = {item["name"]: Result(item["status"], item.get("text", ""), item.get("pending", ""))
                   for item in items}
        notes = report["checks"]["spec"].get("notes", [])
    except (KeyError, TypeError) as error:
        raise TableError(f"{path}: not a signoff report ({error})") from None

    # A stretch row gates nothing, so its result is only a note of the spec check.
    for note in notes:
        stretch = re.match(r"stretch row (\w+), (met|missed)\b(.*)", str(note))
        if stretch:
            name, word, rest = stretch.groups()
            results[name] = Result("pass" if word == "met" else "fail", f"{word}{rest}")
    return verdict, results


# cells of the table

def number(value):
    """Four significant digits, trailing zeros kept."""
    text = f"{value:#.4g}"
    if "e" in text:
        return f"{value:.3e}"
    return text.rstrip(".")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def source_of(row, drawn):
    """Model, extracted layout, or the filter on transistors, from the configuration and the row's words."""
    about = row.get("about", "").strip()
    if about.endswith("(model)"):
        return SOURCE_MODEL
    if drawn or about.endswith("(extracted layout)"):
        return SOURCE_LAYOUT
    return SOURCE_FILTER


def status_text(row, result, measured):
    if result.pending:
        text = "open" if measured else "not measured, open"
    elif result.status == "pass":
        text = "met"
    else:
        text = "missed" if measured else "not measured"
    return f"{text} (stretch)" if row.get("stretch") else text


def corner_cells(row, entries, corners, result, path):
    """One cell per corner, with any qualifier of the value in parentheses."""
    unit = row.get("unit", "")
    cells = {corner: [] for corner in corners}
    samples = {}
    for where, value, entry_unit in entries:
        corner, _, qualifier = where.partition(", ")
        sample = re.fullmatch(r"(\S+) sample \d+", where)
        if sample:
            corner = sample.group(1)
        if corner not in cells:
            raise TableError(f"{path}: row {row['name']} has a value at {where}, not a corner of the configuration")
        if entry_unit != unit:
            raise TableError(f"{path}: row {row['name']} is in {entry_unit!r}, its limit in {unit!r}")
        if sample:
            samples.setdefault(corner, []).append(value)
        else:
            cells[corner].append(number(value) + (f" ({qualifier})" if qualifier else ""))

    # a row that every sample must hold shows its worst sample
    for corner, drawn in samples.items():
        worst = max(drawn) if "max" in row else min(drawn)
        cells[corner].append(f"{number(worst)} (worst of {len(drawn)} samples)")

    judged = set(row.get("corners", corners))
    broken = result.pending or result.status != "pass"
    text = []
    for corner in corners:
        if cells[corner]:
            text.append(", ".join(cells[corner]))
        elif corner not in judged:
            text.append("not run")
        elif "samples" in row and entries:
            text.append("not run")
        elif broken or not entries:
            text.append("not measured")
        else:
            raise TableError(f"{path}: row {row['name']} has no value at {corner}")
    return text


# reStructuredText

def paragraph(text):
    return textwrap.fill(text, 100, break_on_hyphens=False, break_long_words=False)


def grid_table(header, lines, widths):
    """A grid table whose cells wrap to the given widths."""
    wrapped = []
    for cells in [header] + lines:
        wrapped.append([textwrap.wrap(str(cell), width, break_on_hyphens=False) or [""]
                        for cell, width in zip(cells, widths)])
    widths = [max(width, *(len(part) for cells in wrapped for part in cells[index]))
              for index, width in enumerate(widths)]

    def rule(character):
        return "+" + "+".join(character * (width + 2) for width in widths) + "+"

    def line(cells):
        height = max(len(parts) for parts in cells)
        return ["| " + " | ".join((parts[level] if level < len(parts) else "").ljust(width)
                                  for parts, width in zip(cells, widths)) + " |"
                for level in range(height)]

    text = [rule("-")] + line(wrapped[0]) + [rule("=")]
    for cells in wrapped[1:]:
        text += line(cells) + [rule("-")]
    return "\n".join(text)


def spec_section(config_path, values_path, report_path, command, generator, drawn=False, root=ROOT):
    """The table of every row of one configuration at each corner, and the notes under it."""
    config = load_config(config_path, root)
    values = read_values(values_path)
    verdict, results = read_report(report_path)

    # every value must belong to a row
    unknown = sorted(set(values) - {row["name"] for row in config.rows})
    if unknown:
        raise TableError(f"{values_path}: rows {', '.join(unknown)} are not in {config_path}")

    lines, notes = [], []
    for row in config.rows:
        name = row["name"]
        entries = values.get(name, [])
        result = results.get(name)
        if result is None:
            raise TableError(f"{report_path}: no result for row {name}")
        what = f"{name}: {row.get('about', '').strip()}".rstrip(": ")
        cells = corner_cells(row, entries, config.corners, result, values_path)
        status = status_text(row, result, bool(entries))
        lines.append([what, limit_text(row)] + cells + [status, source_of(row, drawn)])

        # say why a row is short of corners, open or missed
        if "reason" in row and set(row.get("corners", config.corners)) != set(config.corners):
            notes.append(f"``{name}`` is judged at {', '.join(row['corners'])} only, because {row['reason']}.")
        elif "samples" in row:
            notes.append(f"``{name}`` is the {row.get('statistic', 'worst')} of {row['samples']} mismatch samples,"
                         " which signoff draws at the typical corner only.")
        if result.pending:
            notes.append(f"``{name}`` is open in signoff/pending ({result.pending.rstrip('.')}). "
                         f"The run says: {result.text.rstrip('.')}.")
        elif result.status != "pass":
            notes.append(f"``{name}`` is missed: {result.text.rstrip('.')}.")

    # a run can fail outside the spec rows too
    for check, status, items in other_checks(load_report(report_path), report_path):
        notes.append(f"The ``{check}`` check of the same run reads {status.upper()}: {'; '.join(items) or 'no item'}.")

    header = ["row", "limit"] + config.corners + ["status", "source"]
    widths = [44, 14] + [12] * len(config.corners) + [10, 12]
    text = [paragraph(f"Generated by {generator} from the last ``{command}``, which read SIGNOFF {verdict}."), "",
            grid_table(header, lines, widths), ""]
    if notes:
        text += [textwrap.fill(note, 100, initial_indent="- ", subsequent_indent="  ", break_on_hyphens=False,
                               break_long_words=False) for note in notes] + [""]
    return "\n".join(text)


def corners_section(config_path, generator, root=ROOT):
    """Process, supply, temperature and passives of each corner of a configuration."""
    corners = load_config(config_path, root).settings
    lines = []
    for corner in corners:
        try:
            passives = f"res {corner['res']}, cap {corner['cap']}" if "res" in corner else "typical"
            lines.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                          passives])
        except KeyError as error:
            raise TableError(f"{config_path}: corner without {error}") from None
    return "\n".join([paragraph(f"Generated by {generator} from the corners of ``{config_path}``."), "",
                      grid_table(["corner", "process", "vdd", "temperature", "passives"], lines,
                                 [10, 8, 8, 12, 20])])


def layout_section(report_path, command, generator, cell):
    """Area, wiring capacitance and the physical checks of a drawn cell from its report."""
    path = Path(report_path)
    report = load_report(path)
    try:
        figures = report["figures"]
        area = float(figures[f"{cell}.area_um2"])
        wiring = float(figures[f"{cell}.wiring_fF"])
        lines = [["area", f"{area:,.0f} um2"], ["wiring capacitance", f"{wiring:,.0f} fF"]]
        for name, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction")):
            check = report["checks"][name]
            items = [item for item in check["items"] if item["name"] == cell]
            if len(items) != 1:
                raise TableError(f"{path}: {name} has no item for {cell}")
            # The extraction's own text names its netlist in build/, which a reader of the datasheet lacks.
            detail = "" if name == "pex" else f", {items[0]['text']}"
            lines.append([label, f"{check['status']}{detail}"])
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: not a signoff report of {cell} ({error})") from None
    return "\n".join([paragraph(f"Generated by {generator} from the last ``{command}``, which read SIGNOFF "
                                f"{report.get('verdict', 'nothing')}."), "",
                      grid_table(["figure", cell], lines, [20, 60])])


# generated parts of a document

def marker(name, end=False):
    return f".. {'end' if end else 'begin'} generated {name}"


def replace_section(text, name, body, generator):
    """Put body between the begin and end markers of name, with a line that says what made it."""
    begin, end = marker(name), marker(name, end=True)
    pattern = re.compile(rf"^{re.escape(begin)}\n.*?^{re.escape(end)}$", re.M | re.S)
    found = pattern.findall(text)
    if len(found) != 1:
        raise TableError(f"{len(found)} sections between '{begin}' and '{end}', one expected")
    note = f".. Generated by {generator}. Do not edit, run it again."
    section = f"{begin}\n{note}\n\n{body.rstrip()}\n\n{end}"
    return pattern.sub(lambda _: section, text)
