"""Baycif tuner model from the master and integrator 2"""

import math
import os
import re
import sys

import numpy as np

import measure
import simulate

sys.path.insert(0, simulate.ROOT)
from model import ladder, tuner  # noqa: E402

DECK = "benches/tuner_model.sp"
NODES_DECK = "benches/tuner_model_nodes.sp"
BLOCKS = os.path.join(simulate.ROOT, "benches", "integrator_blocks.spice")
BAYCIF = os.path.join(simulate.ROOT, "spice", "baycif.spice")
TARGET_HZ = 2.1e6
SMALL_SIGNAL_HZ = 1e3

# nets of the tuner cell
GATES = ("ga", "gb")
OUTPUTS = ("da", "db")
SWITCHED = ("csa", "csb")
SUMMING = ("suma", "sumb")
NODE_NETS = ("ga", "gb", "ra", "rb", *OUTPUTS, *SWITCHED, *SUMMING, "miss1_cap", "miss2_cap", "run")
DV_PREFIXES = ("xdv_", "xpt_")
DV_PORTS = ("vdd", "vss", "vcm_tuner", "pbias_on", "nbias_on", "ra", "rb", "auto")
TUNER_PORTS = ("vdd", "vss", "vcm", "nbias", "pbias", "ph1", "ph2", "hold", "rst_n", "auto", "vc")

# the unit copy's branch and integrator 2's nodes in the top level and the blocks
COPY_BRANCH = ("xp", "outp")
INTEGRATOR2 = ("baycif_loops", "a2p", "a2n")
BLOCK_MIMS = ("xc2p", "xc2n")

# node runs: the lock's gm must repeat within NODE_TOLERANCE in at most NODE_PASSES runs
# The loop amplifier's offset stays near 1 mV even in mismatch, while a loop that rests on a clamp
# leaves its summing nodes several mV apart.
NODE_PASSES = 6
NODE_TOLERANCE = 1e-4
BALANCE_V = 3e-3
NODE_LINE = re.compile(r"^tuner_model_nodes: vc (\S+) run (\S+) balance (\S+) drains (\S+) (\S+) summing (\S+) "
                       r"switched (\S+) (\S+)\s*$", re.M)


def cell_elements(text, cell):
    try:
        return tuner.instances(text, cell)
    except tuner.TunerError as error:
        raise measure.MeasureError(f"netlist: {error}") from None


def master_elements(elements):
    """The master's pairs, triode devices, resistors, sources and replica, grown from its pairs' sources."""
    seeds = set()
    for gate, drain in zip(GATES, OUTPUTS):
        pair, triode, source = tuner.branch(elements, gate, drain)
        seeds |= {pair.nodes[2], source.nodes[1]}
    boundary = {*GATES, *OUTPUTS, "vc", "vdd", "vss"}
    nets, members = set(seeds), []
    grown = True
    while grown:
        grown = False
        for element in elements:
            if element not in members and nets & set(element.nodes):
                members.append(element)
                nets |= set(element.nodes) - boundary
                grown = True
    stray = nets & set(TUNER_PORTS)
    if stray:
        raise measure.MeasureError(f"the master reaches the tuner's ports {sorted(stray)}")
    return members


def closed_group(elements, members, ports):
    """Check that the members reach the rest of the cell only through ports."""
    inner = {net for member in members for net in member.nodes} - set(ports)
    others = {net for element in elements if element not in members for net in element.nodes}
    shared = inner & others
    if shared:
        raise measure.MeasureError(f"{', '.join(member.name for member in members)} share {sorted(shared)} "
                                   f"with the rest of the tuner")


def write_cells(directory, elements):
    """The master and the dV source with its PTAT core as subcircuits of their own, with the tuner's sizes."""
    master = master_elements(elements)
    source = [element for element in elements if element.name.startswith(DV_PREFIXES)]
    if not any(element.name.startswith(DV_PREFIXES[0]) for element in source):
        raise measure.MeasureError(f"the tuner has no dV source ({DV_PREFIXES[0]}*)")
    closed_group(elements, source, DV_PORTS)
    with open(os.path.join(directory, "tuner_master.spice"), "w") as handle:
        handle.write("* master and dV source of the tuner, written by benches/tuner_model.py\n")
        handle.write(f".subckt tuner_master vdd vss vc {' '.join(GATES)} {' '.join(OUTPUTS)}\n")
        handle.writelines(element.line() + "\n" for element in master)
        handle.write(".ends tuner_master\n")
        handle.write(f".subckt tuner_dv {' '.join(DV_PORTS)}\n")
        handle.writelines(element.line() + "\n" for element in source)
        handle.write(".ends tuner_dv\n")
    return master


