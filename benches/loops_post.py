"""Baycif loop margins"""

import os

import measure


def report(directory):
    def path(name):
        return os.path.join(directory, name)

    margins_all = []
    for k in (1, 2, 3):
        # integrator 1's integrating nodes are the filter inputs
        drive = ["v(inp)", "v(inn)"] if k == 1 else [f"v(a{k}p)", f"v(a{k}n)"]

        # take the lower of the differential and common-mode margins
        # The differential drive reads the residual of the loss cancellation, which may stay
        # below 0 dB at every frequency. The common-mode drive is measured with the CMFB held.
        margins = []
        for mode in ("dm", "cm"):
            freq, gain = measure.loop_gain(
                path(f"loops_int{k}_{mode}_v.txt"), path(f"loops_int{k}_{mode}_i.txt"),
                receive=[f"v(g{k}p)", f"v(g{k}n)"], drive=drive,
                probe=[f"i(vint{k}p)", f"i(vint{k}n)"], mode=mode)
            if mode == "dm":
                margin, crossover, peak = measure.balanced_margin(freq, gain)
                if crossover is None:
                    print(f"loops: internal loop {k} dm, below 0 dB everywhere, peak {peak:.1f} dB", flush=True)
                else:
                    print(f"loops: internal loop {k} dm, {margin:.2f} deg at {crossover / 1e6:.4g} MHz", flush=True)
            else:
                margin, crossover = measure.phase_margin(freq, gain)
                print(f"loops: internal loop {k} cm, {margin:.2f} deg at {crossover / 1e6:.4g} MHz", flush=True)
            margins.append(margin)
        measure.emit(f"pm_int{k}_deg", min(margins))
        margins_all.extend(margins)

        # single probe on the cmc wire
        margin, crossover = measure.loop_margin(
            path(f"loops_cm{k}_v.txt"), path(f"loops_cm{k}_i.txt"),
            receive=[f"v(m{k}i)"], drive=[f"v(m{k}o)"], probe=[f"i(vcm{k})"])
        print(f"loops: common-mode loop {k}, {margin:.2f} deg at {crossover / 1e6:.4g} MHz", flush=True)
        measure.emit(f"pm_cm{k}_deg", margin)
        margins_all.append(margin)

    # least margin of every loop, for the runs at the ends of vc
    measure.emit("pm_least_deg", min(margins_all))


if __name__ == "__main__":
    measure.main(report)
