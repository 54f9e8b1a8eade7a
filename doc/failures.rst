Design failures
===============

Each failure met while the filter was designed is noted here with its cause and its fix. Figures
come from ``signoff sim signoff/baycif.toml BENCH --corner CORNER`` or from ``signoff run`` on the
schematic, unless a note names another run. Attempts at a missed limit are numbered per limit.

The integrator of the specification
-----------------------------------

The first cut held its input node with a class-A NMOS regulated common gate and read the states
with tail-biased copies. It met every small-signal row, but at 20 uA peak and 1.8 MHz its
common-gate devices cut off at ss_cold, THD reached -10 dB and the 1.8 MHz gain fell by 14.7 dB
(``fullscale``, first cut). It was also not the integrator the specification names. The core and
the copies were rebuilt from branches of the reference's form, a PMOS and an NMOS in saturation
over an LVT NMOS in triode on ``vc``, with mutual feedback between the halves and copies fed from
a replica pair. At full scale THD is now -48.5 dB to -49.5 dB over the corners and every device
keeps at least 247 mV beyond its VDSAT (``signoff run``).

Branch starved at low vc
------------------------

A branch with only the triode device under its NMOS could not carry 21 uA to 28 uA below
``vc`` = 0.75 V at any corner. The node then rose towards the supply (scratch branch runs with an
ideal current source, tt, ss_cold and ff_hot). The loops at ``vc`` = 0.5 V must still work, so a
res_high_po resistor beside each triode device carries the branch current when ``vc`` is low. It
sets the lowest transconductance at about half the tuned value, and the tuning still spans
0.5 V to 1.4 V.

Offset sigma above 400 nA with the new copies
---------------------------------------------

Attempt 1. The first sizing of the rebuilt copies gave 556 nA (``offset``, 30 samples at tt). Runs
of one copy with its nodes held showed 85 nA of output offset from its PMOS sources alone
(L = 4 um, 96 um2), against 25 nA to 40 nA from the NMOS pair, the triode devices and the
resistors each. Every PMOS source and replica diode went to L = 8 um at the same W/L (four times the
area), the triode devices to L = 8 um and the resistors to 0.69 um width. The figure fell to 303 nA.

Attempt 2. With the CMFB output no longer a diode (below), the trim sinks carry only what the
nodes need. The figure is 202 nA at tt, 231 nA at ss_cold and 180 nA at ff_hot (``signoff run``
and ``make offset-corners``).

Core loop that cancels in differential mode
-------------------------------------------

The differential drive of the core loop read -253 dB at every frequency (``loops``, tt), because
the input and cross-coupled branches cancel exactly in the schematic. The loop post script stopped
with "no crossover". A loop gain below 0 dB at every frequency cannot encircle -1, so the
differential drive now counts as 180 degrees with its peak printed, while a common-mode or CMFB
loop with no crossover stays an error.

CMFB loop gain below 0 dB
-------------------------

With diode loads the CMFB loop gain was -12 dB to -13.5 dB at every corner (``loops``), so the
CMFB loop had no crossover and corrected only about a fifth of a common-mode error. The core's
own branches hold the common mode with about 90 uS per side. The error pair now has a mirror
load, and its high-impedance output with 8.2 pF of MIM drives the trim sinks. The loop gain at
1 kHz is 14 dB to 22 dB at the tuned ``vc`` and 9 dB to 32 dB at the ends of ``vc`` over the corners
(``signoff run``, loop files of ``loops``, ``loops_low`` and ``loops_high``).

Two common-mode loops on one node
---------------------------------

Attempt 1. With the CMFB at full gain, the core's own common-mode loop read -20 dB at 1 kHz and
crossed 0 dB with 76 degrees of lead, which the margin fold read as -104 degrees. Integrator 2's
loop swept its phase up through +180 degrees near 1 MHz and read -61 degrees (``loops``, tt).
With the core's loop broken, the CMFB alone faces only the node capacitance, so the rest of the
circuit is not stable and a margin read there means nothing.

Fix: the core's common-mode loop is measured as the inner loop, with the CMFB output held at its
operating point by a 1 F capacitor that the loop testbench switches in. The CMFB loop is measured
with the core closed. A crossing with lead now counts its margin from +180 degrees. The core loop
margins are 63 degrees or more and the CMFB margins 101 degrees or more at every corner.

CMFB margin at vc = 0.5 V
-------------------------

