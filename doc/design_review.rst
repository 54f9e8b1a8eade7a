Design review
=============

The plan of Baycif was reviewed before circuit work by reviewers who had only the specification
and the plan. The first transistor cut was then read as a design review reads a circuit, and the
revised plan was reviewed once more. Each finding below comes with the case that fails, and each
serious one is covered by a bench or a run of the sign-off configuration
(``signoff/baycif.toml``). The tables say how each finding is met in the circuit as built now,
with the integrator of the specification.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - Wire crossings invert the differential signal but not the common mode, so copies whose
       common-mode current follows their gates couple the three integrating nodes into a +2G
       positive-feedback mode that latches to a rail after power-up.
     - serious
     - Every copy takes its PMOS sources from the replica pair of the integrator it reads, so
       it passes only the difference of its nodes. Each integrator has its own CMFB on its own
       integrating nodes.
     - ``cmrails`` bench: every integrating node started at either rail, and a 10 uA
       common-mode pulse into both inputs, every corner (rows ``cm_power_up_from_rails`` and
       ``cm_pulse_recovery``).
   * - DR-2
     - Resistive sense on the integrating nodes needs about 17 MOhm per leg to keep integrator
       2 at 40 dB, and a 1 MOhm sense cuts its gain to 35 dB.
     - serious
     - The sense resistors hang on source followers, so the integrating nodes see only gates.
     - ``integrator`` bench, row ``integrator2_dc_gain`` with the CMFB in place, and rows
       ``pm_cmfb1`` to ``pm_cmfb3``.
   * - DR-3
     - One loop probe in one half of a fully differential loop reads the wrong gain, or no
       crossover at all.
     - serious
     - Matched probes in both halves, driven differentially and in common mode, and the row
       takes the lower margin. A common-mode or CMFB loop with no crossover is an error. The
       differential loop of the core cancels to a residual far below 0 dB, which cannot
       encircle -1 and counts as 180 degrees with its peak printed. The core's common-mode
       loop is measured with the CMFB output held at its operating point.
     - ``loops`` bench, rows ``pm_int1`` to ``pm_int3`` and ``pm_cmfb1`` to ``pm_cmfb3``, every
       corner, and ``loops_low`` and ``loops_high`` at vc = 0.5 V and 1.4 V (rows
       ``pm_least_vc_low`` and ``pm_least_vc_high``).
   * - DR-4
     - A bias judged against its own final value passes a dead start.
     - serious
     - The start-up bench judges the bias resistor tap, every CMFB output and the supply
       current against the operating point, refuses an operating point with the bias off, and
       prints 1000 us when a ramp never settles. It runs a 10 us and a 1 ms ramp from 0 V with
       no ``.ic``. With the start-up injector removed from a copy of the bias, it prints
       1000 us.
     - ``startup`` bench, row ``startup``, every corner, and the dead-start case in
       ``tests/test_benches.py``.
   * - DR-5
     - The output copy's PMOS and NMOS currents differ, and into a floating load the difference
       moves the output common mode to a rail.
     - serious
     - The output copy passes only the difference of its nodes, and the centre tap of the load
       has its own 2 x 43 kOhm divider.
     - ``tran`` bench, row ``output_cm`` (within 50 mV of half the supply), every corner.
   * - DR-6
     - The middle state peaks at 1.04 Iin near the band edge and costs the headroom margin at
       ss_cold.
     - serious
     - The middle state is scaled by one half. Every branch carries at least 1.5 times the
       peak of the state it reads, and Gm and C are scaled up by 1.5 together, so that the
       integrating nodes swing about 0.14 V per side at full scale.
     - ``fullscale`` bench, rows ``full_scale_headroom``, ``full_scale_branch_current``,
       ``full_scale_triode`` and ``full_scale_thd``, every corner.
   * - DR-7
     - A supply-derived ``vcm`` leaves no control voltage that reaches 2.1 MHz at ss_cold.
     - serious
     - ``vcm`` is the drain of a replica of a core half branch in the bias block, with its
       triode device on ``vc``, so it follows ``vc`` and the process. LVT devices are used for
       the PMOS sources and the triode devices.
     - ``tune`` bench at ss_cold, row ``tuning_vc``.
   * - DR-8
     - A copy that needs its whole undegenerated gm leaves no tuning reach at ss_cold.
     - serious
     - A unit copy needs 89.25 uS while its pair gives about 240 uS undegenerated. A
       res_high_po resistor beside each triode device carries the branch current when ``vc``
       is low and sets the lowest transconductance, so the cutoff stays measurable at 0.5 V.
     - ``tune`` bench, rows ``tuning_vc`` and ``tuned_f3db``, every corner.
   * - DR-9
     - One degree of excess phase at each integrator spends the ripple allowance, and
       uncounted gate capacitance moves C2/C1.
     - serious
     - The triode devices and resistors sit under each NMOS, so the only pole in the signal
       path is at its source node, far above the band. C2 is sized from the measured ratio of
       the unity-gain frequencies.
     - ``integrator`` bench, rows ``integrator2_excess_phase`` and ``fu_ratio``, and the
       ``tune`` bench, row ``ripple``, every corner.
   * - DR-10
     - Thirty offset samples at every corner take most of the CI time.
     - minor
     - The offset row runs its 30 samples at the typical corner, where the tool draws them.
       ``make offset-corners`` runs them at ss_cold, ss_hot, ff_cold and ff_hot outside CI.
     - ``offset`` bench and doc/offset_corners.rst.
   * - DR-11
     - An integrator bench without its next stage breaks the loading rule, and one drawn cell
       cannot serve integrators with 1.5 and 2.5 copies.
     - minor
     - Integrator 1 with its own unit and half copies, its CMFB and its capacitors is drawn as
       the cell ``integrator1``. The ``ugf`` bench loads its loss copy with an input like
       integrator 1's and its half copy with an input like integrator 2's, in the extracted run
       and in the schematic run alike.
     - ``ugf`` bench in ``signoff/integrator1.toml`` and ``signoff/baycif.toml``, every corner
       (2.48% to 2.72%, extracted against schematic).
   * - DR-12
     - A bisection that never leaves its window cannot fail, and a failed ``meas`` keeps a stale
       value.
     - minor
     - The search probes 0.2 and 1.8 V first and stops with an error when 2.1 MHz is not
       bracketed. Every ``meas`` of the search starts from a sentinel that is checked.
     - ``tune`` bench (``benches/tune.ctl``), which prints the end reached when the target is
       out of reach, and its cases in ``tests/test_benches.py``.
   * - DR-13
     - Noise injected at integrator 2 is not referred 1:1 to the input over the band.
     - minor
     - The noise row integrates the whole ``.noise`` of the transistor filter, so it carries
       every weight. The ladder model refers each node's noise density through its own transfer
       over the band, and agrees with the transistors within 0.2% at tt.
     - ``noise`` bench, row ``noise``; ``model`` bench, row ``model_noise_agreement``.
   * - DR-14
     - A high input impedance against the mixer's capacitance boosts the 10 MHz input current.
     - minor
     - Superseded by RV-1. The input is the integrating node of integrator 1, and the mixer's
       capacitance is part of C1.
     - ``tran`` bench, row ``function_stopband``, every corner.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - SR-1
     - A CMFB sense built from a copy rejects the common mode it has to measure, and its
       outputs clip at full scale into 100 kOhm.
     - serious
     - The sense is a pair of source followers, which pass the common mode, and ``vcm`` goes
       through a replica follower in the same block. No sense copy exists.
     - ``cmrails`` bench and ``pm_cmfb1`` to ``pm_cmfb3``.
   * - SR-2
     - With the middle state halved, an error injected at integrator 2 reaches the output at
       its full size while the signal gain is one half, so it is referred 2:1, with noise
       power weights of 9 (white) and 5.6 (flicker).
     - serious
     - The noise and offset rows measure the whole transistor filter, so they carry the 2:1
       weight as simulated. The ladder model solves its state equations for a current at each
       node, so it refers integrator 2's currents 2.13:1 at 1 kHz (2:1 with ideal integrators,
       tested), with power weights of 9.7 (white) and 5.5 (1/f) over the band at tt
       (``make records``).
     - ``noise`` and ``offset`` benches; ``model`` bench, rows ``model_noise_agreement`` and
       ``model_offset_agreement``; ``tests/test_model.py``.
   * - SR-3
     - A signed percentage error passes an extracted integrator or a model that is far too
       slow.
     - serious
     - ``err_pct`` and ``f3db_err_pct`` are magnitudes, and the code of each is tested with an
       error of either sign.
     - ``tests/test_ugf.py``, ``tests/test_model.py``.

