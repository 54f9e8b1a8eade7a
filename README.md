# Baycif

Baycif is a third-order Chebyshev lowpass filter in current mode for the zero-IF receive baseband of
a WCDMA radio on SKY130. It takes the differential output current of a current-output mixer and
drives a differential voltage into the baseband ADC. The -3 dB frequency is 2.1 MHz and the ripple
band ends at 1.92 MHz. One control pin (`vc`) tunes the three integrators together, so the filter
needs no switched resistor or capacitor banks.

The filter is the signal-flow graph of a doubly terminated LC ladder (Rin = Rout = 1 kOhm,
C1 = C3 = 167.95 pF, L2 = 82.48 uH), with the middle state scaled by one half. Its DC current gain
is one half, so the DC transimpedance into the 12 kOhm load is 6 kOhm by design. It follows the
sheet resistance of the load, from 5.3 kOhm at ff_cold to 7.0 kOhm at ss_hot (6.15 kOhm at tt).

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

## Results

Every figure below comes from `signoff run signoff/baycif.toml` at the five locked corners, with
integrator 1 extracted from its layout (Magic's capacitance extraction) and the other blocks from
their schematics (kit devices, junction areas and estimated wire loads). Each testbench tunes `vc`
to 2.1 MHz first. The datasheet holds every row against its limit at each corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| tuned `vc` | 0.5 V to 1.4 V | 0.777 V | 0.800 V | 1.068 V | 0.698 V | 0.744 V |
| ripple to 1.92 MHz | at most 1.5 dB | 1.14 dB | 1.13 dB | 1.11 dB | 1.27 dB | 1.17 dB |
| attenuation at 10 MHz | at least 35 dB | 48.9 dB | 49.4 dB | 49.7 dB | 48.3 dB | 48.6 dB |
| input offset, sigma of 30 samples | at most 400 nA | 245 nA | 281 nA | 215 nA | 302 nA | 219 nA |
| input noise, 1 kHz to 2.1 MHz | at most 20 nA rms | 14.0 nA | | | | |
| power | at most 1.5 mW, 1.3 mW without the tuner | 1.27 mW | | | | |
| THD at 20 uA peak, 1.8 MHz | at most -40 dB | -46.1 dB | -45.2 dB | -45.6 dB | -43.0 dB | -46.9 dB |
| least loop margin at the tuned `vc` | at least 45 deg | 71 deg | 74 deg | 66 deg | 77 deg | 68 deg |
| least loop margin at `vc` = 0.5 V and 1.4 V | at least 45 deg | 82, 59 | 86, 62 | 83, 63 | 81, 56 | 81, 57 |
| cutoff at `vc` = 1.4 V | at least 2.31 MHz | 3.30 MHz | 3.37 MHz | 2.38 MHz | 4.59 MHz | 3.23 MHz |
| cutoff at `vc` = 0.5 V | at most 1.89 MHz | 0.96 MHz | 0.80 MHz | 0.73 MHz | 1.27 MHz | 1.14 MHz |
| least slope from `vc` = 0.575 V to 1.4 V | at least 0.5 MHz/V | 0.39 (missed) | 0.10 (missed) | 0.61 | 0.05 (missed) | 0.80 |
| triode Vds over overdrive at full scale | at most 0.5 | 0.47 | 0.47 | 0.15 | 0.89 (missed) | 0.48 |
| integrator 2's excess phase at 1.93 MHz | at most 0.5 deg | 0.31 deg | 0.28 deg | 0.16 deg | 0.71 deg (missed) | 0.35 deg |
| drawn integrator 1 against its schematic, f_u | at most 5% | 2.57% | 2.44% | 2.43% | 2.72% | 2.75% |

The offset at tt comes from the sign-off run, and at the other corners from `make offset-corners`
(doc/offset_corners.rst). The noise and the power are the specification's at tt. The last figure
comes from `signoff run signoff/integrator1.toml`. Every row of the specification is met at the
five corners, in manual mode at the tuned `vc`. Five of the project's rows are not, and
`signoff/pending` lists them, so the last run of `signoff/baycif.toml` reads SIGNOFF OPEN:

- the least slope of the cutoff over `vc`, because below about 0.62 V the triode devices are off
  at tt, ss_cold and ff_cold, and the resistors beside them set a flat floor;
- the triode devices' Vds against half their overdrive at full scale, and integrator 2's excess
  phase, both at ff_cold only, where the filter tunes at 0.70 V, just above the triode devices'
  threshold;
- the plan's tuning span of 3:1 over `vc`, 2.84:1 at ff_hot;
- the tuner's charge per phase at ss_cold (section Auto mode).

The cutoff at a fixed `vc` spreads 1.94:1 between ff_cold and ss_hot, and the triode devices that
reach 2.31 MHz at ss_hot bring ff_cold's tuned `vc` down to their threshold.
doc/failures.rst gives the analysis and the attempts. At a fixed `vc` the cutoff also moves with
temperature (doc/records.rst), so a product holds it with an automatic tuner.

### Auto mode

The specification's rows hold in manual mode at the tuned `vc`. In auto mode the cutoff lies
within 3% of 2.1 MHz, and at ff_cold, where it settles about 2% low, the ripple to 1.92 MHz
exceeds 1.5 dB.

The tuner's rows come from the same sign-off run, with the tuner from its schematic and clkgen
(rtl/clkgen.sv) in d_cosim under Icarus, driven by a 19.2 MHz `clk` with 1 ns edges. The
`autotune` bench runs the whole filter for 140 us from power-up, from `clk` and `rst_n` alone, with
`auto` tied high. It reads the settled `vc`, `ready`, and the two tones of the tran bench applied
after the tuner has settled, then the cutoff by AC in manual mode at the settled `vc`. The `tuner`
bench runs the tuner's block with the filter's measured load on `vc` (30 pF) and reads the
filter's cutoff at the `vc` that the block settles to. The `tuner_faults` bench runs the same
block with clkgen through a stopped `clk`, `auto` toggled and a reset. The `spur` bench still
drives the phases from bench sources.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| cutoff in auto mode, whole filter, against 2.1 MHz | within 3% | +0.17% | +0.50% | +1.84% | -2.10% | -0.97% |
| cutoff from the tuner's block, against 2.1 MHz | within 3% | -0.15% | +0.48% | +1.78% | -2.03% | -0.94% |
| the same in 30 mismatch samples | within 3% each | -2.30% to +1.54%, sigma 0.82% | | | | |
| settling of the cutoff to 1% after reset | at most 100 us | 21 us | 23 us | 27 us | 29 us | 29 us |
| `ready` after the end of reset | at most 100 us | 60.4 us | 60.4 us | 60.4 us | 60.4 us | 60.4 us |
| `ready` after the cutoff has settled | at least 0 us | 39 us | 37 us | 33 us | 31 us | 32 us |
| spread of vc over 40 us before the tones | at most 0.1% | 0.007% | 0.005% | 0.028% | 0.005% | 0.013% |
| 500 kHz tone in auto mode, against DC | -1.5 dB to 0.5 dB | -0.47 dB | -0.48 dB | -0.45 dB | -0.49 dB | -0.46 dB |
| 10 MHz tone in auto mode, against DC | at most -35 dB | -49.6 dB | -49.9 dB | -49.9 dB | -49.4 dB | -49.4 dB |
| charge per phase against C_s*dV | within 0.1% | | 0.29% (missed) | 0.085% | | |
| loop margin, an estimate | at least 45 deg | | | 81 deg | 54 deg | |
| input noise added by the tuner, an estimate | at most 1 nA rms | 0.0005 nA | 0.0002 nA | 0.0004 nA | 0.0013 nA | 0.0006 nA |
| reference spur at f_sw and f_sw +- 500 kHz | at most -60 dBc | | | | -76.6 dBc | |
| vc during 20 us of stopped `clk` | within 1% | 0.02% | 0.02% | 0.13% | 0.01% | 0.02% |
| vc during 20 us of `auto` at 0 | within 1% | 0.15% | 0.12% | 0.06% | 0.18% | 0.18% |
| recovery after stopped `clk`, `auto` toggled, reset | at most 100 us | 7, 20, 15 us | 10, 23, 18 us | 0, 35, 23 us | 5, 17, 16 us | 0, 13, 13 us |
| faults during which `ready` stayed high | none | 0 | 0 | 0 | 0 | 0 |
| `ready` after each fault, and after its recovery | at most 100 us, at least 0 us | 60.4 us, 40 us | 60.4 us, 38 us | 60.4 us, 25 us | 60.4 us, 43 us | 60.4 us, 47 us |
| power in auto mode | at most 1.5 mW | 1.37 mW | | | | |
| tuner's power, without its logic | at most 0.2 mW | 0.097 mW | | | | |
| clkgen's Icarus bench and reset test | no failed check, no unknown output | 0, 0 | | | | |
| clkgen through the OpenROAD flow | no violation, no negative slack | 0 DRC, 0 antenna; setup 39.57 ns, hold 0.64 ns (slow); 40.97 ns, 0.16 ns (fast) | | | | |

The charge per phase is missed at ss_cold (doc/failures.rst, "Charge per cycle at ss_cold") and
stays in `signoff/pending`. A reset presets `vc`, so only the recovery after it is a row. The noise
estimate is small because the balanced filter rejects `vc` at zero signal; at full scale the
tuner's `vc` noise from 1 kHz to 2.1 MHz modulates the signal at -69 dBc at ff_cold and -77 dBc to
-78 dBc at the other corners. Over temperature at tt the tuner holds the cutoff within 0.2%, where
a fixed `vc` moves it by +12% and -12% (doc/drift.rst, `make drift`). That run drove the phases
from bench sources, before clkgen and the start-up of the PTAT core, and was not repeated since.
The budget gives the tuner and its logic 0.2 mW together, and the row reads the tuner alone,
because the logic's power was not simulated. The faults of use run on the tuner's block, not the
whole filter, to keep CI within 30 minutes (doc/design_review.rst, AR-7).

Outside CI, `make crossings` runs the shortest benches at the crossings of the ranges
(doc/crossings.rst), with integrator 1 extracted. The last run missed `full_scale_triode` at five
crossings (the cold ones of ff, sf and fs, and tt with low passives at 27 C and -20 C),
`reach_slope` at seven, and the tuning span at ff with 1.62 V and 85 C. The crossings also read
the power rows, which the specification gives at tt alone. With low passives at tt the power reads
1.51 mW at 27 C and 1.61 mW at -20 C, and four more crossings read 1.32 mW to 1.43 mW against the
1.3 mW that leaves the tuner its share. Every other row held, and `signoff/pending` lists these
crossings. The DC transimpedance over the crossings runs from
5.1 kOhm (tt with low passives at -20 C) to 7.3 kOhm (tt with high passives at 85 C).

## Circuit

Each integrator is the low-voltage current-mode integrator of the paper on a current-mode analog
filter for the WCDMA baseband block (Kim, Bang, Cho, Choi and Kim, in translation "Design of a
Current-Mode Analog Filter for WCDMA Baseband Block", section 2.1). The table shows which devices
realise each of the four terms of the specification.

| term | devices |
|---|---|
| complementary input pairs in mutual feedback | In each half of `spice/integrator.spice` a PMOS source (`xm3p`) feeds the input branch `xm1p`, whose NMOS is diode-connected on the integrating node through `gp`. A second branch (`xm4p` over `xm2p`) has its NMOS gate on the other half's node, so its negative conductance cancels the input branch's conductance in differential mode and doubles it in common mode. |
| an NMOS cascode held in triode | Under every NMOS, in the core, the replica pairs and every copy, an LVT NMOS with its gate on `vc` (`xt1p`, `xt2p`, `xt6p`, and `xm3`, `xm4` of the copies) degenerates it and sets the branch transconductance. A res_high_po resistor beside each triode device carries the branch current when `vc` is low. |
| about two saturation voltages | Every branch from `vdd` to `vss` is a PMOS and an NMOS in saturation over the triode device. No tail sits under a copy. |
| a fixed capacitor | MIM capacitors on the integrating nodes (the 2 x 16 units `xcp1` to `xcn16` of `spice/integrator1.spice`, and `xc2p` to `xc3n` in `spice/baycif.spice`), with no switched banks. |

A copy is a pair of such branches whose NMOS gates sit on the integrating nodes and whose drains
feed the next integrating node. Its PMOS sources mirror the diode `xm7` of the integrator it reads,
which sums the currents of a replica pair on the same nodes (`xm6p`, `xm6n`). A copy therefore
passes only the difference of its nodes, at power-up too, and the crossings of the ladder close
no common-mode loop. A half copy has half-width devices.
The cross-coupled branches are 2.5% wider than the input branches, so that they also cancel the
output conductance on the node and integrator 2 keeps its DC gain. Integrator 2 feeds four unit
copies, so it has a second replica pair and diode on its copy source node (`spice/replica.spice`).
With one, that node's pole sat near 1 MHz and integrator 2's common-mode loop lost its margin at
`vc` = 1.4 V.

The triode devices are W/L = 2.2 at L = 8 um in the unit copy (17.6/8 in four fingers), and
half that width in the half copy and in each core half. At 85 C their conductance falls with
mobility by more than the lower threshold makes up, and together with the MIM spread the cutoff
at a fixed `vc` is 1.94 times lower at ss_hot than at ff_cold. The width sets `vc` = 1.4 V at
2.38 MHz at ss_hot, so the tuned `vc` lies between 0.70 V (ff_cold) and 1.07 V (ss_hot).

The impedance is scaled up by 1.5 from the first plan, so the integrating nodes swing about 0.14 V
per side at full scale. A unit copy is designed for 89.25 uS against 15 pF of half-circuit
capacitance on integrators 1 and 3 and 7.37 pF on integrator 2. The MIM capacitors are 12.5 pF per
side on integrator 1, with 0.31 pF of drawn wiring (the mixer adds 2 pF), 14.1 pF on integrator 3
and 5.9 pF on integrator 2, and the gate capacitance on each node makes up the rest. The tuning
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

### Automatic tuner

The tuner (spice/tuner.spice) holds the integrators' gm/C against the 19.2 MHz reference. Its
master is a quarter-width unit copy on `vc`, one finger of each of the copy's devices, with its
gates on `vcm` + dV and `vcm` - dV. The master's gates sample two 20 pF reservoirs on ph1, and a
switched capacitor C_s of seven MIM units of the integrators' arrays (5.5 pF at tt) charges from
the same reservoir on ph1 and empties into that side's summing node on ph2. Each side therefore
compares the master's current with C_s*dV*f_sw at f_sw = 4.8 MHz, and a Miller integrator that
compares the two summing nodes drives `vc` through a ripple filter of 12 kOhm of res_high_po into
10 pF of MIM.

```
 clk, rst_n, auto ──► clkgen (rtl/clkgen.sv) ──► ready
                        │ ph1, ph2, hold   ▲ missing
                        ▼                  │
 ph1, ph2 ──► switched C_s a, b ◄── reservoirs vcm +- dV ◄── PTAT core
                   │ ph2                  │ ph1
                   ▼                      ▼
 summing node a, b ◄────────────── master (quarter copy on vc)
                   │
 Miller integrator ──► ripple filter ──► output gate (auto) ──► vc
   │ preset to 1.1 V in reset, clamps 0.5 V and 1.5 V
 hold pin, or ph1 or ph2 missing ──► master to a dump node, integrator parked
   (seen after a few tenths of a microsecond, a time that varies with process and temperature)
```

The loop settles where the cycle averages of the two summing nodes are equal. Each ph2 leaves a
sawtooth on them that the master drains over the cycle, so the master's gm settles 15% to 18% below
C_s*f_sw, a ratio of capacitances that the size of the summing nodes sets. The filter's unity-gain frequencies then follow C_s/C and the clock, free of mobility,
threshold and resistor.

dV comes from a PTAT core (a weak-inversion pair of 1:8 over res_high_po) into the same resistor
type, so it is PTAT and free of the resistor corner. A kick device pulls the core's PMOS gates down
until a copy of its NMOS carries current, because from a cold supply the core took 45 us to start
on leakage alone. At the end of ph1 it reads 105 mV per side at
ss_cold, 129 mV at tt and 174 mV at ff_hot. The master's
large-signal gm over +-dV falls short of its small-signal gm, which the copies follow, by a share
that grows as (dV/Ut)^2, so a PTAT dV holds that share over temperature. The integrator's tail
comes from an LVT device on `vc`, so its current grows as the square of the triode devices'
overdrive. The tuning curve is steepest where those devices are just on, and the scheduled tail
keeps the loop's crossover within 10 kHz (ss_hot) to 44 kHz (ff_cold) instead of a spread of 20:1.

`hold`, and a missing phase, which one of two small timers sees after a few tenths of a
microsecond, a time that varies with process and temperature, steer the master's current to a
dump node and park the integrator's output branch on its diode, so `vc` keeps its value and
restarts without a step. In reset the integrator follows the 1.1 V tap of a 1 uA res_high_po
ladder with `vint` as its feedback, which presets `vc`. Source followers on the ladder's 0.5 V and
1.5 V taps clamp the integrator's output. The taps fall by about 14% at ss_hot, where the tuner
locks near 1.1 V. With `auto` at 0 the tuner's bias, its PTAT core and its output gate are off,
its reservoirs leave `vcm`, and the `vc` pin sets `vc` as before.

| block | file | ports | supply current at tt |
|---|---|---|---|
| bias | spice/bias.spice | vdd vss vc nbias pbias vcm | 29 uA |
| integrator core | spice/integrator.spice | vdd vss vc xp xn gp gn cmc pbias cp | 74 uA |
| unit copy | spice/copy.spice | vdd vss vc xp xn cp outp outn | 44 uA |
| half copy | spice/halfcopy.spice | vdd vss vc xp xn cp outp outn | 22 uA |
| second replica of integrator 2 | spice/replica.spice | vdd vss vc xp xn cp | 22 uA |
| CMFB | spice/cmfb.spice | vdd vss xp xn vcm cmc nbias pbias | 21 uA |
| integrator 1, drawn: core, CMFB, own copy, half copy, capacitors | spice/integrator1.spice | vdd vss vc xp xn gp gn cmo cmi lp ln hp hn vcm nbias pbias | 161 uA |
| tuner, on in auto mode | spice/tuner.spice | vdd vss vcm nbias pbias ph1 ph2 hold rst_n auto vc missing | 47 uA in auto mode, 0.03 uA in manual mode |
| top, with the 21 uA output divider | spice/baycif.spice | vdd vss inp inn outp outn vc auto rst_n ph1 ph2 hold missing |
| clkgen, 91 cells of sky130_fd_sc_hd, 1061 um2 | rtl/clkgen.sv | clk rst_n auto missing ph1 ph2 hold ready | not simulated | 706 uA |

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
| outp, outn | output | differential voltage into the ADC, 6 kOhm DC transimpedance (5.3 kOhm to 7.0 kOhm over the corners), common mode near vdd/2 |
| vc | input, or output with `auto` at 1 | with `auto` at 0, the control voltage, 0.5 V to 1.4 V, a higher `vc` gives a higher cutoff; with `auto` at 1, the tuner drives `vc` and the pin only shows it: load it with at most 10 pF and drive it with nothing |
| clk | input | 19.2 MHz reference for clkgen |
| auto | input | 1: the tuner drives `vc`; 0: the `vc` pin drives `vc` as before (manual mode) |
| rst_n | input | reset of clkgen and the tuner, active low, asserted at once and released on a clock edge; presets `vc` to about 1.1 V |
| ready | output | high once the tuner has held the cutoff for READY_CYCLES = 1152 clocks (60 us) since its phases started |

clkgen (rtl/clkgen.sv) drives the tuner through four nets inside the IP, which the analog top level
brings out as ports.

| net | from | to | description |
|---|---|---|---|
| ph1, ph2 | clkgen | tuner | non-overlapping phases at 4.8 MHz, each high for one clock period with one period of dead time between them |
| hold | clkgen | tuner | high in reset and while `auto` is 0: the tuner keeps `vc` at its value |
| missing | tuner | clkgen | rises when ph1 or ph2 goes missing, after a few tenths of a microsecond, a time that varies with process and temperature; clears `ready` at once |

In auto mode you tie `auto` high, run `clk` and release `rst_n` once the supply is up. clkgen
starts the phases on the third clock edge after the release, and `ready` rises 60.4 us after it.

| event | ph1, ph2 | hold | ready |
|---|---|---|---|
| `rst_n` low | low at once | high at once | low at once |
| `rst_n` released, `auto` high | ph1 from the third edge | low from the third edge | high 1160 edges after the release |
| `auto` falls | low from the third edge | high from the third edge | low from the third edge |
| `clk` stops | hold their level | as before | low once `missing` rises, after a few tenths of a microsecond, a time that varies with process and temperature |
| `clk` restarts | run on | as before | high 1155 edges after `missing` falls |

In manual mode (`auto` at 0) the tuner is off and the `vc` pin sets `vc`. Every testbench of the
specification's rows runs the filter so, with the tuner's pins tied in benches/manual_mode.spice
(`auto` and both phases at 0 V, `rst_n` and `hold` at vdd). The `autotune` and `tuner_faults`
testbenches run clkgen in d_cosim under Icarus, with `clk` from a 19.2 MHz source with 1 ns edges,
and its outputs through 500 Ohm. The `spur` testbench still drives the phases from bench sources.

The inputs are integrating nodes, so the mixer's output resistance and capacitance count in
integrator 1. The filter is designed for a current output of at least 400 kOhm differential with
no steady common-mode current, with 0.5 pF across the pins and 1 pF from each pin to ground. The
ADC is expected to load each output with about 1 pF.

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
the extracted cell and its schematic side by side at `vc` = 0.78 V, the tuned `vc` at tt, each with its loss opened into
a next-stage input, and prints the difference of their unity-gain frequencies. Its last run read
SIGNOFF PASS, with 2629 fF of wiring capacitance. The drawn cell is slower than its schematic at
each of the five corners by the figures in the table, against a locked limit of 5%.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| extracted_ugf | 2.57% | 2.44% | 2.43% | 2.72% | 2.75% |

The drawn wiring adds 0.31 pF to each integrating node (312 fF on `xp` and 316 fF on `xn`), and
the MIM units are cut to 19.63 um so that the extracted node holds 12.84 pF against the 12.85 pF
of the plan. One 5 nm step of the unit size moves the node by about 6 fF. `signoff/baycif.toml` gives
the cell its layout, so every filter testbench simulates integrator 1 as extracted.

The table sets the extracted filter (`signoff run signoff/baycif.toml`, and `make offset-corners`
for the offset at the four corners other than tt, integrator 1 extracted) against its schematic
(`signoff sim signoff/baycif.toml tune loops fullscale integrator noise offset --schematic` at the
five corners). The schematic lacks integrator 1's drawn wiring, so it reads f_u2/f_u1 about 2% low
and misses that row at ss_hot (1.971 against 1.975).

| row | view | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| tuned `vc` | extracted | 0.777 V | 0.800 V | 1.068 V | 0.698 V | 0.744 V |
| | schematic | 0.772 V | 0.795 V | 1.049 V | 0.695 V | 0.736 V |
| ripple | extracted | 1.14 dB | 1.13 dB | 1.11 dB | 1.27 dB | 1.17 dB |
| | schematic | 1.13 dB | 1.11 dB | 1.12 dB | 1.23 dB | 1.15 dB |
| attenuation at 10 MHz | extracted | 48.9 dB | 49.4 dB | 49.7 dB | 48.3 dB | 48.6 dB |
| | schematic | 49.0 dB | 49.4 dB | 49.7 dB | 48.5 dB | 48.7 dB |
| offset sigma, 30 samples | extracted | 245 nA | 281 nA | 215 nA | 302 nA | 219 nA |
| | schematic | 194 nA | 225 nA | 177 nA | 236 nA | 170 nA |
| input noise | extracted | 14.0 nA | | | | |
| | schematic | 13.9 nA | 13.4 nA | 15.1 nA | 13.5 nA | 14.5 nA |
| core loop margin, integrator 1 | extracted | 101 deg | 100 deg | 104 deg | 100 deg | 103 deg |
| | schematic | 101 deg | 100 deg | 104 deg | 99 deg | 103 deg |
| CMFB margin, integrator 1 | extracted | 101 deg | 106 deg | 106 deg | 95 deg | 98 deg |
| | schematic | 102 deg | 106 deg | 106 deg | 96 deg | 98 deg |
| headroom at 20 uA peak | extracted | 342 mV | 321 mV | 310 mV | 363 mV | 258 mV |
| | schematic | 334 mV | 316 mV | 304 mV | 352 mV | 249 mV |
| THD at 20 uA peak, 1.8 MHz | extracted | -46.1 dB | -45.2 dB | -45.6 dB | -43.0 dB | -46.9 dB |
| | schematic | -45.8 dB | -45.0 dB | -45.6 dB | -43.1 dB | -46.7 dB |
| f_u2/f_u1 (limits 1.975 to 2.097) | extracted | 2.042 | 2.052 | 2.010 | 2.072 | 2.032 |
| | schematic | 2.002 | 2.013 | 1.971 | 2.030 | 1.991 |

The extracted filter's offset sigma is 25% to 28% above the schematic's at every corner. Before
the triode devices were widened it was 16% to 17% below it (198 nA against 236 nA at tt). The
cause of the change has not been traced.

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

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| -3 dB frequency, model against transistors | at most 5% | 0.16% | 0.14% | 0.15% | 0.16% | 0.17% |
| ripple of the model | at most 1.5 dB | 1.09 dB | 1.08 dB | 1.09 dB | 1.21 dB | 1.11 dB |
| ripple, model against transistors | at most 0.1 dB | 0.054 dB | 0.049 dB | 0.014 dB | 0.055 dB | 0.060 dB |
| input noise, model against transistors | at most 5% | 0.16% | 0.14% | 0.12% | 0.23% | 0.18% |
| input offset of the model, sigma of 30 samples | at most 400 nA | 242 nA | | | | |
| input offset, model against transistors in each sample | at most 20 nA | 5.3 nA at worst | | | | |

The first row is the specification's. The others are the project's, each with its bound. 0.1 dB of
ripple is less than a 1% residual loss of integrator 2 moves (0.13 dB), 5% of noise matches the
bound of the -3 dB frequency, and 20 nA is 5% of the offset limit. The planted fault
`tests/faults/half_copy_at_unit_width.patch` sizes the half copy cell as a unit copy. Integrator 3's
copy into integrator 2 then carries a unit copy's current, and the model's ripple rises to
1.65 dB to 1.70 dB at the five corners, so the row `model_ripple` fails (`signoff run`, faults).

`make records` runs what is too long for CI through the model (doc/records.rst): the response over
`vc` from 0.5 V to 1.4 V at the five corners, the cutoff at tt over -20 C to 85 C at the `vc` tuned
at 27 C, the noise density and each node's share of it, and the offset spread of 1,000 draws of
the block offsets.

### Tuner lock

`model/tuner.py` predicts the cutoff that the automatic tuner will hold, from the sizes in the
netlists and a few figures of transistor runs. The loop settles where each side of the master
passes as much current as its switched capacitor moves. f_sw is the 19.2 MHz `clk` divided by
clkgen's four states (ph1, dead, ph2, dead), 4.8 MHz, and each state lasts one clock period, 52.08 ns
of the 208.33 ns cycle. If the summing nodes stayed at `vcm`, each ph2 would move C_s*dV and the
master would lock at gm = C_s*f_sw. A unit copy is N times as wide as the master (N = 4), so
integrator 2 would run at

    f_u2 = N * C_s * f_sw / (2*pi*C2)

and the ideal lock is the -3 dB frequency of the ideal ladder at that f_u2, with integrators 1 and
3 in their ladder ratio (2.099 MHz at f_u2 = 1.930 MHz). Integrator 2 is the reference because
all of its capacitance is on the chip, while integrator 1's includes the mixer. The model reads
C_s from the MIM units on `csa` and `csb` in spice/tuner.spice, C2 from the MIM on `a2p` in
spice/baycif.spice, and N from the widths of the master's and the unit copy's devices, which must
all scale by the same ratio. It computes each MIM unit as the kit does, ca*(w + dw)*(l + dw), where
dw grows each edge of the plate and so acts as the perimeter term. The bench takes ca and dw from
the kit's cap parameter file of its corner.

| cap corner | ca | dw |
|---|---|---|
| typical | 2.00 fF/um2 | 0.150 um |
| high | 2.23 fF/um2 | 0.245 um |
| low | 1.78 fF/um2 | 0.055 um |

#### Sawtooth on the summing nodes

The summing nodes do not stay at `vcm`. Take one side, with C_s charged to dV above `vcm` and a
summing node of capacitance C_p. Each ph2 shares the charge of the two, and the master's current I
then drains both for ph2, a share d = 1/4 of the cycle T, and the summing node alone for the other
three states. C_s leaves at V2, the summing node's level at the end of ph2, so the charge balance is

    I*T = C_s*(dV - V2)

The loop amplifier integrates continuously, so it holds the cycle average of each summing node at
`vcm`, not V2. Over the two linear ramps the average lies below V2 by

    I*T*((1 - d)^2/(2*C_p) - d^2/(2*(C_s + C_p))) = k*(dV - V2)
    k = C_s*((1 - d)^2/(2*C_p) - d^2/(2*(C_s + C_p)))

An average of `vcm` puts V2 at k*dV/(1 + k) above it, and the master locks at

    gm = C_s*f_sw/(1 + k)

as if each switched capacitor were a resistor of (1 + k)/(C_s*f_sw). `sawtooth_ratio` gives 1 + k
(81/64 for C_p = C_s), and the cutoff falls by the factor 1/(1 + k). C_s and C_p count the whole
capacitance of each node. C_s is its seven 19.63 um MIM units and the junctions of its four
switches. C_p is the 53.4 um square MIM on the summing node, the ph2 switches, the master's drain
behind the steering switch, and the loop amplifier's input pair behind its input switch. The
model takes the MIM from the netlist and the kit, and the bench measures the rest.

The tuner bench gives the same ratio from transistors as `rsc_ratio`: it replaces each switched
capacitor by a resistor and reports the one that balances the loop amplifier at the `vc` where its
transient settles, over 1/(C_s*f_sw) with C_s the MIM alone. The table compares it with the
model's ratio on the same terms, (1 + k) times C_s's MIM over its whole capacitance. The model's
figures come from the `tuner_model` runs and the transistors' from the `tuner` runs at the same
corners of the last sign-off run, both on the schematics.

| resistor ratio | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| C_s and C_p measured (model) | 1.1615 | 1.1860 | 1.1703 | 1.1531 | 1.1544 |
| `rsc_ratio` (tuner bench) | 1.1625 | 1.1794 | 1.1685 | 1.1508 | 1.1585 |
| model against tuner bench | -0.09% | +0.56% | +0.15% | +0.20% | -0.35% |

With the measured nodes the closed form reads within 0.6% of the transistors at every corner. It
takes each summing node as one capacitance read at f_sw, although the part behind the amplifier's
input switch follows each ph2 step with a delay.

#### Error terms

The cutoff in auto mode is the ideal lock times one factor for each error term, and each factor is
a function of `model/tuner.py`. You give each term its input from a transistor run.

| term | factor on the cutoff | input |
|---|---|---|
| sawtooth | 1/(1 + k) | C_s and the summing node's capacitance, each with its switches and the circuits behind them |
| charge per cycle | 1 + e | the relative error of the charge that each phase moves against C_s*dV, from the switches' junctions on C_s, incomplete settling and charge injection |
| master offset | 1 - I_os/(gm*dV) | the master's output offset current per side, positive along its signal |
| amplifier offset | 1 - V_os/(2*dV) | the loop amplifier's differential input offset, positive when it balances with the summing node of the side above `vcm` higher |
| steering drop | gm_vcm/gm_drains | the master's gm over +-dV with its drains at `vcm`, over its gm with its drains where the steering switches' drop leaves them |
| non-MIM share | 1 - s | the share of integrator 2's capacitance that is not MIM (gates, junctions, wiring) |
| large signal | gm_small/gm_vcm | the master's small-signal gm, which the copies follow, over its gm over +-dV with its drains at `vcm` |
| copy ratio | (gm_copy/gm_master)/N | a unit copy's gm over the master's at the same `vc`, against the width ratio |
| ladder | f_filter/f_ladder | the transistor filter's cutoff over the ideal ladder's at the same f_u2 |

Each summing node takes half of the amplifier's offset, so 1 mV of differential offset moves the
cutoff by 0.5% at dV = 100 mV. The last two terms carry the cutoff from the master's lock to the
filter itself.

#### Tuner model bench

The `tuner_model` bench (`benches/tuner_model.py`, `benches/tuner_model_nodes.sp` and
`benches/tuner_model.sp`) measures the terms that need transistors at one corner, in two steps.

The node run takes the tuner cell of the netlist in auto mode with its phases stopped, its
missing-clock capacitors held empty, and each switched capacitor replaced by a resistor from its
reservoir to its summing node. The tuner's own loop then locks at DC where the master draws the
resistors' current. At that lock the run reads C_s and the summing node at f_sw, the difference of
the summing nodes (the amplifier's offset) and the master's drain levels. The resistor is the one
of the lock that these nodes give, so the bench repeats the run with the new resistor until the
lock's gm repeats within 0.01%, which takes two or three runs. The run stops with an error
if the tuner is not running or its summing nodes stand 3 mV or more apart.

The lock run builds the master and its dV source from the tuner cell, loads each reservoir with the
lock's resistor, and puts them on the filter's own bias. It sweeps `vc` until the master's
large-signal gm, with its drains at the node run's levels, rises through the lock's gm. At that
`vc` it reads the master's gm three ways, integrator 2's capacitance with and without its MIM (the
integrator block circuit, integrator 2 held by a servo), the gm of a unit copy on integrator 2,
and the transistor filter's cutoff. The settling and charge injection of each phase belong to the
tuner bench (`charge_err_pct`, 0.02% to 0.31%), so this bench counts them as zero.

`signoff sim signoff/baycif.toml tuner_model --corner tt` takes about 2 minutes on one thread, and
`--samples 30` draws the mismatch, the tuner cell of the node run included. The table gives its
figures at each corner for the tuner of seven MIM units of C_s a side, on the schematics. The
terms come from the transistors and the model, the last rows from the `tuner` runs at the same
corners.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| lock `vc` (model) | 0.7772 V | 0.7996 V | 1.0952 V | 0.6944 V | 0.7409 V |
| dV | 135.5 mV | 110.6 mV | 146.8 mV | 126.8 mV | 183.3 mV |
| C_s, MIM and with its switches | 5.48, 5.61 pF | 6.17, 6.31 pF | 6.17, 6.32 pF | 4.83, 4.95 pF | 4.83, 4.95 pF |
| summing node, whole | 7.76 pF | 7.78 pF | 8.37 pF | 7.14 pF | 7.07 pF |
| sawtooth | -15.98% | -17.63% | -16.58% | -15.41% | -15.55% |
| charge per cycle | +2.47% | +2.37% | +2.43% | +2.51% | +2.58% |
| non-MIM share of C2 | 23.6% | 22.0% | 24.3% | 23.3% | 25.3% |
| large signal | +4.09% | +3.68% | +4.89% | +3.04% | +5.67% |
| amplifier offset | 0.21 mV, -0.08% | 0.27 mV, -0.12% | -0.34 mV, +0.12% | 0.39 mV, -0.15% | 0.22 mV, -0.06% |
| steering drop | +0.03% | +0.19% | +0.08% | +0.01% | +0.01% |
| copy ratio | 3.954 | 3.957 | 3.960 | 3.958 | 3.950 |
| ladder | +1.34% | +0.90% | +2.92% | -0.20% | +1.81% |
| ideal lock | 3.059 MHz | 3.078 MHz | 3.078 MHz | 3.041 MHz | 3.041 MHz |
| cutoff in auto mode (model) | 2.0982 MHz | 2.0973 MHz | 2.1314 MHz | 2.0549 MHz | 2.0881 MHz |
| settled `vc` (tuner bench) | 0.7765 V | 0.8013 V | 1.1011 V | 0.6946 V | 0.7387 V |
| cutoff at the settled `vc` (tuner bench) | 2.0968 MHz | 2.1101 MHz | 2.1375 MHz | 2.0573 MHz | 2.0804 MHz |

The model follows the transistor tuner within 0.61% at every corner (-0.61% at ss_cold to +0.37%
at ff_hot). The sawtooth and the non-MIM share of C2 are the largest terms. Both are systematic
and largely cancel in the sizing of C_s and the summing nodes, so the tuner holds 2.06 MHz to
2.14 MHz over the corners. What that sizing cannot absorb is their spread together with the
large-signal term (3.0% to 5.7%) and the ladder term (-0.2% to 2.9%). The large-signal term grows
with the square of dV over Ut, which the PTAT dV holds over temperature but not over process.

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

You need the SKY130 kit under `$PDK_ROOT`, ngspice with its Icarus shim for d_cosim, Icarus
Verilog, Magic, netgen, KLayout, the kit's OpenROAD flow under `$FLOW_HOME` (Yosys and OpenROAD),
Python 3 with NumPy, pytest, matplotlib and gdstk, and `signoff`, the project's sign-off tool. Only
a run whose last line reads SIGNOFF PASS is signed off. A row of the sign-off that stands in
`signoff/pending` makes the last line read SIGNOFF OPEN. The file also holds the project's own open
items, which CI prints before the run.

clkgen's Icarus testbench and reset test (`clkgen`, doc/clkgen.rst) and its OpenROAD flow (`flow`,
doc/flow.rst) are command benches of signoff/baycif.toml that run once, with no corner. The flow's
GDS, ODB and netlist are built under build/ and never committed.

| command | what it does |
|---|---|
| `make sim` | tunes the filter at tt, prints the tuning figures and writes doc/response.png |
| `make flow` | takes clkgen through the OpenROAD flow into build/flow/ and prints its violations, slack, area and cell count |
| `make layout` | draws integrator 1 into build/gds/integrator1.gds |
| `make layout-plot` | draws it and writes doc/layout.png |
| `make test` | builds the gm/ID tables, runs pytest on the project's measurement and layout code, draws integrator 1, then runs `signoff run` on every configuration in signoff/ |
| `make gmid` | builds the gm/ID tables of the four MOS devices at four corners into build/gmid/ |
| `make crossings` | runs tune, loops, startup, cmrails, fullscale and reach at the crossings of mk/crossings.toml and writes doc/crossings.rst |
| `make offset-corners` | runs the 30 offset samples at ss_cold, ss_hot, ff_cold and ff_hot and writes doc/offset_corners.rst |
| `make records` | runs the model over `vc` at the five corners and over temperature at tt, its noise and its offset spread, and writes doc/records.rst |
| `make drift` | settles the tuner at tt at -20 C, 27 C and 85 C, holds the `vc` settled at 27 C in manual mode at each temperature, and writes doc/drift.rst and doc/datasheet_drift.png |
| `make autotune-plot` | plots `vc` from reset in auto mode at the five corners from the last sign-off run into doc/datasheet_autotune.png |
| `make datasheet` | runs both sign-offs and the curve benches, and rewrites the tables and plots of doc/datasheet.rst |

Every command that simulates draws integrator 1 first when build/gds/integrator1.gds is missing or
older than the layout scripts, so `make sim` works on a fresh clone.

`.ci/run` installs what it uses and calls `make test`. The whole of it took 26 min 20 s on 8 cores
in its last run on a clean clone, with an empty HOME. The whole-filter transients of the tuner
(`autotune` with clkgen, `spur`), the faults of use with clkgen and the 30 samples of the tuner's
block take most of it.

## Files

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the top level |
| rtl/ | clkgen, the tuner's clock generator, in SystemVerilog |
| flow/ | clkgen's OpenROAD configuration, constraints, run script and timing script |
| model/ | the Python ladder model (`ladder.py`), its fit to block runs (`blocks.py`) and the tuner's lock and error terms (`tuner.py`) |
| layout/ | the gdstk script of integrator 1 (`integrator1.py`), its capacitor array (`mim.py`), the kit's layers and shapes (`kit.py`) and the layout plot (`plot.py`) |
| benches/ | ngspice testbenches, their shared surroundings, the shared tuning search (`tune.ctl`) and loop breaking (`loops.ctl`), the integrator block circuit, the model bench and its probed ladder, the datasheet's curve benches, and the post scripts with their measurement code (`measure.py`) |
| signoff/ | the sign-off configurations of the filter and of the drawn integrator 1, the locked limits and the open items |
| mk/ | the gm/ID make rules and the configurations of the crossings, the records and the datasheet curves |
| tools/ | gm/ID table builder, the response plot and the generators of the crossings and offset tables, the records and the datasheet |
| tests/ | pytest for the measurement code, the benches, the tables and the layout script, test inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, design review, design failures, the crossings, offset and model records, the response plot and the layout plot |