At ``vc`` = 0.5 V the CMFB margins of integrators 1 and 3 were 44.9 and 45.1 degrees at tt
(``loops_low``), against 45, because the core's common-mode conductance is lowest there. A 40 kOhm
resistor in series with the compensation capacitor puts a zero near 0.5 MHz. The least margin at
0.5 V is now 77 degrees (ff_hot).

Integrator 2's DC gain under 40 dB
----------------------------------

The block bench read 37.8, 37.6 and 37.7 dB at tt, ss_cold and ff_hot (``integrator``), set by
the output conductance of the PMOS sources, the trim sinks and the half copies on the node. The
cross-coupled branches were made 2.5% wider than the input branches, so that their negative
conductance cancels that as well. The gain is 61.6, 61.7 and 56.9 dB.

Unity-gain frequencies out of ratio
-----------------------------------

The block bench read f_u2/f_u1 of 1.944, 1.938 and 1.949 against 2.036 (``integrator``), so the
effective capacitance of integrator 2 was 4.5% high. The MIM capacitors of integrator 2 went from
57 um to 55.4 um square. The ratio is 2.029, 2.027 and 2.032, and the ripple fell to 0.98 dB to
1.00 dB.

Bias spread
-----------

The first cut's beta multiplier moved from -27% at ss_cold to +40% at ff_hot against tt. With the
class-A branches sized for ss_cold, the power at tt would have been 1.41 mW. In weak inversion a
beta multiplier's current goes as kT over R, and at ss_cold kT falls 16% while res_high_po rises
about 11%, so sizes and ratios cannot help. The diode side of the 1:4 pair now sits on a lift
diode in weak inversion, whose VGS rises at ss_cold with the resistor. The unit branch carries
22.0, 21.5 and 22.6 uA at tt, ss_cold and ff_hot, and the power at tt is 1.23 mW.

Ripple of the first cut (corrected)
-----------------------------------

The first cut gave 1.46 dB of ripple at ff_hot, and its note blamed about one degree of excess
phase per integrator. A later reading of the first cut measured 0.03 degree of excess phase. The
cause was the gate capacitance of the copies and followers, which their sources bootstrap, so
each gate added about 0.21 pF instead of 0.45 pF. The effective C2 was 4.16 pF against 4.91 pF and
f_u2/f_u1 was 2.41 against 2.036, which alone spent about 0.3 dB of ripple. The phase-lead
capacitors added then hid the error. The rebuilt filter sizes C2 from the measured ratio of the
unity-gain frequencies.

Noise of the first cut
----------------------

Attempt 1. The first cut gave 25.0 nA rms (``noise``, tt). The current sources were lengthened
from L = 2 um to 4 um at the same W/L, which cut their flicker noise to 20.6 nA, and 19.7 nA with
the phase-lead capacitors in place.

Attempt 2. A breakdown of the ``.noise`` contributions showed that the thermal noise of
integrator 2's input sinks made 35% of the total, because an error injected at integrator 2 is
referred 2:1 to the input. The sinks and their CMFB diode went from gm/ID 13 to gm/ID 7, which gave
18.2 nA. The rebuilt filter gives 14.3 nA, with its PMOS sources at gm/ID 5.5 and L = 8 um.

Output common mode of the first cut
-----------------------------------

With the load's centre tap on a 2 x 100 kOhm divider, the first cut's output common mode sat
103 mV above half the supply at ff_hot (``tran``), because the output copy's PMOS loads and NMOS
tails came from separate mirrors. The rebuilt output copy passes only the difference of its nodes,
and the centre tap sits on a 2 x 43 kOhm divider. The output common mode is within 28 mV of half
the supply at every corner.

Drawn integrator 1
------------------

The drawing was checked in pieces before the whole cell, with ``signoff run`` of scratch analog
configurations (``--only drc,lvs,pex``). These are the failures met on the way.

* The first gate heads held their licon row 0.19 um from the diffusion, as the kit's own NMOS
  drawing does. On a PMOS, Magic asks 0.235 um (licon.9 with psdm.5a). The head is now 0.49 um
  long with its licon row 0.24 um from the diffusion, on both kinds.
* Taps 0.34 um high left 0.085 um of tap round their licons, against 0.12 um (licon.7), and the li
  over them ended less than 0.08 um past the last licon (li.5). The taps are 0.41 um high and their
  contacts start 0.12 um in from the ends.
