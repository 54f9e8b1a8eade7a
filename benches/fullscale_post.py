"""Baycif full-scale headroom and distortion"""

import os

import measure

TONES = (1.8e6, 1.92e6, 2.2e6)
THD_TONE = 1.8e6
SETTLE_PERIODS = 10
READ_PERIODS = 2

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

INTEGRATORS = ("xint1", "xint2", "xint3")
COPIES = ("xk11", "xk21a", "xk21b", "xk12", "xk32", "xk23a", "xk23b", "xk33", "xk3o")

# devices of one integrator and of one copy, by model
INTEGRATOR_SATURATED = ((NFET, ("xm1p", "xm1n", "xm2p", "xm2n", "xm5p", "xm5n", "xm6p", "xm6n")),
                        (PFET_LVT, ("xm3p", "xm4p", "xm3n", "xm4n", "xm7")))
INTEGRATOR_TRIODE = ((NFET_LVT, ("xt1p", "xt1n", "xt2p", "xt2n", "xt6p", "xt6n")),)
COPY_SATURATED = ((NFET, ("xm1", "xm2")), (PFET_LVT, ("xm5", "xm6")))
COPY_TRIODE = ((NFET_LVT, ("xm3", "xm4")),)


def devices(instances, groups):
    return [(f"{instance}.{name}", model)
            for instance in instances for model, names in groups for name in names]


SATURATED = devices(INTEGRATORS, INTEGRATOR_SATURATED) + devices(COPIES, COPY_SATURATED)
TRIODE = devices(INTEGRATORS, INTEGRATOR_TRIODE) + devices(COPIES, COPY_TRIODE)


def vector(device, model, quantity):
    return f"@m.xfilter.xloops.{device}.m{model}[{quantity}]"


def tone_file(freq):
    return f"fullscale_{round(freq / 1e3)}k.txt"


def tone_name(freq):
    return f"{freq / 1e6:g} MHz"


def operating_point(directory):
    """Bias current of every saturated device and overdrive of every triode device."""
    name = "fullscale_op.txt"
    columns = measure.read_wrdata(os.path.join(directory, name))

    def value(vector_name):
        values = measure.column(columns, vector_name, name)
        if len(values) != 1:
            raise measure.MeasureError(f"{name}: {len(values)} rows, one expected")
        return float(values[0])

    bias = {}
    for device, model in SATURATED:
        bias[device] = value(vector(device, model, "id"))
        if not bias[device] > 0:
            raise measure.MeasureError(f"{device} carries {bias[device]:.3g} A at the operating point")

    # Each triode device has its source on vss, so its gate-source voltage is vc.
    control = value("v(vc)")
    overdrive = {}
    for device, model in TRIODE:
        overdrive[device] = control - value(vector(device, model, "vth"))
        if not overdrive[device] > 0:
            raise measure.MeasureError(f"{device} has {overdrive[device] * 1e3:.1f} mV of overdrive, so it is off")
    return bias, overdrive


def tone_figures(directory, freq, bias, overdrive):
    """Worst headroom, current ratio and triode ratio of one tone, each with its device."""
    name = tone_file(freq)
    columns = measure.read_wrdata(os.path.join(directory, name))
    time = measure.column(columns, "time", name)
    start = SETTLE_PERIODS / freq
    stop = (SETTLE_PERIODS + READ_PERIODS) / freq

    def wave(device, model, quantity):
        return measure.column(columns, vector(device, model, quantity), name)

    # ngspice gives vds and vdsat of a PMOS as positive magnitudes. Vds is taken with its sign, so a
    # device whose drain and source swap reads as out of saturation.
    headroom = []
    current = []
    for device, model in SATURATED:
        margin = wave(device, model, "vds") - wave(device, model, "vdsat")
        headroom.append((measure.window_extremes(time, margin, start, stop)[0], device))
        least, _ = measure.window_extremes(time, wave(device, model, "id"), start, stop)
        current.append((least / bias[device], device))

    triode = []
    for device, model in TRIODE:
        _, most = measure.window_extremes(time, abs(wave(device, model, "vds")), start, stop)
        triode.append((most / overdrive[device], device))

    output = measure.column(columns, "v(outp)", name) - measure.column(columns, "v(outn)", name)
    amplitude = abs(measure.tone(time, output, freq, start, stop))
    return {"headroom": min(headroom), "current": min(current), "triode": max(triode),
            "time": time, "output": output, "amplitude": amplitude, "window": (start, stop)}


def report(directory):
    bias, overdrive = operating_point(directory)
    print(f"fullscale: {len(bias)} saturated and {len(overdrive)} triode devices", flush=True)

    # each tone on its own
    headroom, current, triode = [], [], []
    for freq in TONES:
        found = tone_figures(directory, freq, bias, overdrive)
        print(f"fullscale: {tone_name(freq)}, output {found['amplitude'] * 1e3:.4g} mV peak, "
              f"headroom {found['headroom'][0] * 1e3:.1f} mV ({found['headroom'][1]}), "
              f"current ratio {found['current'][0]:.3f} ({found['current'][1]}), "
              f"triode ratio {found['triode'][0]:.3f} ({found['triode'][1]})", flush=True)
        headroom.append(found["headroom"] + (freq,))
        current.append(found["current"] + (freq,))
        triode.append(found["triode"] + (freq,))
        if freq == THD_TONE:
            thd = measure.thd_db(found["time"], found["output"], freq, *found["window"])

    # worst over the tones, with the device and tone that set it
    for figure, scale, (value, device, freq) in (("fs_headroom_mv", 1e3, min(headroom)),
                                                 ("fs_current_ratio", 1, min(current)),
                                                 ("fs_triode_ratio", 1, max(triode))):
        print(f"fullscale: {figure} set by {device} at {tone_name(freq)}", flush=True)
        measure.emit(figure, value * scale)
    measure.emit("fs_thd_db", thd)


if __name__ == "__main__":
    measure.main(report)