def check_names():
    """Check the biases that the testbench reaches by hierarchical name: xfilter.xloops, xfull and xbare."""
    with open(BAYCIF) as handle:
        text = handle.read()
    with open(BLOCKS) as handle:
        blocks = handle.read()
    if [(element.name, element.model) for element in cell_elements(text, "baycif")] != [("xloops", "baycif_loops")]:
        raise measure.MeasureError(f"{BAYCIF}: baycif holds more or less than its loops, xloops")
    for path, elements in ((BAYCIF, cell_elements(text, "baycif_loops")),
                           (BLOCKS, cell_elements(blocks, "integrator_blocks"))):
        biases = [element.nodes for element in elements if element.model == "bias"]
        if len(biases) != 1 or biases[0][3:] != ["nbias", "pbias", "vcm"]:
            raise measure.MeasureError(f"{path}: no single bias on nets nbias, pbias and vcm")


def write_bare_blocks(directory):
    """The integrator blocks with integrator 2's MIM removed, under a name of their own."""
    with open(BLOCKS) as handle:
        text = handle.read()
    text, renamed = re.subn(r"(?im)^(\.(?:subckt|ends)\s+)integrator_blocks\b", r"\g<1>integrator_blocks_bare", text)
    removed = 0
    for name in BLOCK_MIMS:
        text, count = re.subn(rf"(?im)^{name}\s.*\n", "", text)
        removed += count
    if renamed != 2 or removed != len(BLOCK_MIMS):
        raise measure.MeasureError(f"{BLOCKS}: {renamed} of 2 names and {removed} of 2 MIM lines found")
    with open(os.path.join(directory, "integrator_blocks_bare.spice"), "w") as handle:
        handle.write(text)


def check_nets(elements):
    """Check the tuner's nets that the node runs reach by hierarchical name."""
    nets = {net for element in elements for net in element.nodes}
    missing = [net for net in NODE_NETS if net not in nets]
    if missing:
        raise measure.MeasureError(f"the tuner has no net {', '.join(missing)}")


def write_params(directory, gm, drains):
    """The lock's gm for the netlist and for the lock search, and the master's drains over vcm."""
    with open(os.path.join(directory, "tuner_model_params.spice"), "w") as handle:
        handle.write("* gm of the lock, written by benches/tuner_model.py\n")
        handle.write(f".param gm_lock = {gm!r}\n")
    with open(os.path.join(directory, "tuner_model_target.ctl"), "w") as handle:
        handle.write("* gm of the lock and the master's drains, written by benches/tuner_model.py\n")
        handle.write(f"let gm_target = {gm!r}\nlet drain_a = {drains[0]!r}\nlet drain_b = {drains[1]!r}\n")


def run_nodes(directory, gm):
    """One node run with each switched capacitor replaced by 1/gm."""
    with open(os.path.join(directory, "tuner_model_nodes.spice"), "w") as handle:
        handle.write("* resistor of each switched capacitor, written by benches/tuner_model.py\n")
        handle.write(f".param switched_ohm = {1 / gm!r}\n")
    with open(os.path.join(directory, "tuner_model_nodes.ctl"), "w") as handle:
        handle.write("* f_sw, written by benches/tuner_model.py\n")
        handle.write(f"let switch_hz = {tuner.SWITCH_HZ!r}\n")
    path = os.path.join(directory, "tuner_model_nodes.log")
    text = simulate.run(NODES_DECK, directory, "tuner_model_nodes.log")
    return node_figures(text, path, float(simulate.setting("SIGNOFF_VDD")))


