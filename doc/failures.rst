Design failures
===============

Each failure met while the filter was designed is noted here with its cause and its fix. Figures
come from ``signoff sim signoff/baycif.toml BENCH --corner CORNER`` or from ``signoff run`` on the
schematic. Attempts at a missed limit are numbered per limit.

Ripple near its limit at ff_hot
-------------------------------

The first cut gave 1.46 dB of ripple at ff_hot and 1.26 dB at tt (``tune``, schematic), against
1.5 dB, while the ideal ladder gives 1.00 dB. Removing the mixer and ADC capacitances or halving the
input-loop compensation moved it by less than 0.04 dB. A ladder computation showed that about
1 degree of excess phase per integrator at 1.93 MHz accounts for it. The cause is the gate-source
capacitance of the degenerated copy pair (L = 4 um, fT near 70 MHz), which forms a pole with the
source node. After the current sources were lengthened (below) the ripple reached 1.55 dB at tt.

Fix: a MIM capacitor across each copy's degeneration (98 fF in a unit copy, 50 fF in a half copy)
gives phase lead. The ripple became 1.28 dB at tt, 1.20 dB at ss_cold and 1.32 dB at ff_hot
(``signoff run``, schematic with estimated wire loads).

Noise above 20 nA at tt
-----------------------

Attempt 1. The first cut gave 25.0 nA rms (``noise``, tt, schematic). The current sources (tails,
loads, sinks, node sources and bias units) were lengthened from L = 2 um to 4 um at the same W/L,
which cuts their flicker noise. The figure fell to 20.6 nA, and to 19.7 nA with the phase-lead
capacitors in place.

Attempt 2. A breakdown of the ``.noise`` contributions showed that the thermal noise of
integrator 2's input sinks made 35% of the total, because an error injected at integrator 2 is
referred 2:1 to the input. The sinks and their CMFB diode went from gm/ID 13 to gm/ID 7. The figure
is 18.2 nA, and the common-mode margin of integrator 2 rose from 50 to 60 degrees at tt because
the cmc node carries less gate capacitance.

Offset sigma above 400 nA
-------------------------

The first cut gave 732 nA (``offset``, 30 samples at tt, schematic). The current sources at 15 uA
to 25 uA with L = 2 um dominate, because their current mismatch reaches the integrator inputs
directly. Lengthening them to L = 4 um at the same W/L (four times the gate area) gave 315 nA.

Output common mode at ff_hot
----------------------------

With the load's centre tap on a 2 x 100 kOhm divider, the output common mode sat 103 mV above half
the supply at ff_hot (``tran``, first full run), and 177 mV after the current sources were
lengthened. The output copy's PMOS loads and NMOS tails were fed from two separate mirrors of the
bias core, whose errors differ at that corner. The divider became 2 x 20 kOhm (45 mV), and the
PMOS bias unit is now fed by an NMOS unit on nbias, so that loads and tails track (28 mV at
ff_hot, 11 mV at ss_cold, 19 mV at tt).

Planted fault that voided every bench
-------------------------------------

The first planted fault swapped the gates of the CMFB error pair. The common mode then latched to
the rails, and every bench stopped at the tuning search, because no -3 dB point exists. The sign-off
tool counts a crash as no catch, so that fault was replaced by an undersized input-loop
compensation capacitor, which turns ``pm_int1`` from about 63 degrees into 20 degrees.

Bias spread
-----------

The beta-multiplier reference moves from -27% at ss_cold to +40% at ff_hot against tt, because a
constant-gm current scales with temperature over resistance and both corners push the same way.
Sizes, lengths and a 1:8 ratio were tried with the same spread. The tuning on ``vc`` absorbs it
(tuned ``vc`` 0.91 V to 0.96 V over the corners), so the block was kept.

Open: full-scale headroom near the band edge
--------------------------------------------

At 20 uA peak and 1.8 MHz (``fullscale``, schematic) the least margin beyond VDSAT is -711 mV at
ss_cold, -11 mV at tt and -45 mV at ff_hot. In a run of the sizing before the sink change, with each
margin printed, integrator 3's
common-gate devices were 0.55 V to 0.63 V short of saturation at ss_cold and the copy tails 37 mV
short, while at tt the tails sat at their VDSAT. The class-A copies (15 uA tails) and the 0.3 V
between input and integrating node leave no room for the swing of integrator 3 near the band
edge. This row stays open in ``signoff/pending``. Raising the copy bias or the
integrating capacitance with the copy gm, or class-AB copies, are the candidates.