* PMOS fingers 15 um wide put the far edge of the diffusion more than 15 um from the well tap
  (LU.3, Magic). The core's PMOS sources are 12 fingers of 10 um.
* Magic counts met4 over met3 inside a MIM unit as wiring capacitance (84 aF/um2), although the
  capm plate lies between them. With a full met4 plate on each unit the array alone put 584 fF of
  wiring on each of integrator 1's nodes. A 2 um met4 strap over two via3 columns on each unit cuts
  it to 124 fF. A checkerboard of units coupled the two nodes by 110 fF through its met4 ties, so
  each column of units now holds one node (16.9 fF between the nodes).
* The first extraction gave f_u2/f_u1 = 2.132 at tt (``integrator``, limit 2.097). The 5 um NMOS
  fingers fall in another width range of the kit's model than the 10 um and 20 um devices of the
  schematic, and four 5 um fingers carry 4.5% less current than one 20 um device at the same bias
  (operating point of single devices at tt). Every device of the schematics now gives its finger
  count with ``nf``, so integrators 2 and 3 are simulated as they would be drawn. The ratio is
  2.022 at tt with integrator 1 extracted.
* With every device written in its fingers, the trim sinks and the CMFB's mirror load became
  1.2 um fingers, whose VGS is higher. At fs the CMFB output then sat at 0.846 V, which left the
  error pair 0.14 V of VSD against 0.15 V of VDSAT, and every CMFB loop had only -0.19 dB to
  0.88 dB of gain at 1 kHz (``make crossings``, loops at fs, integrator 1 extracted). The trim sinks
  and the mirror load are now LVT devices of 4.8 um / 8 um in two fingers, at the same gm/ID 8. The
  CMFB output sits at 0.71 V at fs, the error pair keeps 0.27 V of VSD, and the CMFB margins are
  104 deg to 120 deg there.
* The drawn wiring adds about 0.33 pF to each integrating node of integrator 1 (extracted netlist,
  with the 21 fF between the nodes counted twice). The MIM units were cut from 19.89 um to 19.63 um
  square to hold the node at the 12.85 pF of the plan.
* With the triode devices widened to 4.4 um fingers, the pair band above them moved up 2.4 um and
  its 5.125 um fingers broke licon.2 in KLayout and Magic (36 gaps of 0.335 um, ``signoff run
  signoff/integrator1.toml``). Their licon columns are centred on half the grid, and each cut was
  snapped on its own, so the cuts rounded both ways. A cut row now snaps its first cut and steps
  the rest by the pitch, and DRC is clean in both decks.

Ripple read between sweep points
--------------------------------

The ``tune`` bench read the ripple as the largest and least gain at the points of its sweep
(100 a decade) from 1 kHz to 1.92 MHz. The last point below the band edge is 1.905 MHz, and the
Chebyshev response falls about 0.13 dB between there and 1.92 MHz, so every ripple figure before
this note was read low (0.97 dB at tt instead of 1.10 dB). The ladder model found it. On a dense
grid it read 1.08 dB against the transistors' 0.97 dB, and on the transistors' own sweep points it
read 0.96 dB (``model`` run at tt, read again by hand). The bench now also reads the gain at
1.92 MHz itself (``meas ... find ... at=1.92e6``) and counts it in the band. The model reads its
own responses and the transistor filter's the same way.

Ladder model
------------

* The first fit gave the model 1.11 dB of ripple against the transistors' 0.97 dB
  (``signoff sim signoff/baycif.toml model --corner tt``). Part of the gap was the band edge of the
  note above. The rest was the parasitic pole. A loss copy's current, read through its probe,
  includes its own drain's capacitance to the node it feeds, which is its own node, so its phase
  read as a lead. Taking the integrator's pole from that copy put a lead of 0.3 degree at f_u into
  integrator 1 and too small a lag into integrator 3. The pole now comes from the copies into held
  nodes, and what a loss copy carries beyond its transconductance counts in its node's
  capacitance. The model then reads 1.08 dB, and the transistors 1.10 dB with the band edge read.
* The node noise runs first left the output unheld, because the last block run had released its
  holds. The output copy and R_L then added no noise, and the model read 12.4 nA against the
  transistors' 13.8 nA. Every hold is now set before the noise runs, and the model reads 13.84 nA.

Tuning span under 3:1
---------------------