def node_figures(text, path, supply):
    """Lock, balance and node capacitances of one node run, each side's C_s averaged."""
    rows = NODE_LINE.findall(text)
    if len(rows) != 1:
        raise measure.MeasureError(f"{path}: {len(rows)} node lines, one expected")
    try:
        values = [float(value) for value in rows[0]]
    except ValueError:
        raise measure.MeasureError(f"{path}: node line {rows[0]} holds no numbers") from None
    vc, run, balance, drain_a, drain_b, summing, switched_a, switched_b = map(
        float, measure.finite(values, f"{path} node line"))
    if not run > supply / 2:
        raise measure.MeasureError(f"{path}: the tuner is not running (run at {run:.3g} V)")
    if not abs(balance) < BALANCE_V:
        raise measure.MeasureError(f"{path}: the summing nodes stand {balance * 1e3:.4g} mV apart, so the tuner "
                                   f"did not lock on the resistors")
    if not min(summing, switched_a, switched_b) > 0:
        raise measure.MeasureError(f"{path}: a node reads no capacitance")
    return {"vc": vc, "balance": balance, "drains": (drain_a, drain_b), "summing": summing,
            "switched": (switched_a + switched_b) / 2}


def settle_nodes(measure_nodes, sizes):
    """C_s with its switches and the summing node at the lock that they give.

    The summing node's capacitance follows the loop amplifier's bias, which follows vc, so the
    resistor is set from the last run's nodes until the lock's gm repeats.
    """
    gm = tuner.locked_gm(sizes["switched"], sizes["summing_mim"])
    for _ in range(NODE_PASSES):
        nodes = measure_nodes(gm)
        for name, mim in (("switched", sizes["switched"]), ("summing", sizes["summing_mim"])):
            if not nodes[name] > mim:
                raise measure.MeasureError(f"the {name} node reads {nodes[name] * 1e12:.4g} pF, less than its "
                                           f"{mim * 1e12:.4g} pF of MIM")
        try:
            settled = tuner.locked_gm(nodes["switched"], nodes["summing"])
        except tuner.TunerError as error:
            raise measure.MeasureError(f"lock: {error}") from None
        print(f"tuner_model: resistor {1 / gm:.6g} Ohm, lock at vc {nodes['vc']:.4f} V, summing node "
              f"{nodes['summing'] * 1e12:.5g} pF, lock gm {settled * 1e6:.6g} uS", flush=True)
        if abs(settled / gm - 1) < NODE_TOLERANCE:
            return dict(nodes, gm=settled)
        gm = settled
    raise measure.MeasureError(f"the lock's gm still moves by {abs(settled / gm - 1) * 100:.3g}% after "
                               f"{NODE_PASSES} node runs")


def kit_mim(header):
    """The MIM terms of the cap parameter file that the corner's header includes."""
    with open(header) as handle:
        text = handle.read()
    files = re.findall(r"(?im)^\.include\s+['\"]?(\S*parameters_cap_\w+\.spice)", text)
    factor = re.findall(r"(?im)^\.param\s+corner_factor\s*=\s*(\S+)", text)
    if len(files) != 1 or len(factor) != 1:
        raise measure.MeasureError(f"{header}: {len(files)} cap parameter files and {len(factor)} corner factors")
    with open(files[0]) as handle:
        try:
            return tuner.kit_mim(handle.read(), float(factor[0])), files[0]
        except (tuner.TunerError, ValueError) as error:
            raise measure.MeasureError(f"{files[0]}: {error}") from None


# figures from the runs

def side_signal(columns, path):
    """Current per side in the direction of the signal, half of what db sources less what da sources."""
    return (measure.column(columns, "i(vdb)", path) - measure.column(columns, "i(vda)", path)) / 2


def half_dv(columns, path):
    return (measure.column(columns, "v(ra)", path) - measure.column(columns, "v(rb)", path)) / 2


def lock_vc(directory, gm_target):
    """vc where the master's large-signal gm over +-dV rises through the lock's."""
    path_dv, at_dv = read(directory, "tuner_model_sweep_dv.txt")
    path_zero, at_zero = read(directory, "tuner_model_sweep_zero.txt")
    vc = measure.increasing_scale(measure.column(at_dv, "v(vc)", path_dv), "lock sweep")
    if not np.allclose(vc, measure.column(at_zero, "v(vc)", path_zero)):
        raise measure.MeasureError(f"{path_zero}: vc differs from {path_dv}")
    dv = half_dv(at_dv, path_dv)
    if not np.all(dv > 0):
        raise measure.MeasureError(f"{path_dv}: the reservoirs are not vcm +- dV")
    gm = (side_signal(at_dv, path_dv) - side_signal(at_zero, path_zero)) / dv
    return crossing(vc, gm, gm_target)


