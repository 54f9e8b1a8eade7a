# Tuner model tests

import math
import os

import numpy as np
import pytest

import measure
import runs
import tuner_model

# tuner_model puts the project root on the path, so the model package imports after it
from model import ladder, tuner  # noqa: E402

MeasureError = measure.MeasureError
TunerError = tuner.TunerError

# the ideal ladder's -3 dB frequency at its own f_u2
F3DB_HZ = 2.099e6
UNITY_2_HZ = 1 / (2 * math.pi * ladder.TAU[2])

# C_s, the width ratio and the C2 whose lock puts f_u2 exactly on the ladder's
SWITCHED = 5e-12
RATIO = 4.0
GM_MASTER = 24e-6
C2_ON_LADDER = RATIO * GM_MASTER * ladder.TAU[2]

KIT_HIGH = """
.param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""

COPY = """
.subckt copy vdd vss vc xp xn cp outp outn
xm1 outp xp sp vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4
xm3 sp vc vss vss sky130_fd_pr__nfet_01v8_lvt w=17.6 l=8 nf=4
xr1 sp vss vss sky130_fd_pr__res_high_po w=0.69 l=34
xm5 outp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4
.ends copy
"""

TUNER = """
.subckt tuner vdd vss vcm nbias pbias ph1 ph2 hold rst_n auto vc missing
xma da ga sa vss sky130_fd_pr__nfet_01v8 w=5 l=4
xmb db gb sb vss sky130_fd_pr__nfet_01v8 w=5 l=4
xta sa vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=8
xtb sb vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=8
xra sa ra2 vss sky130_fd_pr__res_high_po w=0.69 l=34
xra2 ra2 vss vss sky130_fd_pr__res_high_po w=0.69 l=34
xpa da cpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8
xpb db cpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8
xqd cpm cpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8
* the steering switch on da stays outside the master
xsta_p da runb suma vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xdv_src ra pt_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8
xdv_ra ra vcm_tuner vss sky130_fd_pr__res_high_po w=0.69 l=43
xpt_p2 pt_b pt_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xpt_off pt_b auto vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xs1a_n csa ph1 ra vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xcsa1 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63
+ l=19.63
xcsa2 csa vss sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63 ; second unit
.ends tuner
"""


TUNER_RUN = TUNER.replace(".ends tuner", """xs2a_n csa ph2 suma vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
xs1b_n csb ph1 rb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15
xs2b_n csb ph2 sumb vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15
xsgb_n gb ph1 rb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xmiss1_rst miss1_cap ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmiss2_rst miss2_cap ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinv_run_n runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends tuner""")


# ideal lock

def test_lock_sets_gm_to_cs_times_fsw():
    print(f"f_sw {tuner.SWITCH_HZ / 1e6:g} MHz from {tuner.CLOCK_HZ / 1e6:g} MHz over {tuner.PHASE_STATES} states")
    assert tuner.SWITCH_HZ == pytest.approx(4.8e6)
    assert tuner.master_gm(SWITCHED) == pytest.approx(GM_MASTER, rel=1e-12)
    assert tuner.unity_gain_hz(SWITCHED, RATIO, C2_ON_LADDER) == pytest.approx(UNITY_2_HZ, rel=1e-12)


@pytest.mark.parametrize("scale", [1.0, 1.1, 0.9])
def test_ideal_lock_is_the_ladder_scaled(scale):
    found = tuner.ideal_cutoff(SWITCHED, RATIO, C2_ON_LADDER / scale)
    print(f"C2 over {scale:g}: ideal lock {found / 1e6:.4f} MHz")
    assert found == pytest.approx(scale * F3DB_HZ, abs=1e3 * scale)


@pytest.mark.parametrize("arguments", [(0.0, RATIO, C2_ON_LADDER), (SWITCHED, -4.0, C2_ON_LADDER),
                                       (SWITCHED, RATIO, math.nan), (SWITCHED, RATIO, None)])
def test_ideal_lock_rejects_a_missing_size(arguments):
    with pytest.raises(TunerError):
        tuner.ideal_cutoff(*arguments)


# kit MIM and sizes

def test_kit_mim_at_the_high_corner():
    mim = tuner.kit_mim(KIT_HIGH)
    print(f"high corner: {mim}")
    assert mim.density == pytest.approx(2.23e-15, rel=1e-12)
    assert mim.edge == pytest.approx(0.245, rel=1e-12)
    assert mim.capacitance(19.63, 19.63) == pytest.approx(2.23e-15 * 19.875 ** 2, rel=1e-12)


def test_kit_mim_of_the_kit_gives_integrator_1s_plates():
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous",
                        "parameters_cap_nom.spice")
    with open(path) as handle:
        mim = tuner.kit_mim(handle.read())
    print(f"nominal kit: {mim}, 16 units {16 * mim.capacitance(19.63, 19.63) * 1e12:.4f} pF")
    assert 16 * mim.capacitance(19.63, 19.63) == pytest.approx(12.52e-12, rel=1e-3)


@pytest.mark.parametrize("text", [KIT_HIGH.replace("sw_cap_mim_dw", "sw_cap_mim_xx"),
                                  KIT_HIGH.replace("2e-15+", "2e-15*"), "", KIT_HIGH.replace("2e-15", "2")])
def test_kit_mim_rejects_a_garbled_file(text):
    with pytest.raises(TunerError):
        tuner.kit_mim(text)


def test_switched_capacitor_and_width_ratio_from_the_netlists():
    elements = tuner.instances(TUNER, "tuner")
    mim = tuner.Mim(2e-15, 0.15)
    assert tuner.mim_capacitance(elements, "csa", mim) == pytest.approx(2 * 2e-15 * 19.78 ** 2, rel=1e-12)
    ratio = tuner.width_ratio(tuner.branch(tuner.instances(COPY, "copy"), "xp", "outp"),
                              tuner.branch(elements, "ga", "da"))
    print(f"master at 1/{ratio:g}")
    assert ratio == pytest.approx(4.0, rel=1e-12)


def test_first_definition_of_a_cell_counts():
    text = COPY + COPY.replace("w=20", "w=40")
    assert tuner.branch(tuner.instances(text, "copy"), "xp", "outp")[0].params["w"] == 20


@pytest.mark.parametrize("change", [("xta sa vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4", "xta sa vc vss vss "
                                     "sky130_fd_pr__nfet_01v8_lvt w=4.0"), ("w=12 l=8", "w=12 l=4")])
def test_a_master_that_is_no_scaled_copy_raises(change):
    elements = tuner.instances(TUNER.replace(*change), "tuner")
    with pytest.raises(TunerError):
        tuner.width_ratio(tuner.branch(tuner.instances(COPY, "copy"), "xp", "outp"), tuner.branch(elements, "ga", "da"))


@pytest.mark.parametrize("text, cell", [(TUNER, "copy"), (TUNER.replace("w=40 l=8", "w=40u l=8"), "tuner"),
                                        (TUNER.replace(".ends tuner", ""), "tuner")])
def test_missing_or_garbled_netlist_raises(text, cell):
    with pytest.raises(TunerError):
        tuner.instances(text, cell)


def test_a_multiplied_mim_raises():
    elements = tuner.instances(TUNER.replace("l=19.63 ;", "l=19.63 m=2 ;"), "tuner")
    with pytest.raises(TunerError):
        tuner.mim_capacitance(elements, "csa", tuner.Mim(2e-15, 0.15))


# error terms, each with its sign on a hand-computed case

@pytest.mark.parametrize("offset, expected", [(10e-9, 0.996), (-10e-9, 1.004)])
def test_master_offset_along_its_signal_lowers_the_cutoff(offset, expected):
    # 10 nA against 25 uS * 100 mV = 2.5 uA
    assert tuner.master_offset_term(offset, 25e-6, 0.1) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("offset, expected", [(1e-3, 0.995), (-1e-3, 1.005)])
def test_amplifier_offset_takes_half_from_each_side(offset, expected):
    # 0.5 mV on each summing node against dV = 100 mV
    assert tuner.amplifier_offset_term(offset, 0.1) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("error, expected", [(-1e-3, 0.999), (2e-3, 1.002)])
def test_charge_per_cycle_moves_the_cutoff_with_it(error, expected):
    assert tuner.charge_term(error) == pytest.approx(expected, rel=1e-12)


def test_non_mim_share_slows_the_integrators():
    # 1.9 pF of gates and junctions beside 5.9 pF of MIM
    assert tuner.non_mim_term(1.9 / 7.8) == pytest.approx(5.9 / 7.8, rel=1e-12)


@pytest.mark.parametrize("small, large, expected", [(27e-6, 26e-6, 27 / 26), (26e-6, 27e-6, 26 / 27)])
def test_large_signal_gm_below_small_signal_raises_the_cutoff(small, large, expected):
    assert tuner.large_signal_term(small, large) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("at_vcm, past, expected", [(23.0e-6, 22.9e-6, 230 / 229), (22.9e-6, 23.0e-6, 229 / 230)])
def test_steering_drop_lowers_the_master_and_raises_the_cutoff(at_vcm, past, expected):
    assert tuner.steering_term(at_vcm, past) == pytest.approx(expected, rel=1e-12)


def test_copy_ratio_and_ladder_terms():
    assert tuner.copy_ratio_term(3.96, 4.0) == pytest.approx(0.99, rel=1e-12)
    assert tuner.ladder_term(2.2e6, 2.0e6) == pytest.approx(1.1, rel=1e-12)


# sawtooth on the summing nodes

def stepped_lock(switched, summing, dv=0.1, steps=100, cycles=60, halvings=50):
    """Master current that holds a summing node's cycle average at zero, found by stepping the cycle.

    Each cycle shares C_s, charged to dV, with the summing node through ph2, drains both for ph2
    and the summing node alone for the three phases after it, and a search on the current sets
    the average of the last cycle to zero.
    """
    cycle = 1 / tuner.SWITCH_HZ
    step = cycle / (tuner.PHASE_STATES * steps)

    def last_average(current):
        level = 0.0
        for _ in range(cycles):
            level = (switched * dv + summing * level) / (switched + summing)
            drop = np.concatenate([np.full(steps, current * step / (switched + summing)),
                                   np.full(3 * steps, current * step / summing)])
            levels = level - np.cumsum(drop) + drop / 2
            level -= drop.sum()
        return levels.mean()

    low, high = 0.0, 2 * switched * dv / cycle
    for _ in range(halvings):
        middle = (low + high) / 2
        if last_average(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("switched, summing, expected", [(1.0, 1.0, 81 / 64), (1.0, 3.0, 139 / 128),
                                                         (5e-12, 5e-12, 81 / 64)])
def test_sawtooth_ratio_by_hand(switched, summing, expected):
    # equal capacitors, a quarter cycle of ph2: k = (9/16)/2 - (1/16)/4 = 17/64
    found = tuner.sawtooth_ratio(switched, summing)
    print(f"C_s {switched:g}, C_p {summing:g}: ratio {found:.6f}")
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("switched, summing", [(5.58e-12, 8.74e-12), (5e-12, 5e-12), (6.2e-12, 20e-12)])
def test_sawtooth_ratio_matches_the_stepped_cycle(switched, summing):
    current = stepped_lock(switched, summing)
    stepped = switched * tuner.SWITCH_HZ * 0.1 / current
    print(f"C_s {switched * 1e12:g} pF, C_p {summing * 1e12:g} pF: stepped {stepped:.5f}, "
          f"closed form {tuner.sawtooth_ratio(switched, summing):.5f}")
    assert stepped == pytest.approx(tuner.sawtooth_ratio(switched, summing), rel=1e-4)


def test_sawtooth_fades_with_a_large_summing_node():
    ratios = [tuner.sawtooth_ratio(5e-12, summing) for summing in (5e-12, 10e-12, 100e-12, 1e-6)]
    print(f"ratios {ratios}")
    assert ratios == sorted(ratios, reverse=True)
    assert ratios[-1] == pytest.approx(1, abs=1e-5)


def test_lock_lowers_gm_by_the_sawtooth_ratio():
    ratio = tuner.sawtooth_ratio(SWITCHED, 2 * SWITCHED)
    assert tuner.locked_gm(SWITCHED, 2 * SWITCHED) == pytest.approx(GM_MASTER / ratio, rel=1e-12)
    assert tuner.sawtooth_term(ratio) == pytest.approx(1 / ratio, rel=1e-12)


@pytest.mark.parametrize("call", [lambda: tuner.sawtooth_ratio(math.nan, 8e-12),
                                  lambda: tuner.sawtooth_ratio(5e-12, None),
                                  lambda: tuner.sawtooth_ratio(5e-12, -8e-12),
                                  lambda: tuner.sawtooth_ratio(5e-12, "8e-12"),
                                  lambda: tuner.sawtooth_ratio(5e-12, 8e-12, phase=0.0),
                                  lambda: tuner.sawtooth_ratio(5e-12, 8e-12, phase=2e-7, cycle=2e-7),
                                  lambda: tuner.locked_gm(0.0, 8e-12),
                                  lambda: tuner.sawtooth_term(0.0),
                                  lambda: tuner.sawtooth_term(math.inf)])
def test_sawtooth_rejects_a_missing_or_garbled_input(call):
    with pytest.raises(TunerError):
        call()


def test_predicted_cutoff_is_the_ideal_times_every_term():
    terms = {"non-MIM share": 0.75, "large signal": 1.04, "master offset": 0.996}
    found = tuner.predicted_cutoff(3.0e6, terms)
    print(f"predicted {found / 1e6:.4f} MHz")
    assert found == pytest.approx(3.0e6 * 0.75 * 1.04 * 0.996, rel=1e-12)


@pytest.mark.parametrize("terms, worst", [({"a": 0.98, "b": 1.03}, "b"), ({"b": 1.03, "a": 0.98}, "b"),
                                          ({"a": 0.96, "b": 1.03}, "a"), ({"b": 1.03, "a": 0.96}, "a"),
                                          ({"sawtooth": 0.87, "non-MIM share": 0.75}, "non-MIM share"),
                                          ({"non-MIM share": 0.75, "sawtooth": 0.87}, "non-MIM share")])
def test_dominant_term_in_either_order(terms, worst):
    assert tuner.dominant(terms) == worst


@pytest.mark.parametrize("call", [lambda: tuner.master_offset_term(math.nan, 25e-6, 0.1),
                                  lambda: tuner.master_offset_term(1e-9, 25e-6, 0.0),
                                  lambda: tuner.amplifier_offset_term(None, 0.1),
                                  lambda: tuner.charge_term(-1.0),
                                  lambda: tuner.non_mim_term(1.0),
                                  lambda: tuner.non_mim_term(-0.1),
                                  lambda: tuner.large_signal_term(27e-6, math.inf),
                                  lambda: tuner.steering_term(23e-6, 0.0),
                                  lambda: tuner.steering_term(None, 23e-6),
                                  lambda: tuner.predicted_cutoff(3e6, {}),
                                  lambda: tuner.predicted_cutoff(3e6, {"a": 0.0}),
                                  lambda: tuner.dominant({}),
                                  lambda: tuner.dominant({"a": "1.0"})])
def test_missing_or_garbled_input_raises(call):
    with pytest.raises(TunerError):
        call()


# testbench

def test_master_grows_from_its_pairs_and_stops_at_its_outputs():
    members = tuner_model.master_elements(tuner.instances(TUNER, "tuner"))
    names = sorted(member.name for member in members)
    print(f"master: {', '.join(names)}")
    assert names == ["xma", "xmb", "xpa", "xpb", "xqd", "xra", "xra2", "xta", "xtb"]


def test_dv_source_must_be_closed():
    elements = tuner.instances(TUNER, "tuner")
    source = [element for element in elements if element.name.startswith(("xdv_", "xpt_"))]
    tuner_model.closed_group(elements, source, tuner_model.DV_PORTS)
    with pytest.raises(MeasureError):
        tuner_model.closed_group(elements, source, ("vdd", "vss", "vcm_tuner", "auto"))


def write_sweeps(directory, gm_of_vc, dv=0.12):
    """Lock sweeps of a master whose gm follows gm_of_vc, each side sourcing -+gm*dV."""
    vc = np.linspace(0.5, 1.4, 181)
    for name, level in (("tuner_model_sweep_dv.txt", dv), ("tuner_model_sweep_zero.txt", 0.0)):
        signal = gm_of_vc(vc) * level
        runs.write_wrdata(directory / name, "v-sweep", vc, {
            "v(vc)": vc, "v(ra)": 0.82 + level + 0 * vc, "v(rb)": 0.82 - level + 0 * vc, "v(vcm)": 0.82 + 0 * vc,
            "i(vda)": 1e-8 - signal, "i(vdb)": 1e-8 + signal})


def test_lock_vc_from_the_sweeps(tmp_path):
    write_sweeps(tmp_path, lambda vc: 20e-6 + 10e-6 * (vc - 0.5))
    found = tuner_model.lock_vc(str(tmp_path), 26.3e-6)
    print(f"lock at {found:.5f} V")
    assert found == pytest.approx(0.5 + 6.3 / 10, abs=1e-9)


def test_no_lock_in_the_sweep_raises(tmp_path):
    write_sweeps(tmp_path, lambda vc: 20e-6 + 1e-6 * (vc - 0.5))
    with pytest.raises(MeasureError):
        tuner_model.lock_vc(str(tmp_path), 26.3e-6)


@pytest.mark.parametrize("name", ["tuner_model_sweep_zero.txt", "tuner_model_sweep_dv.txt"])
def test_missing_sweep_raises(tmp_path, name):
    write_sweeps(tmp_path, lambda vc: 20e-6 + 10e-6 * (vc - 0.5))
    os.remove(tmp_path / name)
    with pytest.raises(MeasureError):
        tuner_model.lock_vc(str(tmp_path), 26.3e-6)


# node runs

def node_line(vc=0.78, run=1.8, balance=2e-4, drains=(-0.015, 0.015), summing=8.77e-12,
              switched=(5.583e-12, 5.581e-12)):
    return (f"ngspice log\ntuner_model_nodes: vc {vc:g} run {run:g} balance {balance:g} drains {drains[0]:g} "
            f"{drains[1]:g} summing {summing:.6g} switched {switched[0]:.6g} {switched[1]:.6g}\n")


def test_node_figures_from_the_log():
    nodes = tuner_model.node_figures(node_line(), "log", 1.8)
    print(nodes)
    assert nodes["switched"] == pytest.approx(5.582e-12, rel=1e-12)
    assert nodes["drains"] == (-0.015, 0.015)
    assert (nodes["vc"], nodes["balance"], nodes["summing"]) == (0.78, 2e-4, 8.77e-12)


@pytest.mark.parametrize("text", ["", node_line() + node_line(), node_line().replace("8.77e-12", "nan"),
                                  node_line().replace("8.77e-12", "8.77e-12x"), node_line(run=0.0),
                                  node_line(balance=0.02), node_line(balance=-0.02), node_line(summing=0.0),
                                  node_line().replace(" drains -0.015 0.015", "")])
def test_missing_or_garbled_node_line_raises(text):
    with pytest.raises(MeasureError):
        tuner_model.node_figures(text, "log", 1.8)


def test_tuner_nets_reached_by_name():
    tuner_model.check_nets(tuner.instances(TUNER_RUN, "tuner"))
    with pytest.raises(MeasureError):
        tuner_model.check_nets(tuner.instances(TUNER_RUN.replace("miss2_cap", "miss_cap"), "tuner"))


SIZES = {"switched": 5.48e-12, "summing_mim": 6.76e-12}


def test_nodes_settle_where_the_lock_repeats():
    # a summing node that grows by 0.1 pF per uS of lock gm moves the lock a little on each run
    resistors = []

    def measure_nodes(gm):
        resistors.append(1 / gm)
        return {"vc": 0.78, "balance": 0.0, "drains": (0.0, 0.0), "switched": 5.58e-12,
                "summing": 8.7e-12 + 0.1e-12 * (gm * 1e6 - 23)}

    nodes = tuner_model.settle_nodes(measure_nodes, SIZES)
    print(f"{len(resistors)} runs, resistors {[round(r) for r in resistors]} Ohm")
    assert 2 <= len(resistors) <= tuner_model.NODE_PASSES
    assert nodes["gm"] == pytest.approx(tuner.locked_gm(5.58e-12, nodes["summing"]), rel=1e-12)
    assert 1 / resistors[-1] == pytest.approx(nodes["gm"], rel=tuner_model.NODE_TOLERANCE)


def test_nodes_that_never_settle_raise():
    runs_made = []

    def measure_nodes(gm):
        runs_made.append(gm)
        summing = 8e-12 if len(runs_made) % 2 else 12e-12
        return {"vc": 0.78, "balance": 0.0, "drains": (0.0, 0.0), "switched": 5.58e-12, "summing": summing}

    with pytest.raises(MeasureError):
        tuner_model.settle_nodes(measure_nodes, SIZES)
    assert len(runs_made) == tuner_model.NODE_PASSES


@pytest.mark.parametrize("nodes", [{"switched": 5.4e-12, "summing": 8.7e-12},
                                   {"switched": 5.58e-12, "summing": 6.7e-12}])
def test_a_node_below_its_mim_raises(nodes):
    with pytest.raises(MeasureError):
        tuner_model.settle_nodes(lambda gm: dict(nodes, vc=0.78, balance=0.0, drains=(0.0, 0.0)), SIZES)


def test_bare_blocks_lose_integrator_2s_mim_only(tmp_path):
    tuner_model.write_bare_blocks(str(tmp_path))
    bare = tuner.instances((tmp_path / "integrator_blocks_bare.spice").read_text(), "integrator_blocks_bare")
    with open(tuner_model.BLOCKS) as handle:
        full = tuner.instances(handle.read(), "integrator_blocks")
    removed = sorted({element.name for element in full} - {element.name for element in bare})
    print(f"removed {removed}")
    assert removed == sorted(tuner_model.BLOCK_MIMS)
    assert len(full) - len(bare) == 2