The plan asks for at least 3:1 of -3 dB frequency over ``vc`` from 0.5 V to 1.4 V at every
corner. ``make records`` reads 2.61:1 at tt, 3.17:1 at ss_cold and 2.19:1 at ff_hot (transistors,
integrator 1 extracted). Below ``vc`` = 0.65 V to 0.7 V the triode devices are off, and the
res_high_po beside each of them sets the floor (0.95 MHz at tt, 1.13 MHz at ff_hot). The ceiling at
1.4 V is 2.47 MHz to 2.52 MHz. The attempts below changed every triode device and every resistor
beside one, in all blocks at once, and ran on the schematic (``signoff sim mk/records.toml
model_vc --at model_vc=0.5,0.6,0.7,1.4 --schematic`` and the loop benches at the three corners).

Attempt 1. Resistors twice as long. The span became 4.45:1, 3.03:1 and 3.52:1, with a response
that no longer rises monotonically with ``vc`` at ss_cold below 0.8 V. At ``vc`` = 0.5 V a loop of
the ``loops_low`` bench had no crossover, with -7.4 dB (tt) and -15.6 dB (ss_cold) of gain at
1 kHz, so the row fails.

Attempt 2. Triode devices at L = 4 um instead of 8 um. The ceiling rose to 3.2 MHz and the tuned
``vc`` fell to 0.77 V to 0.84 V, but the floor stayed, and ff_hot read 2.75:1.

Attempt 3. Triode devices at L = 4 um and resistors 1.3 times as long. The span became 4.05:1,
5.59:1 and 3.31:1, with ``vc`` tuned at 0.81 V to 0.86 V and the loops at 0.5 V intact. At 1.4 V
the internal loop of integrator 2 read -56 deg of margin at tt and ff_hot (``loops_high``), and the
triode ratio at full scale rose to 0.45 against its limit of 0.5.

Attempt 4. Triode devices at L = 6 um and resistors 1.4 times as long. The span was 3.75:1, 5.04:1
and 3.03:1, but a loop at 0.5 V again had no crossover at ss_cold (-5.2 dB at 1 kHz), and
integrator 2's internal loop at 1.4 V read -57 deg at ff_hot.

The floor needs a weak branch at low ``vc`` and the ceiling a strong one at high ``vc``, and each end
runs into a loop margin first. The loops at 0.5 V lose their gain, and integrator 2's core loop
loses its margin at 1.4 V. The design kept its resistors and its triode devices.

The ``reach`` bench now measures the span at the five corners as the row ``tuning_span``. With the
wider triode devices of the reach fix it reads 3.43:1 at tt, 4.17:1 at ss_cold, 3.23:1 at
ss_hot, 3.59:1 at ff_cold and 2.83:1 at ff_hot on the schematic, so it stays open in
``signoff/pending`` at ff_hot.

Reach at five corners
---------------------

At ss, 1.62 V and 85 C with high resistors and capacitors, no ``vc`` up to 1.8 V reached 2.1 MHz
(1.97 MHz), so the tuning search could not bracket the target and every tuned bench stopped. The
triode devices set the transconductance, and their conductance follows mobility, which falls by
about 40% from -20 C to 85 C. The threshold falls with heat too, but at 0.6 V of overdrive it makes
up only a third of the loss. Together with the MIM spread of 11% each way, the cutoff at a fixed
``vc`` = 1.4 V was 1.80 MHz at ss_hot against 3.53 MHz at ff_cold (schematic, ``signoff sim
signoff/baycif.toml reach --corner ss_hot,ff_cold --schematic``). The first cut had been sized at
corners where heat came with the fast process and cold with the slow one.

Every triode device on ``vc`` is now 2.2 times as wide at the same length, in the copies, the
cores, the replica pairs and the bias replica. ``vc`` = 1.4 V then gives 2.41 MHz at ss_hot on the
schematic, and the tuned ``vc`` lies between 0.70 V (ff_cold) and 1.05 V (ss_hot). Integrator 2's
MIM went from 55.4 um to 54.4 um square, to keep f_u2/f_u1 centred with the gates of its second
replica pair on its nodes (below).

Integrator 2's common-mode loop at vc = 1.4 V
---------------------------------------------