def crossing(vc, gm, target):
    """First vc where gm rises through target, linear between points."""
    above = np.nonzero((gm[:-1] < target) & (gm[1:] >= target))[0]
    if gm[0] >= target or len(above) == 0:
        raise measure.MeasureError(f"the master's gm runs {gm.min() * 1e6:.4g} to {gm.max() * 1e6:.4g} uS over vc "
                                   f"{vc[0]:.3g} to {vc[-1]:.3g} V and never rises through the lock's "
                                   f"{target * 1e6:.4g} uS")
    index = above[0]
    share = (target - gm[index]) / (gm[index + 1] - gm[index])
    return float(vc[index] + share * (vc[index + 1] - vc[index]))


def read(directory, name):
    path = os.path.join(directory, name)
    return path, measure.read_wrdata(path)


def single(values, path, what):
    values = np.atleast_1d(values)
    if len(values) != 1:
        raise measure.MeasureError(f"{path}: {len(values)} points of {what}, one expected")
    return float(np.real(values[0]))


def ac_at(freq, values, where):
    if not freq[0] * 0.999 <= where <= freq[-1] * 1.001:
        raise measure.MeasureError(f"{where:.4g} Hz lies outside the AC run")
    return complex(np.interp(where, freq, values.real) + 1j * np.interp(where, freq, values.imag))


def master_figures(directory):
    """The master's dV, large-signal gm, offset and small-signal gm at the lock.

    The large-signal gm is read with the drains where the steering switches leave them and at vcm.
    """
    path_zero, zero = read(directory, "tuner_model_zero.txt")
    offset = single(side_signal(zero, path_zero), path_zero, "offset")
    large, dv = {}, {}
    for name in ("large", "large_vcm"):
        path, columns = read(directory, f"tuner_model_{name}.txt")
        dv[name] = single(half_dv(columns, path), path, "dV")
        large[name] = (single(side_signal(columns, path), path, "signal") - offset) / dv[name]

    path, columns = read(directory, "tuner_model_ac.txt")
    freq = measure.column(columns, "frequency", path).real
    # the gates are driven +-0.5 V, so the half-circuit drive is 0.5 V
    gm_small = ac_at(freq, side_signal(columns, path), SMALL_SIGNAL_HZ).real / 0.5
    vc = single(measure.column(zero, "v(vc)", path_zero), path_zero, "vc")
    return {"vc": vc, "dv": dv["large"], "offset": offset, "gm_large": large["large"], "gm_vcm": large["large_vcm"],
            "gm_small": gm_small}


def integrator2_figures(directory, prefix, drive):
    """Half-circuit capacitance of integrator 2's nodes and the unit copy's gm."""
    path, columns = read(directory, "tuner_model_ac.txt")
    freq = measure.column(columns, "frequency", path).real

    def current(name):
        return measure.ac_current(columns, name, path)

    # the servo's current leaves the node, so it comes off the drive
    into = [current(f"v{drive}p") - current(f"vservo{prefix}p"), current(f"v{drive}n") - current(f"vservo{prefix}n")]
    voltage = (measure.column(columns, f"v({prefix}2p)", path) - measure.column(columns, f"v({prefix}2n)", path)) / 2
    if np.any(voltage == 0):
        raise measure.MeasureError(f"{path}: integrator 2 ({prefix}) does not move")
    admittance = measure.mode_of(into, "dm") / voltage
    unity = 1 / (2 * math.pi * ladder.TAU[2])
    capacitance = ac_at(freq, admittance, unity).imag / (2 * math.pi * unity)

    # each probe carries the copy's drain current out of the copy
    sunk = measure.mode_of([-current(f"v{prefix}k23p"), -current(f"v{prefix}k23n")], "dm")
    gm = ac_at(freq, sunk / voltage, SMALL_SIGNAL_HZ).real
    return capacitance, gm


def filter_cutoff(directory):
    """-3 dB frequency of the transistor filter at the lock."""
    path, columns = read(directory, "tuner_model_response.txt")
    freq = measure.column(columns, "frequency", path).real
    response = measure.column(columns, "v(outp)", path) - measure.column(columns, "v(outn)", path)
    if not np.iscomplexobj(response):
        raise measure.MeasureError(f"{path}: AC data expected")
    return ladder.figures(freq, response)["f3db_hz"]


