Clock generator testbenches
===========================

rtl/clkgen.sv makes the tuner's phases from the 19.2 MHz clock: ph1, dead, ph2, dead, one clock
period each, so f_sw = 4.8 MHz. Its bench ``clkgen`` (``benches/clkgen.py``) compiles two Icarus
testbenches with ``iverilog -g2012`` and runs them with vvp. It simulates logic only, so it runs
once and no corner bears on it (``no_corners`` in signoff/baycif.toml).

``signoff sim signoff/baycif.toml clkgen --corner tt --samples 0``

``benches/clkgen_tb.sv`` runs two copies of clkgen, each with a behavioural tuner
(``benches/clkgen_tuner.sv``). The tuner model moves its integrator once per phase cycle by
LOOP_GAIN (C_s dV - gm(vc) dV / f_sw) / C_int, locks where gm = C_s f_sw, and presets vc to 1.0 V in
reset. It holds vc while hold or missing is high, and filters vc through a pole at 200 kHz. It
raises missing a fixed 0.4 us after the last pulse of either phase, where the transistor tuner
raises it after a few tenths of a microsecond, a time that varies with process and temperature.
One copy runs at a slow loop gain, which settles the cutoff to 1% in 40 us (like ss_cold, the
slowest corner of the transistor tuner), and the other at a fast one, which settles it in 17.8 us
(like ff_hot). The bench checks the following on both copies:

- the phases never overlap, each is high from one clock edge to the next, and at least one clock
  period of dead time lies between them;
- the phases are low, hold is high and ready is low in reset and from the third edge after auto
  falls;
- ph1 and the fall of hold come on the third edge after the release of rst_n or the rise of auto;
- ready rises exactly READY_CYCLES = 1152 edges after the first phase, or after the third edge
  after missing falls if that comes later, and never before the cutoff is within 1% of its lock.
  After a reset longer than the model's 0.4 us, missing falls with the first ph2, so ready comes
  1152 + 5 edges after the first ph1 and 1152 + 8 edges after the release of rst_n (60.4 us);
- ready comes within 100 us of the end of each reset;
- with the clock stopped for 20 us (once with ph2 held high, once in a dead cycle), missing rises,
  ready falls, vc holds within 1%, and ready comes back after its count;
- the same when auto goes from 1 to 0 for 10 us and back to 1, and after a reset in mid-run;
- the release of rst_n at six offsets from a clock edge, among them on the edge itself.

It prints ``failures``, the count of failed checks, and ``ready_us``, the time from the end of
the first reset to ready at the slow loop. ``benches/clkgen_reset_tb.sv`` puts auto and missing
at 0, 1, X and Z in turn during reset, and prints ``unknown_outputs``, the output bits that are X
or Z in reset and after it.

The planted fault ``tests/faults/clkgen_dead_state_dropped.patch`` moves the ph2 decode one state
early, so ph2 follows ph1 with no dead time between them, and the ``clkgen_failures`` row fails.