With the wider triode devices, ``loops_high`` read -52 to -58 deg for integrator 2's internal loop
in its common-mode drive at every corner (schematic). The loop gain showed a sharp peak near
0.88 MHz at tt, where its phase turned through +90 deg and on to -180 deg. Integrator 2 feeds four
unit copies, so its replica diode drives 19 pF of PMOS gates on ``cp2``, with a pole near 1 MHz.
Above that pole the copies' sources no longer follow the common mode of their gates, and the
copies into integrators 1 and 3 pass it on and back through their half copies. Attempts 3 and 4
of the tuning span below failed on the same loop. Integrator 2 now has a second replica pair and
diode on ``cp2`` (``spice/replica.spice``), which doubles the node's transconductance. The loop
reads 56 deg to 64 deg at ``vc`` = 1.4 V and 66 deg to 78 deg at the tuned ``vc`` (schematic). It
costs 22 uA, and the power at tt is 1.27 mW.

Rows still open at ff_cold and the tuning slope
-----------------------------------------------

Three rows that the filter met at tt, ss_cold and ff_hot are missed at ff_cold, and the slope row
is missed at most corners. The figures in this section come from scratch copies of the schematic
with the sizes scaled as each attempt says, run with ``signoff sim signoff/baycif.toml tune
fullscale integrator reach --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic``.

* ``full_scale_triode`` reads 0.91 at ff_cold against its limit of 0.5 (0.63 before the wider
  triode devices). ff_cold tunes at ``vc`` = 0.70 V, only 0.25 V above the triode devices'
  threshold, while each carries its branch current with about 0.2 V across it at full scale.
* ``integrator2_excess_phase`` reads 0.69 deg at ff_cold against 0.5 deg. The wider triode
  devices put more channel capacitance on the branches' source nodes, and at ff_cold, where the
  degeneration is weakest, its zero comes closest to the band.
* ``reach_slope`` reads below 0.5 MHz/V at ss_cold, tt and ff_cold, because the triode devices
  are still off at 0.575 V to 0.62 V there and the resistors alone set a flat floor.

The three rows pull against the reach. At a fixed ``vc`` the cutoff spreads 1.94:1 between
ff_cold and ss_hot, so the strong triode device that ss_hot needs at 1.4 V brings ff_cold's tuned
``vc`` down to its threshold. There a triode device has little overdrive against its own drop,
and the resistor floor is still flat.

Attempt 1. Triode devices twice as wide and resistors twice as long, to lower the floor. The
resistors could no longer carry the branch current at low ``vc``, and the cutoff fell instead of
rising from 0.5 V to 0.65 V at ss_cold (0.78 MHz to 0.41 MHz).

Attempt 2. Saturated NMOS devices on the integrating nodes at twice the W/L with the same gate
area, triode devices 1.6 times as wide and resistors 1.4 times as long, so that the saturated
devices limit the ceiling less. ss_hot reached 2.48 MHz and ff_cold tuned at 0.76 V, but
``full_scale_triode`` read 0.80 at ff_cold and 0.47 at tt, and the excess phase read 0.92 deg at
ff_cold and 0.62 deg at tt.

Attempt 3. Triode devices at L = 4 um and 1.1 times as wide, the same W/L as the design at half
its gate area. The excess phase fell to 0.10 deg at ff_cold, but ``full_scale_triode`` read 0.94
at ff_cold and 0.516 at ff_hot, a row met before. At L = 6 um and 0.75 times the width, the excess
phase held at every corner (0.35 deg at most), but ``full_scale_triode`` read 0.504 at tt, 0.528
at ff_hot and 0.95 at ff_cold.

Attempt 4. On the sizes of attempt 2, branch currents 12% higher at ss_hot and 8% lower at
ff_cold, a stand-in for a bias that tracks temperature, set by the PMOS unit of the bias block in
two scratch copies. The
cutoff at 1.4 V rose 3.6% at ss_hot, but at ff_cold the cutoff at 0.75 V rose from 1.91 MHz to
2.02 MHz, because a smaller current leaves less drop across the triode device and raises its
conductance. ff_cold's tuned ``vc`` fell, which is the wrong way for all three rows.

The design keeps the triode devices at 2.2 times the width and L = 8 um, which misses these rows
only at ff_cold and in the slope. They stay in ``signoff/pending`` with their figures.

Tuner: loop amplifier starved at ss_cold
----------------------------------------

The first cut of the tuner integrated on a grounded capacitor with a one-stage amplifier whose
mirror was a regular-threshold PMOS at W/L = 0.2. At 1 uA that mirror needs about 1.4 V of
source-gate voltage, so the pair's drains sat near its sources and the amplifier's sign was lost
once ``vcm`` rose. At ss_cold ``vc`` ran to the lower clamp (0.545 V) and stayed there, and tt
showed a limit cycle (``tblock`` scratch bench, tuner, bias and a lumped load). The amplifier is
now a Miller integrator with LVT loads at W/L = 2, an LVT pair for inputs down to 0.55 V, and an
output stage at the mirror's current density.