Review of the first cut
-----------------------

The first cut met every small-signal row at every corner, with a class-A regulated common-gate
input and tail-biased copies. These findings led to the integrator of the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - FC-1
     - At 20 uA peak and 1.8 MHz the common-gate devices of integrators 1 and 3 cut off at
       ss_cold, so THD reaches -10 dB and the gain falls by 14.7 dB. The integrator is not the
       one the specification names.
     - serious
     - The integrator is rebuilt from branches of the reference's form. The README lists the
       devices that realise each of the four terms.
     - ``fullscale`` bench, every corner.
   * - FC-2
     - Tail-biased class-A copies cut off one side at ss_cold at full scale.
     - serious
     - Copies have no tails. Their sources follow the replica pair of the nodes they read, and
       every branch carries at least 1.5 times its peak state current at ss_cold.
     - Rows ``full_scale_branch_current``, ``cm_power_up_from_rails`` and ``output_cm``.
   * - FC-3
     - The integrating nodes swing 0.19 V to 0.23 V per side at full scale, which pushes the
       copy source node and the triode device out of their windows.
     - serious
     - Gm and C are scaled up by 1.5 together (89.25 uS per unit copy, 15 pF and 7.37 pF of
       half-circuit capacitance), and the triode devices run with about 0.6 V of overdrive.
     - Rows ``full_scale_headroom``, ``full_scale_triode`` and ``full_scale_thd``.
   * - FC-4
     - Copy and follower gates are bootstrapped by their sources, so the effective C2 was
       4.16 pF against 4.91 pF, and f_u2/f_u1 was 2.41 against 2.036. The failure note blamed
       excess phase, which was 0.03 degree.
     - serious
     - C2 is sized from the measured ratio of the unity-gain frequencies, and the failure
       note is corrected.
     - ``integrator`` bench, row ``fu_ratio``, and the ``ripple`` row.
   * - FC-5
     - The full-scale bench judged one device of each kind at one operating point, on the
       wrong drain node for one copy, and left out the half copies.
     - serious
     - The bench reads every saturated and triode device of every integrator and copy, half
       copies too, with each device's own VDSAT through the transient, at three tones.
     - ``fullscale`` bench and ``tests/test_fullscale.py``.
   * - FC-6
     - Integrator 2's DC gain was 36.6 dB to 39.1 dB against 40 dB.
     - minor
     - The cross-coupled branches are 2.5% wider than the input branches, which cancels the
       output conductance on the node too.
     - ``integrator`` bench, row ``integrator2_dc_gain``.
   * - FC-7
     - The input impedance was above 200 Ohm at 2 MHz at ss_cold.
     - minor
     - Superseded by RV-1.
     - ``tune`` and ``tran`` rows with the 400 kOhm bench mixer.
   * - FC-8
     - The CMFB error pair had only 24 mV to 38 mV beyond VDSAT at ff_hot.
     - minor
     - The followers are wider and in weak inversion, which shifts the level about 95 mV less.
       Every CMFB device is at least 84 mV beyond VDSAT at the tuned ``vc`` at every corner.
     - An operating-point check of the CMFB devices at the three corners, run outside CI. No
       row holds it.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - RV-1
     - An NMOS and a PMOS regulated common gate, each held by the other side's sense, have no
       common operating point, and a folded path needs four saturated devices.
     - serious
     - Every branch is a PMOS and an NMOS in saturation over the triode device. The input is
       the integrating node of integrator 1, so the bench mixer is a 400 kOhm, 0.5 pF current
       output with 1 pF per pin, and both count in integrator 1.
     - ``tune`` and ``tran`` rows, every corner.
   * - RV-2
     - Tail-free copies fed from a fixed bias hold the filter at a rail after power-up.
     - serious
     - The copies' sources come from the replica pair on the same nodes, so a copy whose gates
       sit at vss sources nothing.
     - ``cmrails`` and ``startup`` benches, every corner.
   * - RV-3
     - A drawn cell that holds integrator 1's own loss copy never reaches unity gain.
     - serious
     - The cell brings its loss copy's outputs out to ports (``lp``, ``ln``), and
       ``spice/baycif.spice`` closes them onto the integrating nodes. The ``ugf`` bench leaves
       them open into a next-stage input and reads gm/(2 pi C1).
     - ``ugf`` bench, every corner.
   * - RV-4
     - Integrator 2 run open in a block bench saturates under mismatch.
     - serious
     - The block bench runs at nominal with its DC point held by a servo with a 0.01 Hz
       corner. Under mismatch the whole filter tunes and settles in every offset sample.
     - ``integrator`` bench, and the ``offset`` row with its 30 samples.
   * - RV-5
     - Integrator 1's input peaks higher at 1.92 MHz and 2.2 MHz than at 1.8 MHz.
     - minor
     - The full-scale bench runs 1.8, 1.92 and 2.2 MHz.
     - ``fullscale`` bench.
   * - RV-6
     - The output copy and R_L inject at the output and count 2:1 at the input.
     - minor
     - The noise row measures the whole filter, so the weight is included. The ladder model
       refers the output node's noise 2.08:1 at 1 kHz, with a power weight of 4.3 over the band
       at tt (``make records``).
     - ``noise`` row; ``model`` bench, row ``model_noise_agreement``.
   * - RV-7
     - Class-A branches sized at ss_cold run 1.37 times higher at tt on the bias spread.
     - minor
     - The beta multiplier's diode side sits on a lift diode, which cuts the spread of the
       branch current to about 4% between ss_cold and tt.
     - ``startup`` bench, row ``power``, and the ``full_scale_branch_current`` row at ss_cold.

