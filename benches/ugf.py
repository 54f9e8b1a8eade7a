"""Baycif integrator 1 unity-gain frequency, netlist against schematic"""

import os
import re

import numpy as np

import measure
import netlist
import simulate

CELL = "integrator1"
RENAMED = "integrator1_schematic"
SCHEMATIC = os.path.join(simulate.ROOT, "spice", "integrator1.spice")
DECK = "benches/ugf.sp"
DATA = "ugf_ac.txt"


def renamed_schematic(text, name=CELL, new=RENAMED):
    """The schematic with its cell renamed, so that it can sit in one deck beside the netlist's cell."""
    text, count = re.subn(rf"(?im)^(\.subckt\s+){name}(?=\s)", rf"\g<1>{new}", text)
    if count != 1:
        raise measure.MeasureError(f"{count} definitions of .subckt {name} in the schematic, one expected")
    return re.sub(rf"(?im)^(\.ends\s+){name}\s*$", rf"\g<1>{new}", text)


def netlist_view(path):
    """Whether the netlist's cell is an extraction (flat, its devices at the top) or the schematic."""
    cell = netlist.subcircuit(netlist.read(path), CELL, path)
    if not cell.elements:
        raise measure.MeasureError(f"{path}: .subckt {CELL} is empty")
    return "extracted layout" if any(netlist.is_mos(element.model) for element in cell.elements) else "schematic"


def current_gain(columns, prefix, path):
    """Current sunk by the opened loss copy over the current driven into the integrating nodes."""

    def current(name):
        values = measure.column(columns, f"i(v{prefix}{name})", path)
        if not np.iscomplexobj(values):
            raise measure.MeasureError(f"{path}: i(v{prefix}{name}) is not AC data")
        return values

    drive = measure.mode_of([current("inp"), current("inn")], "dm")
    # Each probe carries the copy's drain current out of the copy, so the current sunk is its negative.
    sunk = measure.mode_of([-current("lp"), -current("ln")], "dm")
    if np.any(drive == 0):
        raise measure.MeasureError(f"{path}: no drive current into the {prefix} integrator")
    return sunk / drive


def error_pct(measured, reference):
    """Magnitude of the percentage difference, so that a slow cell and a fast one read alike."""
    if not (measured > 0 and reference > 0):
        raise measure.MeasureError(f"unity-gain frequencies {measured:.4g} and {reference:.4g} Hz must be positive")
    return 100 * abs(measured / reference - 1)


def report(directory):
    path = os.path.join(directory, DATA)
    columns = measure.read_wrdata(path)
    freq = measure.column(columns, "frequency", path).real
    unity = {}
    for prefix in ("cell", "ref"):
        unity[prefix] = measure.unity_gain_frequency(freq, current_gain(columns, prefix, path))
    error = error_pct(unity["cell"], unity["ref"])
    print(f"ugf: f_u {unity['cell'] / 1e6:.5f} MHz from the netlist, {unity['ref'] / 1e6:.5f} MHz from the "
          f"schematic, {100 * (unity['cell'] / unity['ref'] - 1):+.3f}%", flush=True)
    measure.emit("fu_extracted_mhz", unity["cell"] / 1e6)
    measure.emit("fu_schematic_mhz", unity["ref"] / 1e6)
    measure.emit("err_pct", error)


def main(directory):
    view = netlist_view(simulate.setting("SIGNOFF_NETLIST"))
    simulate.setting("SIGNOFF_HEADER")
    print(f"ugf: {CELL} of the netlist is its {view}", flush=True)

    # write the renamed schematic beside the deck's run
    with open(SCHEMATIC) as handle:
        text = renamed_schematic(handle.read())
    with open(os.path.join(directory, f"{RENAMED}.spice"), "w") as handle:
        handle.write(text)

    simulate.run(DECK, directory, "ugf.log")
    print("ugf: simulation done", flush=True)
    report(directory)


if __name__ == "__main__":
    measure.main(main)