def report(directory, lock, sizes, nodes):
    switched, ratio, mim_2 = sizes["switched"], sizes["ratio"], sizes["mim_2"]
    master = master_figures(directory)
    total, gm_copy = integrator2_figures(directory, "f", "full")
    bare, _ = integrator2_figures(directory, "b", "bare")
    if not total > bare > 0:
        raise measure.MeasureError(f"integrator 2 reads {total:.4g} F with its MIM and {bare:.4g} F without")

    # the MIM that the runs remove must be the one the ideal lock counts
    # The two blocks draw their mismatch apart, which moves the removed MIM by up to about 0.5%, so
    # the share is read from the blocks with the MIM, less the kit's MIM.
    if abs((total - bare) / mim_2 - 1) > 0.02:
        raise measure.MeasureError(f"the runs remove {(total - bare) * 1e12:.4g} pF of MIM from integrator 2, "
                                   f"the kit's terms give {mim_2 * 1e12:.4g} pF")
    if abs(master["vc"] - lock) > 1e-4:
        raise measure.MeasureError(f"the deck locked at vc {master['vc']:.5f} V, its sweeps at {lock:.5f} V")
    share = 1 - mim_2 / total
    sawtooth = tuner.sawtooth_ratio(nodes["switched"], nodes["summing"])
    measured_ratio = gm_copy / master["gm_small"]
    unity_2 = gm_copy / (2 * math.pi * total)
    filter_hz = filter_cutoff(directory)
    print(f"tuner_model: C_s {switched * 1e12:.5g} pF, master at 1/{ratio:g} of the unit copy, "
          f"integrator 2's MIM {mim_2 * 1e12:.5g} pF per side", flush=True)
    print(f"tuner_model: lock at vc {lock:.4f} V, dV {master['dv'] * 1e3:.4g} mV, master gm "
          f"{master['gm_small'] * 1e6:.5g} uS small-signal and {master['gm_large'] * 1e6:.5g} uS over +-dV "
          f"({master['gm_vcm'] * 1e6:.5g} uS with its drains at vcm), "
          f"C_s*f_sw {tuner.master_gm(switched) * 1e6:.5g} uS", flush=True)
    print(f"tuner_model: integrator 2, {total * 1e12:.5g} pF per side with its MIM, {bare * 1e12:.5g} pF without, "
          f"unit copy {gm_copy * 1e6:.5g} uS, {measured_ratio:.4f} times the master, f_u2 {unity_2 / 1e6:.5g} MHz",
          flush=True)
    print(f"tuner_model: C_s {nodes['switched'] * 1e12:.5g} pF with its switches, the summing node "
          f"{nodes['summing'] * 1e12:.5g} pF with {sizes['summing_mim'] * 1e12:.5g} pF of MIM, sawtooth ratio "
          f"{sawtooth:.5f}, {sawtooth * switched / nodes['switched']:.5f} against C_s's MIM alone", flush=True)
    print(f"tuner_model: the transistor filter at the lock vc, {filter_hz / 1e6:.5g} MHz", flush=True)

    ideal = tuner.ideal_cutoff(switched, ratio, mim_2)
    terms = {
        "master offset": tuner.master_offset_term(master["offset"], master["gm_large"], master["dv"]),
        "charge per cycle": tuner.charge_term(nodes["switched"] / switched - 1),
        "sawtooth": tuner.sawtooth_term(sawtooth),
        "non-MIM share": tuner.non_mim_term(share),
        "amplifier offset": tuner.amplifier_offset_term(nodes["balance"], master["dv"]),
        "steering drop": tuner.steering_term(master["gm_vcm"], master["gm_large"]),
        "large signal": tuner.large_signal_term(master["gm_small"], master["gm_vcm"]),
        "copy ratio": tuner.copy_ratio_term(measured_ratio, ratio),
        "ladder": tuner.ladder_term(filter_hz, tuner.ladder_cutoff(unity_2)),
    }
    cutoff = tuner.predicted_cutoff(ideal, terms)
    for name, factor in terms.items():
        print(f"tuner_model: term {name} {tuner.error_pct(factor):+.4f}%", flush=True)
    print(f"tuner_model: ideal lock {ideal / 1e6:.5g} MHz, predicted {cutoff / 1e6:.5g} MHz, "
          f"largest term {tuner.dominant(terms)}; the settling and charge injection of each phase are not "
          f"measured here and count as zero", flush=True)

    measure.emit("lock_vc_v", lock)
    measure.emit("dv_mv", master["dv"] * 1e3)
    measure.emit("cs_pf", switched * 1e12)
    measure.emit("gm_small_us", master["gm_small"] * 1e6)
    measure.emit("gm_large_us", master["gm_large"] * 1e6)
    measure.emit("large_signal_pct", tuner.error_pct(terms["large signal"]))
    measure.emit("master_offset_pct", tuner.error_pct(terms["master offset"]))
    measure.emit("amplifier_offset_mv", nodes["balance"] * 1e3)
    measure.emit("amplifier_offset_pct", tuner.error_pct(terms["amplifier offset"]))
    measure.emit("steering_pct", tuner.error_pct(terms["steering drop"]))
    measure.emit("switched_pf", nodes["switched"] * 1e12)
    measure.emit("charge_pct", tuner.error_pct(terms["charge per cycle"]))
    measure.emit("summing_pf", nodes["summing"] * 1e12)
    measure.emit("summing_non_mim_pct", 100 * (1 - sizes["summing_mim"] / nodes["summing"]))
    measure.emit("sawtooth_ratio", sawtooth)
    measure.emit("resistor_ratio", sawtooth * switched / nodes["switched"])
    measure.emit("sawtooth_pct", tuner.error_pct(terms["sawtooth"]))
    measure.emit("resistor_lock_vc_v", nodes["vc"])
    measure.emit("c2_pf", total * 1e12)
    measure.emit("non_mim_pct", 100 * share)
    measure.emit("copy_ratio", measured_ratio)
    measure.emit("ladder_pct", tuner.error_pct(terms["ladder"]))
    measure.emit("filter_mhz", filter_hz / 1e6)
    measure.emit("ideal_mhz", ideal / 1e6)
    measure.emit("cutoff_mhz", cutoff / 1e6)
    measure.emit("cutoff_err_pct", 100 * (cutoff / TARGET_HZ - 1))