Review of the built filter
--------------------------

The filter built to the revised plan met every row at tt, ss_cold and ff_hot. It was then tried
at the other ends of the specification's ranges. These corners pair the slow process with heat
and the fast process with cold, where mobility and threshold no longer partly cancel.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - TR-1
     - At ss, 1.62 V, 85 C with res and cap high, no vc up to 1.8 V reached 2.1 MHz (1.97 MHz),
       so every tuned bench stopped. At tt and 85 C the tuned vc was 1.395 V.
     - serious
     - ss_hot and ff_cold are locked corners. The triode devices on vc are 2.2 times as wide,
       and integrator 2 has a second replica pair, which keeps its common-mode loop stable at
       vc = 1.4 V where the wider triode devices raise its transconductance.
     - ``tune`` rows and the ``reach`` bench (rows ``reach_high``, ``reach_low``,
       ``tuned_vc_window``) at the five corners, and every other row at the five corners.
   * - TR-2
     - At a fixed vc the cutoff follows the triode devices' mobility. vc = 1.08 V, tuned at tt
       and 27 C, gave 2.46 MHz at -20 C and 1.80 MHz at 85 C.
     - serious
     - The automatic tuner locks a master copy to a switched MIM capacitor at the reference
       clock. In auto mode the whole filter reads -0.07%, -0.18% and +0.02% against 2.1 MHz at
       -20 C, 27 C and 85 C at tt, where the cutoff at a fixed vc moves by +12% and -12%.
     - ``make records`` (doc/records.rst), ``make drift`` (doc/drift.rst), rows
       ``tuner_cutoff`` and ``autotune_cutoff`` at the five corners.
   * - TR-3
     - The tuning curve is flat below the triode devices' threshold, where the resistors alone
       set the conductance. A loop that drives vc there sees no gain.
     - moderate
     - A row reads the least slope of the cutoff over each 25 mV step from 0.575 V, 0.1 V below
       the least tuned vc that the ``tuned_vc_window`` row allows, up to 1.4 V. It is not met
       (doc/failures.rst, "Reach at five corners"). The tuner presets vc to the 1.1 V tap in
       reset, on the slope at every corner, and its lower clamp sits at 0.5 V.
     - ``reach`` bench, row ``reach_slope``, open in ``signoff/pending``, and row
       ``autotune_settling`` at the five corners.
   * - TR-4
     - The DC transimpedance follows R_L's sheet resistance, 5.2 kOhm to 7.2 kOhm over the
       crossings, and the datasheet gave it at tt only.
     - minor
     - The datasheet gives the DC transimpedance at every corner.
     - ``make datasheet``.
   * - TR-5
     - The datasheet stated -20 C to 85 C while no run covered the slow process at 85 C.
     - minor
     - Follows from TR-1. The five corners cover both temperature ends with both process ends.
     - ``signoff run signoff/baycif.toml`` at the five corners.

