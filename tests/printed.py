"""Figures printed by a post script"""

import io
from contextlib import redirect_stdout


def figures(report, directory):
    """Run a post script's report on a folder and return the figures it prints as name = value."""
    output = io.StringIO()
    with redirect_stdout(output):
        report(str(directory))
    values = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values
