"""Run files and printed figures for the post script tests"""

import io
from contextlib import redirect_stdout

import numpy as np


def write_wrdata(path, scale_name, scale, columns):
    """Write named columns as wrdata does, complex ones as two columns."""
    header = [scale_name]
    table = [np.real(scale)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            table += [values.real, values.imag]
        else:
            header.append(name)
            table.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in np.array(table).T:
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return path


def output(report, directory):
    """Run a post script's report on a folder; return the figures it prints as name = value, and its text."""
    printed = io.StringIO()
    with redirect_stdout(printed):
        report(str(directory))
    text = printed.getvalue()
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values, text


def figures(report, directory):
    """The figures that a post script's report prints on a folder."""
    return output(report, directory)[0]
