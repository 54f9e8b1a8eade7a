# Baycif

Baycif is a third-order Chebyshev lowpass filter in current mode for the zero-IF receive baseband of
a WCDMA radio on SKY130. It takes the differential output current of a current-output mixer and
drives a differential voltage into the baseband ADC. The -3 dB frequency is 2.1 MHz and the ripple
band ends at 1.92 MHz. One control pin (`vc`) tunes the three integrators together, so the filter
needs no switched resistor or capacitor banks.

The filter is the signal-flow graph of a doubly terminated LC ladder (Rin = Rout = 1 kOhm,
C1 = C3 = 167.95 pF, L2 = 82.48 uH), with the middle state scaled by one half. Its DC current gain
is one half, so the DC transimpedance into the 12 kOhm load is 6 kOhm.

```
 mixer                                                                        ADC
 inp/inn ══ int 1 ──1/2──►(+)─► int 2 ──2──►(+)─► int 3 ──1──► R_L 12k ─► outp/outn
   (+)▲ ▲     │ -1 own    ▲       │ -2       ▲ ▲    │ -1 own     │ centre tap on
      │ └─────┘           │       │ to int 1 │ └────┘            │ a 2 x 43k divider
      └───────────────────┼───────┘          │      │ -1/2 to int 2
                          └──────────────────┼──────┘
 vc ──► every branch         cmfb 1..3 ──► one per integrator, on its own integrating nodes
 bias (beta multiplier with start-up) ──► nbias, pbias, vcm
```

## Circuit