Review of the tuner plan
------------------------

The plan of the automatic tuner was reviewed before its circuit was drawn. The tuner built to it
is described in the README. The figures below come from ``signoff sim signoff/baycif.toml BENCH
--corner CORNER`` on the schematic of the tuner, with integrator 1 extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - AR-1
     - Each cycle leaves a sawtooth on the loop capacitor, which gives sidebands at f_sw +- 500
       kHz near -55 dBc, and worse at a steep corner.
     - serious
     - A ripple filter of 12 kOhm res_high_po into 10 pF of MIM and the filter's own load on vc.
       With the output stage's resistance its pole sits near 170 kHz. The reference spur reads
       -76.6 dBc at ff_cold, the steepest corner.
     - rows ``reference_spur`` (ff_cold) and ``tuner_margin`` (ff_cold, ss_hot),
       ``autotune_settling`` at the five corners.
   * - AR-2
     - Whenever the phases stop, the master's current winds the loop to its floor.
     - serious
     - ``hold``, and two timers that see a missing ph1 or ph2 after a few tenths of a
       microsecond, a time that varies with process and temperature, steer the master to a dump
       node and park the integrator. Reset makes the integrator follow the 1.1 V tap. Clamps
       sit on the 0.5 V and 1.5 V taps of the ladder at tt, 14% lower at ss_hot. A reset
       presets vc by design, so only the recovery after it is a row. clkgen holds ``hold`` high
       in reset and while ``auto`` is 0, and clears ``ready`` at once when the tuner raises
       ``missing``, so ``ready`` falls with each of the three causes and rises again only after
       its count of 1152 clocks.
     - ``tuner_faults`` bench with clkgen in d_cosim (the tuner with the filter's load on vc),
       rows ``fault_clock_hold``, ``fault_clock_recovery``, ``fault_auto_hold``,
       ``fault_auto_recovery``, ``fault_reset_recovery``, ``fault_ready_falls``,
       ``fault_ready_after_recovery`` and ``fault_ready_return``; clkgen's Icarus bench, row
       ``clkgen_failures``.
   * - AR-3
     - Offsets do not cancel, and a master at dV = 50 mV alone spreads the cutoff by 1.76%
       sigma.
     - serious
     - dV is 105 mV per side at ss_cold to 174 mV at ff_hot, from a PTAT core. The
       integrator's pair has 480 um2 of gate and an output stage at the mirror's density.
       The master's large-signal gm over +-dV is 4.1% below its small-signal gm at tt, not within
       0.3%: with the copy's devices that share only falls as dV^2, so dV is kept PTAT, which
       holds the share over temperature. The tuner model carries it as a term.
     - row ``tuner_cutoff_mismatch`` (30 samples at tt), ``tuner_model`` bench.
   * - AR-4
     - Regular transmission gates at ss_cold and 1.62 V move only part of C_s*dV in 52 ns.
     - serious
     - A quarter-width master, C_s of seven units (5.5 pF at tt), LVT transmission gates, dV on
       20 pF reservoirs that the master's gates sample. The charge per phase is within 0.085% at
       ss_hot but 0.29% at ss_cold, where the master's current still flows through the ph2
       switches at the end of the phase (doc/failures.rst, "Charge per cycle at ss_cold").
     - row ``tuner_charge`` (ss_cold and ss_hot), open at ss_cold in ``signoff/pending``.
   * - AR-5
     - A differential comparison against a single-ended charge locks at half the gm.
     - minor
     - The comparison is per side: each side's master current meets its own C_s on its own
       summing node.
     - ``tuner`` bench, row ``tuner_cutoff``.
   * - AR-6
     - With static phases the operating point has no DC balance, so no margin or .noise runs.
     - minor
     - The ``tuner`` bench holds ph1 closed, replaces each switched capacitor by the resistor
       that balances the integrator at the transient's vc, holds vc there and breaks the loop at
       vc. Both figures are labelled as estimates. The crossover runs from 10 kHz at ss_hot to
       44 kHz at ff_cold, with at least 54 deg of margin. The vc noise adds less than 0.01 nA
       to the input noise, because the balanced filter rejects it at zero signal; at full scale
       it modulates the signal at about -69 dBc at ff_cold.
     - rows ``tuner_margin`` and ``tuner_noise``.
   * - AR-7
     - Whole-filter transients with the clock are slow, and CI must stay under 30 minutes.
     - minor
     - With clkgen in d_cosim, 20 us of the whole filter took 63 s against 28 s with bench
       phase sources. The whole filter runs with the logic only in ``autotune``, 100 us from
       power-up at the five corners, and ``spur`` at ff_cold keeps its bench phases. The faults
       of use run on the tuner's block with the filter's measured load on vc, and so do the 30
       mismatch samples. The README gives the time of the last clean-clone CI run.
     - README, section Use.

