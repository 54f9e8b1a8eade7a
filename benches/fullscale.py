"""Baycif full-scale headroom and distortion"""

import dataclasses
import os

import measure
import netlist
import simulate

TONES = (1.8e6, 1.92e6, 2.2e6)
THD_TONE = 1.8e6
SETTLE_PERIODS = 10
READ_PERIODS = 2

DECK = "benches/fullscale.sp"
VECTORS = "fullscale_vectors.ctl"
PREFIX = "xfilter.xloops"
TOP = os.path.join(simulate.ROOT, "spice", "baycif.spice")

# judged blocks, and the drawn cell that holds some of them
BLOCKS = ("integrator", "replica", "copy", "halfcopy")
DRAWN = "integrator1"
DRAWN_SCHEMATIC = [os.path.join(simulate.ROOT, "spice", f"{name}.spice")
                   for name in (DRAWN, "integrator", "cmfb", "copy", "halfcopy")]


@dataclasses.dataclass
class Device:
    """One MOS device as simulated: a schematic device, or one finger of an extracted cell.

    sign is -1 for a finger whose drain in the netlist is the schematic's source. realises names
    the schematic devices that an extracted finger belongs to.
    """

    name: str
    model: str
    triode: bool
    sign: int = 1
    realises: str = ""

    def vector(self, quantity):
        return f"@m.{PREFIX}.{self.name}.m{self.model}[{quantity}]"

    @property
    def label(self):
        return f"{self.name} ({self.realises})" if self.realises else self.name


# devices of the netlist

def block_devices(part, path):
    """Every MOS device of an integrator core or copy. Those with their gate on vc are its triode devices."""
    found = [Device(f"{path}.{element.name}", element.model, element.nodes[1] == "vc")
             for element in part.elements if netlist.is_mos(element.model)]
    if not found:
        raise measure.MeasureError(f"{path} ({part.name}) holds no MOS device")
    return found


def extracted_devices(cell, path, schematic):
    """Every finger of a flat extraction that realises a device of a judged block in the schematic.

    A finger is matched to the schematic by its model, its gate net and the pair of its other two
    nets, because an extraction may give drain and source either way round. A finger whose drain
    and source are one net is a dummy.
    """
    wanted = {}
    for device in netlist.flatten(schematic, cell.name):
        drain, gate, source = device.nodes[:3]
        wanted.setdefault((device.model, gate, frozenset((drain, source))), []).append(device)

    found, reached, dummies = [], set(), 0
    for element in cell.elements:
        if not netlist.is_mos(element.model):
            continue
        if len(element.nodes) != 4:
            raise measure.MeasureError(f"{path}.{element.name} has {len(element.nodes)} nodes, four expected")
        drain, gate, source = element.nodes[:3]
        if drain == source:
            dummies += 1
            continue
        matches = wanted.get((element.model, gate, frozenset((drain, source))))
        if not matches:
            raise measure.MeasureError(f"{path}.{element.name} ({element.model} on {' '.join(element.nodes)}) "
                                       f"realises no device of the schematic")
        judged = {device.block in BLOCKS for device in matches}
        drains = {device.nodes[0] for device in matches}
        if len(judged) > 1 or len(drains) > 1:
            raise measure.MeasureError(f"{path}.{element.name} matches schematic devices of different kinds: "
                                       f"{', '.join(device.path for device in matches)}")
        reached.update(device.path for device in matches)
        if judged == {True}:
            sign = 1 if drain == matches[0].nodes[0] else -1
            realises = "/".join(f"{path}.{device.path}" for device in matches)
            found.append(Device(f"{path}.{element.name}", element.model, gate == "vc", sign, realises))

    missing = [device.path for devices in wanted.values() for device in devices
               if device.block in BLOCKS and device.path not in reached]
    if missing:
        raise measure.MeasureError(f"{path}: no finger in the netlist for {', '.join(missing[:5])}")
    print(f"fullscale: {path} as extracted, {len(found)} fingers judged, {dummies} dummies left out", flush=True)
    return found


def devices(netlist_path, top=TOP, schematic_files=DRAWN_SCHEMATIC):
    """Every MOS device of every integrator core and copy in the filter, as the netlist holds them."""
    simulated = netlist.read(netlist_path)
    loops = netlist.subcircuit(netlist.read(top), "baycif_loops", top)
    found = []
    for instance in loops.elements:
        if instance.model in BLOCKS:
            found += block_devices(netlist.subcircuit(simulated, instance.model, netlist_path), instance.name)
        elif instance.model == DRAWN:
            cell = netlist.subcircuit(simulated, DRAWN, netlist_path)
            if any(netlist.is_mos(element.model) for element in cell.elements):
                found += extracted_devices(cell, instance.name, netlist.read(schematic_files))
                continue
            inner = [element for element in cell.elements if element.model in BLOCKS]
            if not inner:
                raise measure.MeasureError(f"{netlist_path}: {DRAWN} holds neither devices nor blocks")
            for element in inner:
                part = netlist.subcircuit(simulated, element.model, netlist_path)
                found += block_devices(part, f"{instance.name}.{element.name}")
    if not found:
        raise measure.MeasureError(f"{top}: no integrator or copy in baycif_loops")
    return found