Tuner: preset lost against the output stage
-------------------------------------------

The preset first joined ``vint`` to the 1.0 V tap of the 1 uA ladder. The output stage's own
imbalance is several microamperes, so in reset it pulled ``vint``, and the ladder with it, to
0.09 V, and the loop woke at the lower clamp and wound up for 50 us at ss_hot (``tblock``
scratch bench). In reset the amplifier now follows the 1.0 V tap with ``vint`` as its feedback,
which presets ``vint`` and leaves the integrator at its balance.

Tuner: integrator that listened only during ph2
-----------------------------------------------

To hold ``vc`` when the clock stops, the integrator was connected only while ph2 closes C_s on
the summing nodes. The lock moved by -9% at ff_cold to -26% at ss_hot (``tuner`` bench), because
the mirror of the amplifier, with 4.6 pF on its gate, averages the whole cycle while the other
side of the pair sees only the window. The integrator listens all the time again, and the
missing-clock detectors hold it instead.

Tuner: loop gain spread of 20:1
-------------------------------

The tuning curve is six times steeper at ff_cold than at ss_hot at the tuned ``vc``, and the
amplifier's transconductance and dV add a further factor of 1.9. With a fixed tail, the margin
at ff_cold was 28 deg (an estimate from the opened loop) while ss_hot still crept after 150 us
(``tuner`` bench). The tail now comes from an LVT device on ``vc``, whose current grows as the
square of the overdrive of the triode devices that make the curve steep. The crossover then
spans 7 kHz (ss_hot) to 37 kHz (ff_cold), with 57 deg of margin at ff_cold.

Tuner: missing clock seen between pulses
----------------------------------------

With two detectors of 0.26 us nominal, ff_cold's cutoff rose by 14%, because the faster
capacitor charge tripped a detector in the 156 ns between pulses of one phase, which stopped the
loop for part of every cycle (``tuner`` bench). Each detector now takes a few tenths of a
microsecond, a time that varies with process and temperature, and ff_cold's cutoff read +0.07%
again.

Tuner: cutoff drift over temperature
------------------------------------

In auto mode the cutoff at tt read +2.68% at -20 C, +1.18% at 27 C and -0.13% at 85 C, a spread
of 2.82% against 1.5% (``make drift``, with dV from the bias current through res_high_po). The
master's large-signal gm over +-dV falls short of its small-signal gm, which the copies follow,
by 4.8% at ff_cold and 2.5% at ff_hot (``tuner_model`` bench), a share that grows as
(dV/Ut)^2. dV now comes from a PTAT core, a weak-inversion pair of 1:8 over a res_high_po
resistor, into the same resistor type, so dV is PTAT and free of the resistor corner. The
tuner's block then read +0.19%, +0.03% and -0.10% at -20 C, 27 C and 85 C (``tuner`` bench with
mk/drift.toml). With dV raised above 100 mV at every corner, the whole filter reads -0.07%,
-0.18% and +0.02%, a spread of 0.21% (``make drift``).

Tuner: vc moved by the output stage in manual mode
--------------------------------------------------

With LVT devices in the output transmission gate, switching ``auto`` to 0 with the ``vc`` pin
left open moved ``vc`` by 0.87% in 20 us at tt (``tuner_faults``), because the collapsed ripple
filter leaked into ``vc`` through the open gate. The gate is now of standard-threshold devices
0.5 um long.

Tuner: load on vcm in manual mode
---------------------------------

With the tuner in the top level and off, the CMFB margins and the common-mode settling times of
the filter moved by 1% to 5% (``signoff run``), because the dV divider hung the reservoirs on
``vcm``. The tuner now reaches ``vcm`` through a transmission gate that ``auto`` closes. Its
instance stands last in the top level, because ngspice draws mismatch in netlist order and an
earlier instance gave every block of the filter new draws.

Charge per cycle at ss_cold
---------------------------

The switched capacitor must move C_s*dV within 0.1% in each phase at ss_cold and ss_hot, 1.62 V.
The master's current still flows through the ph2 switches at the end of the phase, and leaves its
drop on C_s, and at 1.62 V and -20 C the LVT transmission gates are weakest with their sources near
0.85 V.