Each integrator is the low-voltage current-mode integrator of the paper on a current-mode analog
filter for the WCDMA baseband block (Kim, Bang, Cho, Choi and Kim, in translation "Design of a
Current-Mode Analog Filter for WCDMA Baseband Block", section 2.1). The table shows which devices
realise each of the four terms of the specification.

| term | devices |
|---|---|
| complementary input pairs in mutual feedback | In each half of `spice/integrator.spice` a PMOS source (`xm3p`) feeds the input branch `xm1p`, whose NMOS is diode-connected on the integrating node through `gp`. A second branch (`xm4p` over `xm2p`) has its NMOS gate on the other half's node, so its negative conductance cancels the input branch's conductance in differential mode and doubles it in common mode. |
| an NMOS cascode held in triode | Under every NMOS, in the core, the replica pair and every copy, an LVT NMOS with its gate on `vc` (`xt1p`, `xt2p`, `xt6p`, and `xm3`, `xm4` of the copies) degenerates it and sets the branch transconductance. A res_high_po resistor beside each triode device carries the branch current when `vc` is low. |
| about two saturation voltages | Every branch from `vdd` to `vss` is a PMOS and an NMOS in saturation over the triode device. No tail sits under a copy. |
| a fixed capacitor | MIM capacitors on the integrating nodes (the 2 x 16 units `xcp1` to `xcn16` of `spice/integrator1.spice`, and `xc2p` to `xc3n` in `spice/baycif.spice`), with no switched banks. |

A copy is a pair of such branches whose NMOS gates sit on the integrating nodes and whose drains
feed the next integrating node. Its PMOS sources mirror the diode `xm7` of the integrator it reads,
which sums the currents of a replica pair on the same nodes (`xm6p`, `xm6n`). A copy therefore
passes only the difference of its nodes, at power-up too, and the crossings of the ladder close
no common-mode loop. A half copy has half-width devices.
The cross-coupled branches are 2.5% wider than the input branches, so that they also cancel the
output conductance on the node and integrator 2 keeps its DC gain.

The impedance is scaled up by 1.5 from the first plan, so the integrating nodes swing about 0.14 V
per side at full scale. A unit copy is designed for 89.25 uS against 15 pF of half-circuit
capacitance on integrators 1 and 3 and 7.37 pF on integrator 2. The MIM capacitors are 12.5 pF per
side on integrator 1, with 0.33 pF of drawn wiring (the mixer adds 2 pF), 14.1 pF on integrator 3
and 6.1 pF on integrator 2, and the gate capacitance on each node makes up the rest. The tuning
search sets the ratio of transconductance to capacitance, and at tt a unit copy then gives about
94 uS. Every branch carries at least 1.5 times the peak current of the state it reads at 20 uA
peak input, at every corner.

Every transistor of the schematics gives the number of fingers it is drawn with (`nf`), in the
drawn integrator 1 and in integrators 2 and 3 alike. A narrow finger falls in another width range
of the kit's model, and four 5 um fingers carry 4.5% less current than one 20 um device at the
same bias.

Each integrator has its own CMFB. Source followers on the integrating nodes drive a 2 x 100 kOhm
res_high_po sense, and a PMOS error pair with a mirror load compares the sense with `vcm` through
a replica follower. Its high-impedance output (`cmc`, 8.2 pF with a series 40 kOhm) drives the
trim sinks `xm5p` and `xm5n` on the integrating nodes. `vcm` is the drain of a replica of a core
half branch in the bias block, with its triode device on `vc`.

The bias block is a beta multiplier whose diode side sits on a weak-inversion lift diode. The
resistor then carries the lift's VGS as well as the pair's difference, so the branch currents
move by about 4% over the corners.

| block | file | ports | supply current at tt |
|---|---|---|---|
| bias | spice/bias.spice | vdd vss vc nbias pbias vcm | 29 uA |
| integrator core | spice/integrator.spice | vdd vss vc xp xn gp gn cmc pbias cp | 74 uA |
| unit copy | spice/copy.spice | vdd vss vc xp xn cp outp outn | 44 uA |
| half copy | spice/halfcopy.spice | vdd vss vc xp xn cp outp outn | 22 uA |
| CMFB | spice/cmfb.spice | vdd vss xp xn vcm cmc nbias pbias | 21 uA |
| integrator 1, drawn: core, CMFB, own copy, half copy, capacitors | spice/integrator1.spice | vdd vss vc xp xn gp gn cmo cmi lp ln hp hn vcm nbias pbias | 161 uA |
| top, with the 21 uA output divider | spice/baycif.spice | vdd vss inp inn outp outn vc | 683 uA |

The top level `baycif` joins the loops of `baycif_loops`, which brings the core loops (the
integrating nodes to `gkp/gkn`) and the CMFB wires (`mko` to `mki`) out to ports for the loop
testbench. The block currents come from the operating point at the tuned `vc`, and the total from
the `startup` run.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential current from the mixer into integrator 1's integrating nodes, near 0.85 V, 20 uA peak full scale |
| outp, outn | output | differential voltage into the ADC, 6 kOhm DC transimpedance, common mode near vdd/2 |
| vc | input | control voltage, 0.5 V to 1.4 V, a higher `vc` gives a higher cutoff |

The inputs are integrating nodes, so the mixer's output resistance and capacitance count in
integrator 1. The filter is designed for a current output of at least 400 kOhm differential, with
0.5 pF across the pins and 1 pF from each pin to ground. The ADC is expected to load each output
with about 1 pF.

## Layout

Integrator 1 is drawn as the cell `integrator1` (schematic in spice/integrator1.spice): its core,
its CMFB, its own unit copy, its half copy to integrator 2 and its 2 x 16 MIM units. The cell
brings its own copy's outputs out to `lp` and `ln`, which the top level closes onto the
integrating nodes, so that a testbench can open integrator 1's loss. `layout/integrator1.py` draws
the cell with gdstk from the kit's layers and rules (`layout/kit.py`), and `layout/mim.py` draws
the capacitor array. The GDS is built into build/gds/ and is never committed.

![Integrator 1 layout](doc/layout.png)

The cell is 290.0 um x 285.2 um, 82,702 um2 (`signoff run signoff/integrator1.toml`). The
transistors sit in five rows of fingers above the poly resistors, and the MIM array is at the
bottom. Each group of fingers is a common-centroid pattern with a dummy finger at each end, so
every device has its centroid at the middle of its group. The triode devices on `vc` follow the
pattern of the pairs they degenerate finger for finger. The MIM units stand in eight columns of
four, one node a column in the order xp xn xn xp xn xp xp xn, and each unit is tied on a 2 um met4
strap. The wiring is straight. Each finger's source, drain and gate strip runs up on met1 to its
own met2 track above the row, and every net that leaves a row runs on its own met3 column of the
spine at the left, where the ports are labelled. `tests/test_layout.py` checks every pattern for a
common centroid and the GDS for one label on metal for each port.

| port | use |
|---|---|
| vdd, vss | supplies |
| vc | control voltage |
| xp, xn | integrating nodes, the filter's `inp` and `inn` |
| gp, gn | gates of the input branches, tied to `xp` and `xn` at the top level |
| cmo, cmi | CMFB output and the trim sinks' gates, tied together at the top level |
| lp, ln | outputs of integrator 1's own loss copy, tied to `xp` and `xn` at the top level |
| hp, hn | outputs of the half copy, into integrator 2's nodes (`a2n`, `a2p`) |
| vcm, nbias, pbias | from the bias block |

`signoff run signoff/integrator1.toml` checks DRC in KLayout's deck and in Magic, LVS in netgen,
and runs the `ugf` bench on Magic's capacitance extraction at every corner. The `ugf` bench drives
the extracted cell and its schematic side by side at `vc` = 1.09 V, each with its loss opened into
a next-stage input, and prints the difference of their unity-gain frequencies. Its last run read
SIGNOFF PASS, with 2629 fF of wiring capacitance. The drawn cell is slower than its schematic at
each of the five corners by the figures in the table, against a locked limit of 5%.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted_ugf | 2.58% | 2.51% | 2.48% | 2.69% | 2.73% |

The drawn wiring adds about 0.33 pF to each integrating node, and the MIM units are cut to
19.63 um so that the extracted node holds the 12.85 pF of the plan. `signoff/baycif.toml` gives
the cell its layout, so every filter testbench simulates integrator 1 as extracted.

The table sets the extracted filter (`signoff run signoff/baycif.toml`, and `make offset-corners`
for the offset at ss_cold and ff_hot, integrator 1 extracted) against its schematic
(`signoff sim signoff/baycif.toml BENCHES --schematic` at the three corners). The schematic lacks
integrator 1's drawn wiring, so it reads f_u2/f_u1 about 2% low and misses that row at ff_hot by
0.2%.

| row | tt extracted | tt schematic | ss_cold extracted | ss_cold schematic | ff_hot extracted | ff_hot schematic |
|---|---|---|---|---|---|---|
| tuned `vc` | 1.092 V | 1.076 V | 1.102 V | 1.089 V | 1.063 V | 1.042 V |
| ripple | 1.10 dB | 1.12 dB | 1.09 dB | 1.10 dB | 1.11 dB | 1.13 dB |
| attenuation at 10 MHz | 49.2 dB | 49.3 dB | 49.6 dB | 49.6 dB | 48.9 dB | 49.0 dB |
| offset sigma, 30 samples | 198 nA | 236 nA | 223 nA | 270 nA | 180 nA | 211 nA |
| input noise | 13.8 nA | 13.7 nA | | 13.2 nA | | 14.4 nA |
| core loop margin, integrator 1 | 103 deg | 102 deg | 101 deg | 101 deg | 105 deg | 105 deg |
| CMFB margin, integrator 1 | 101 deg | 102 deg | 106 deg | 107 deg | 98 deg | 98 deg |
| headroom at 20 uA peak | 338 mV | 330 mV | 310 mV | 305 mV | 253 mV | 244 mV |
| THD at 20 uA peak, 1.8 MHz | -49.2 dB | -49.2 dB | -48.7 dB | -48.7 dB | -49.6 dB | -49.5 dB |
| f_u2/f_u1 (limits 1.975 to 2.097) | 2.019 | 1.979 | 2.026 | 1.987 | 2.013 | 1.972 |

To rebuild the layout and check it, run `make layout` (or `make layout-plot`, which also redraws
doc/layout.png) and then `signoff run signoff/integrator1.toml`. `signoff extract
signoff/integrator1.toml integrator1` writes the extracted netlist to build/extracted/.

## Model

The Python model in `model/` is the ladder's state equations with the errors of its blocks. For
integrator k, with its unit state I_k (the current of one unit copy),

    s*tau_k*(1 + 1/(s*tau_k*A_k))*(1 + s/(2*pi*p_k)) * I_k = sum of c*(1 + e)*I_j into node k
                                                            + injected currents

where tau_k is C/gm of the unit copy, A_k the DC gain with its own loss opened (either sign), p_k
the parasitic pole, and each copy carries its coefficient c (from the ladder, with the sign of its
wire crossing), its gain error e and its offset. The output is the output copy's current into R_L
in parallel with the load capacitance. Every node also has its own noise density. `model/ladder.py`
solves the equations, and `model/blocks.py` fits each parameter from block runs. Because the model
solves them for a current at each node, a current injected at integrator 2 or at the output is
referred 2:1 to the input, and with ideal integrators the model gives the ideal ladder (ripple
1.00 dB in its own band, -3 dB at 2.099 MHz, `tests/test_model.py`).

The `model` bench (`benches/model_bench.py` and `benches/model.sp`) writes the ladder of
spice/baycif.spice with a probe on the output of every copy (`benches/model_circuit.py`). It tunes
that filter and measures its response, noise and offset, and then runs its blocks in the same deck
at the same `vc`, integrator 1 extracted as in every filter bench:

| block run | what it gives |
|---|---|
| each integrating node and the output driven alone, every other node held at AC ground by 1 mF | each node's admittance and each copy's transconductance, so tau, A and p of each integrator, each copy's gain error, and the load |
| every node held | each node's short-circuit noise current |
| each integrating node held at zero difference by a stiff servo | the offset of every core and every copy |

The figures of `signoff run signoff/baycif.toml` (model, against the transistor filter in the same
run):

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| -3 dB frequency, model against transistors | at most 5% | 0.18% | 0.16% | 0.21% |
| ripple of the model | at most 1.5 dB | 1.08 dB | 1.07 dB | 1.09 dB |
| ripple, model against transistors | at most 0.1 dB | 0.017 dB | 0.016 dB | 0.020 dB |
| input noise, model against transistors | at most 5% | 0.15% | 0.13% | 0.18% |
| input offset of the model, sigma of 30 samples | at most 400 nA | 216 nA | | |
| input offset, model against transistors in each sample | at most 20 nA | 10.6 nA at worst | | |

The first row is the specification's. The others are the project's, each with its bound. 0.1 dB of
ripple is less than a 1% residual loss of integrator 2 moves (0.13 dB), 5% of noise matches the
bound of the -3 dB frequency, and 20 nA is 5% of the offset limit. The planted fault
`tests/faults/half_copy_at_unit_width.patch` sizes the half copy cell as a unit copy. Integrator 3's
copy into integrator 2 then reads a gain error of +33%, and the model's ripple rises to 1.67 dB at
tt, so the row `model_ripple` fails.

`make records` runs what is too long for CI through the model (doc/records.rst): the response over
`vc` from 0.5 V to 1.4 V at the three corners, the noise density and each node's share of it, and
the offset spread of 1,000 draws of the block offsets.

## Results

The full table of every row against its limit at each corner is in the datasheet. Every figure
below comes from `signoff run signoff/baycif.toml` with integrator 1 extracted from its layout
(Magic's capacitance extraction) and the other blocks from their schematics (kit devices, junction
areas and estimated wire loads). Each testbench tunes `vc` to 2.1 MHz first.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tuned `vc` | 0.5 V to 1.4 V | 1.092 V | 1.102 V | 1.063 V |
| ripple to 1.92 MHz | at most 1.5 dB | 1.10 dB | 1.09 dB | 1.11 dB |
| attenuation at 10 MHz | at least 35 dB | 49.2 dB | 49.6 dB | 48.9 dB |
| input offset, sigma of 30 samples | at most 400 nA | 198 nA | | |
| input noise, 1 kHz to 2.1 MHz | at most 20 nA rms | 13.8 nA | | |
| power | at most 1.5 mW | 1.23 mW | | |
| THD at 20 uA peak, 1.8 MHz | at most -40 dB | -49.2 dB | -48.7 dB | -49.6 dB |
| least loop margin at vc = 0.5 V and 1.4 V | at least 45 deg | 83, 61 | 87, 64 | 77, 59 |
| drawn integrator 1 against its schematic, f_u | at most 5% | 2.56% | 2.48% | 2.72% |

Every row of both configurations is met, and the last run of `signoff/baycif.toml` read SIGNOFF
PASS. `signoff/pending` holds one unmet item of the plan. The tuning span over `vc` from 0.5 V to
1.4 V is 2.61:1 at tt, 3.17:1 at ss_cold and 2.19:1 at ff_hot (doc/records.rst), against the
plan's 3:1, and four attempts to widen it are in doc/failures.rst.

Outside CI, `make crossings` runs the shortest benches at the crossings of the ranges
(doc/crossings.rst) and `make offset-corners` draws the 30 offset samples at ss_cold and ff_hot
(doc/offset_corners.rst), both with integrator 1 extracted. Every row held at every crossing in
the last run, and the offset sigma was 223 nA at ss_cold and 180 nA at ff_hot.

## Datasheet

[doc/datasheet.rst](doc/datasheet.rst) is the user guide of the IP. It gives the pins, the source
and load the filter expects, the `vc` tuning curve, the supply current and common modes at each
corner, every row of both sign-off configurations against its limit, and the response, noise and
distortion curves, each with the run that made it. `make datasheet` rewrites its tables and plots.
It runs `signoff run` on both configurations and the curve benches of mk/datasheet.toml (outside
CI).

![Tuned response at tt, integrator 1 extracted](doc/response.png)

The plot is made by `make sim` (`tools/plot_response.py` from the `tune` run at tt) and committed
as generated.

## Use

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout, Python 3 with NumPy,
pytest, matplotlib and gdstk, and `signoff`, the project's sign-off tool. Only a run whose last line
reads SIGNOFF PASS is signed off. A row of the sign-off that stands in `signoff/pending` makes the
last line read SIGNOFF OPEN. The file also holds the project's own open items, which CI prints
before the run.

The IP has no logic, so it has no logic testbench and no OpenROAD flow.

| command | what it does |
|---|---|
| `make sim` | tunes the filter at tt, prints the tuning figures and writes doc/response.png |
| `make layout` | draws integrator 1 into build/gds/integrator1.gds |
| `make layout-plot` | draws it and writes doc/layout.png |
| `make test` | builds the gm/ID tables, runs pytest on the project's measurement and layout code, draws integrator 1, then runs `signoff run` on every configuration in signoff/ |
| `make gmid` | builds the gm/ID tables of the four MOS devices at four corners into build/gmid/ |
| `make crossings` | runs tune, loops, startup, cmrails and fullscale at the crossings of mk/crossings.toml and writes doc/crossings.rst |
| `make offset-corners` | runs the 30 offset samples at ss_cold and ff_hot and writes doc/offset_corners.rst |
| `make records` | runs the model over `vc` at three corners, its noise and its offset spread, and writes doc/records.rst |
| `make datasheet` | runs both sign-offs and the curve benches, and rewrites the tables and plots of doc/datasheet.rst |

`.ci/run` installs what it uses and calls `make test`. The whole of it takes about two minutes on
8 cores.

## Files

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the top level |
| model/ | the Python ladder model (`ladder.py`) and its fit to block runs (`blocks.py`) |
| layout/ | the gdstk script of integrator 1 (`integrator1.py`), its capacitor array (`mim.py`), the kit's layers and shapes (`kit.py`) and the layout plot (`plot.py`) |
| benches/ | ngspice testbenches, their shared surroundings, the shared tuning search (`tune.ctl`) and loop breaking (`loops.ctl`), the integrator block circuit, the model bench and its probed ladder, the datasheet's curve benches, and the post scripts with their measurement code (`measure.py`) |
| signoff/ | the sign-off configurations of the filter and of the drawn integrator 1, the locked limits and the open items |
| mk/ | the gm/ID make rules and the configurations of the crossings, the records and the datasheet curves |
| tools/ | gm/ID table builder, the response plot and the generators of the crossings and offset tables, the records and the datasheet |
| tests/ | pytest for the measurement code, the benches, the tables and the layout script, test inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, design review, design failures, the crossings, offset and model records, the response plot and the layout plot |