def write_vectors(directory, found):
    """The control lines that list every vector the deck saves and writes."""
    lines = ["* vectors of every integrator and copy device", "set fs_vectors = ( v(vc) v(outp) v(outn) )"]
    for device in found:
        quantities = ("vds", "vth") if device.triode else ("id", "vds", "vdsat")
        lines.append("set fs_vectors = ( $fs_vectors " + " ".join(device.vector(q) for q in quantities) + " )")
    with open(os.path.join(directory, VECTORS), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# figures

def tone_file(freq):
    return f"fullscale_{round(freq / 1e3)}k.txt"


def tone_name(freq):
    return f"{freq / 1e6:g} MHz"


def operating_point(directory, found):
    """Bias current of every saturated device and overdrive of every triode device."""
    name = "fullscale_op.txt"
    columns = measure.read_wrdata(os.path.join(directory, name))

    def value(vector_name):
        values = measure.column(columns, vector_name, name)
        if len(values) != 1:
            raise measure.MeasureError(f"{name}: {len(values)} rows, one expected")
        return float(values[0])

    # ngspice gives id in the direction of conduction, whichever way the netlist names the drain.
    bias = {}
    for device in found:
        if not device.triode:
            bias[device.name] = value(device.vector("id"))
            if not bias[device.name] > 0:
                raise measure.MeasureError(f"{device.label} carries {bias[device.name]:.3g} A at the operating point")

    # Each triode device has its source on vss, so its gate-source voltage is vc.
    control = value("v(vc)")
    overdrive = {}
    for device in found:
        if device.triode:
            overdrive[device.name] = control - value(device.vector("vth"))
            if not overdrive[device.name] > 0:
                raise measure.MeasureError(f"{device.label} has {overdrive[device.name] * 1e3:.1f} mV of overdrive, "
                                           f"so it is off")
    return bias, overdrive


def tone_figures(directory, freq, found, bias, overdrive):
    """Worst headroom, current ratio and triode ratio of one tone, each with its device."""
    name = tone_file(freq)
    columns = measure.read_wrdata(os.path.join(directory, name))
    time = measure.column(columns, "time", name)
    start = SETTLE_PERIODS / freq
    stop = (SETTLE_PERIODS + READ_PERIODS) / freq

    def wave(device, quantity):
        return measure.column(columns, device.vector(quantity), name)

    # ngspice gives vds and vdsat of a PMOS as positive magnitudes. Vds is taken with its sign, turned
    # to the schematic's drain, so a device whose drain and source swap reads as out of saturation.
    headroom = []
    current = []
    triode = []
    for device in found:
        if device.triode:
            _, most = measure.window_extremes(time, abs(wave(device, "vds")), start, stop)
            triode.append((most / overdrive[device.name], device.label))
            continue
        margin = device.sign * wave(device, "vds") - wave(device, "vdsat")
        headroom.append((measure.window_extremes(time, margin, start, stop)[0], device.label))
        least, _ = measure.window_extremes(time, wave(device, "id"), start, stop)
        current.append((least / bias[device.name], device.label))

    output = measure.column(columns, "v(outp)", name) - measure.column(columns, "v(outn)", name)
    amplitude = abs(measure.tone(time, output, freq, start, stop))
    return {"headroom": min(headroom), "current": min(current), "triode": max(triode),
            "time": time, "output": output, "amplitude": amplitude, "window": (start, stop)}


def report(directory, found):
    bias, overdrive = operating_point(directory, found)
    print(f"fullscale: {len(bias)} saturated and {len(overdrive)} triode devices", flush=True)

    # each tone on its own
    headroom, current, triode = [], [], []
    for freq in TONES:
        tone = tone_figures(directory, freq, found, bias, overdrive)
        print(f"fullscale: {tone_name(freq)}, output {tone['amplitude'] * 1e3:.4g} mV peak, "
              f"headroom {tone['headroom'][0] * 1e3:.1f} mV ({tone['headroom'][1]}), "
              f"current ratio {tone['current'][0]:.3f} ({tone['current'][1]}), "
              f"triode ratio {tone['triode'][0]:.3f} ({tone['triode'][1]})", flush=True)
        headroom.append(tone["headroom"] + (freq,))
        current.append(tone["current"] + (freq,))
        triode.append(tone["triode"] + (freq,))
        if freq == THD_TONE:
            thd = measure.thd_db(tone["time"], tone["output"], freq, *tone["window"])

    # worst over the tones, with the device and tone that set it
    for figure, scale, (value, device, freq) in (("fs_headroom_mv", 1e3, min(headroom)),
                                                 ("fs_current_ratio", 1, min(current)),
                                                 ("fs_triode_ratio", 1, max(triode))):
        print(f"fullscale: {figure} set by {device} at {tone_name(freq)}", flush=True)
        measure.emit(figure, value * scale)
    measure.emit("fs_thd_db", thd)


def main(directory):
    found = devices(simulate.setting("SIGNOFF_NETLIST"))
    simulate.setting("SIGNOFF_HEADER")
    write_vectors(directory, found)
    print(f"fullscale: {len(found)} devices listed in {VECTORS}", flush=True)
    simulate.run(DECK, directory, "fullscale.log")
    print("fullscale: simulation done", flush=True)
    report(directory, found)


if __name__ == "__main__":
    measure.main(main)