def sizes_of(netlist_path, header_path):
    """C_s, the master's width ratio and integrator 2's MIM, from the netlist, the top level and the kit."""
    with open(netlist_path) as handle:
        text = handle.read()
    elements = cell_elements(text, "tuner")
    copy = cell_elements(text, "copy")
    with open(BAYCIF) as handle:
        top = cell_elements(handle.read(), INTEGRATOR2[0])
    mim, kit_file = kit_mim(header_path)
    try:
        sides = [tuner.mim_capacitance(elements, net, mim) for net in SWITCHED]
        summing = [tuner.mim_capacitance(elements, net, mim) for net in SUMMING]
        ratio = tuner.width_ratio(tuner.branch(copy, *COPY_BRANCH), tuner.branch(elements, GATES[0], OUTPUTS[0]))
        mims = [tuner.mim_capacitance(top, net, mim) for net in INTEGRATOR2[1:]]
    except tuner.TunerError as error:
        raise measure.MeasureError(f"sizes: {error}") from None
    if mims[0] != mims[1]:
        raise measure.MeasureError(f"integrator 2's MIM differs between its nodes: {mims}")
    if summing[0] != summing[1]:
        raise measure.MeasureError(f"the summing nodes' MIM differs between the sides: {summing}")
    print(f"tuner_model: MIM {mim.density * 1e15:.4g} fF/um2 and {mim.edge:.4g} um of edge from {kit_file}",
          flush=True)
    # both sides add into one lock, so the mean of the two C_s counts
    return elements, {"switched": sum(sides) / 2, "ratio": ratio, "mim_2": mims[0], "summing_mim": summing[0]}


def main(directory):
    netlist_path = simulate.setting("SIGNOFF_NETLIST")
    elements, sizes = sizes_of(netlist_path, simulate.setting("SIGNOFF_HEADER"))
    master = write_cells(directory, elements)
    print(f"tuner_model: master of {len(master)} elements written", flush=True)

    check_nets(elements)
    check_names()
    write_bare_blocks(directory)

    # C_s and the summing node at the lock, for the lock's gm
    nodes = settle_nodes(lambda gm: run_nodes(directory, gm), sizes)
    write_params(directory, nodes["gm"], nodes["drains"])

    simulate.run(DECK, directory, "tuner_model.log")
    print("tuner_model: simulation done", flush=True)

    # the deck finds the lock itself, and its sweeps must agree
    lock = lock_vc(directory, nodes["gm"])
    try:
        report(directory, lock, sizes, nodes)
    except ladder.ModelError as error:
        raise measure.MeasureError(f"tuner_model: {error}") from None


if __name__ == "__main__":
    measure.main(main)