Attempt 1. Reservoirs four times larger (20 pF), the gate sampling switches four times wider and
the switches of C_s twice as wide (NMOS 24 um, PMOS 48 um). 1.68% at ss_cold fell to 0.62%, and
1.43% at ss_hot to 0.23% (``tuner`` bench).

Attempt 2. The ph2 switches twice as wide again (NMOS 48 um, PMOS 96 um): 0.31% at ss_cold and
0.117% at ss_hot.

Attempt 3. The ph2 NMOS twice as wide again (96 um): 0.26% at ss_cold and 0.077% at ss_hot, met
there. The summing nodes were then made smaller to centre the lock, and the last sign-off run reads
0.29% at ss_cold and 0.085% at ss_hot. ss_cold stays in ``signoff/pending``. Wider switches inject more charge, and the
drop scales only with their conductance, so a further step needs the summing node to take the
master's current instead of C_s at the end of ph2.

Planted faults that did not serve
---------------------------------

The first planted fault swapped the gates of the CMFB error pair. The common mode then latched to
the rails and every bench stopped at the tuning search, so the sign-off tool counted no catch.
The second, an undersized input-loop compensation capacitor, went with the regulated common-gate
input. The planted fault is now a cross-coupled branch wired to its own half, which leaves the
run valid and raised the tuned ripple to 2.39 dB at tt. With the wider triode devices it reads
2.54 dB to 2.89 dB at the five corners (``signoff run``, faults).

clkgen in d_cosim
-----------------

The first runs of clkgen beside the transistors failed in four ways, each found in a tt run of
``autotune`` or ``tuner_faults`` and mended before the five corners ran.

Without a ``timescale``, Icarus ran in units of 1 s, and the d_cosim shim, which advances Icarus in
whole ticks, never moved it. Every output stayed at 0. ``rtl/clkgen.sv`` now sets 1 ns.

With a precision of 1 ps, the faults run stopped its log with "time reversal in Icarus Shim VPI".
ngspice had retried a step 120 ps back, after Icarus had run past it, and the shim accepts that
only within one tick. The precision is now 1 ns, far below a clock period of 52 ns.

The input bridge first had two thresholds (0.3 and 0.7 of the supply). A time point inside a clock
edge then read X, and Icarus counted 0 to X to 1 as two rising edges, so the phases came at twice
the rate and overlapped. The bridge now has one threshold at half the supply.

A deck that runs a second analysis after the transient cannot reuse the Icarus run ("This VVP
simulation has already run and can not be reused"), and the logic's outputs keep their last
values. The first cut's manual-mode AC also took ``auto`` from its source's DC value, 1, and read
2.43 MHz at tt. ``autotune`` and ``tuner_faults`` are now command benches. Each runs the transient
with clkgen once, and its AC runs in a separate deck in manual mode without the logic.

ngspice lowers the truncation tolerance to 1 in a circuit with XSPICE devices, which took 75 s for
20 us of the whole filter. ``set xtrtol=7`` keeps the default of every other bench and took 63 s,
against 28 s for the same run with bench phase sources.

The first cut of clkgen decoded ph1 from state 3 and ph2 from state 1, so the first phase after a
release was ph2 and ``ready`` rose one clock early. The Icarus bench caught it (24,688 failed
checks), and ph1 now comes from state 0 and ph2 from state 2.

Start of the PTAT core from a cold supply
-----------------------------------------

Every earlier tuner run began from an operating point with the supply already up, where the PTAT
core that sets dV sat in its state. The first ``autotune`` run from power-up held ``vc`` at the
reset preset for 45 us at tt, because the leakage of one off device was all that started the core,
and the tuner moves no charge without dV. The cutoff then settled 61 us after the release at tt
and 68 us at ss_hot, after ``ready``, and at ss_cold it was still 14% low at 91 us. A kick device
now pulls the core's PMOS gates down while a copy of its NMOS carries no current. With it the
cutoff settles 21 us (tt), 23 us (ss_cold) and 27 us (ss_hot) after the release.

The same runs read a spread of 0.46% of ``vc`` over 51 us to 91 us at ss_hot against the 0.1% of
``autotune_limit_cycle``. It was no limit cycle but the loop's slowest mode, about 16 us at the
10 kHz crossover of ss_hot, still decaying in the window. The run now lasts 140 us and reads the
window from 91 us to 131 us, before the tones.
