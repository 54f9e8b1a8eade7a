Design review
=============

The plan of Baycif was reviewed before circuit work by reviewers who had only the specification
and the plan. Each finding below comes with the case that fails, and each serious one is covered
by a bench or a run of the sign-off configuration (``signoff/baycif.toml``). Where the circuit
departs from the plan, the table says how the finding is met in the circuit as built.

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
     - Every copy is a degenerated NMOS pair with its own tails, so its common-mode output
       current is set by the bias and not by its gates. Each integrator has its own CMFB on its
       own integrating nodes.
     - ``cmrails`` bench: every integrating node started at either rail, and a 10 uA
       common-mode pulse into both inputs, every corner (rows ``cm_power_up_from_rails`` and
       ``cm_pulse_recovery``).
   * - DR-2
     - Resistive sense on the integrating nodes needs about 17 MOhm per leg to keep integrator
       2 at 40 dB, and a 1 MOhm sense cuts its gain to 35 dB.
     - serious
     - The sense resistors hang on source followers, so the integrating nodes see only gates.
     - Loop margins ``pm_cmfb1`` to ``pm_cmfb3``. The block bench for integrator 2's DC gain is
       not built yet and is listed in ``signoff/pending``.
   * - DR-3
     - One loop probe in one half of a fully differential loop reads the wrong gain, or no
       crossover at all.
     - serious
     - Matched probes in both halves, driven differentially and in common mode. The row takes
       the lower margin, and a loop with no crossover is an error.
     - ``loops`` bench, rows ``pm_int1`` to ``pm_int3`` and ``pm_cmfb1`` to ``pm_cmfb3``, every
       corner, and ``loops_low`` and ``loops_high`` at vc = 0.5 V and 1.4 V (rows
       ``pm_least_vc_low`` and ``pm_least_vc_high``).
   * - DR-4
     - A bias judged against its own final value passes a dead start.
     - serious
     - The start-up bench judges the bias resistor voltage, every CMFB output and the supply
       current against the operating point, refuses an operating point with the bias off, and
       prints 1000 us when a ramp never settles. It runs a 10 us and a 1 ms ramp from 0 V with
       no ``.ic``. With the start-up injector removed from a copy of the bias, it printed 1000 us.
     - ``startup`` bench, row ``startup``, every corner.
   * - DR-5
     - The output copy's PMOS and NMOS currents differ, and into a floating load the difference
       moves the output common mode to a rail.
     - serious
     - The centre tap of the load has its own divider. A 2 x 100 kOhm divider still gave
       103 mV at ff_hot, so the divider is 2 x 20 kOhm and the PMOS bias unit is fed from nbias.
     - ``tran`` bench, row ``output_cm`` (within 50 mV of half the supply), every corner.
   * - DR-6
     - The middle state peaks at 1.04 Iin near the band edge and costs the headroom margin at
       ss_cold.
     - serious
     - The middle state is scaled by one half (half copies into integrator 2, two unit copies
       out of it). The class-A copies still run out of room at full scale near 1.8 MHz.
     - ``fullscale`` bench, row ``full_scale_headroom``, unmet and listed in
       ``signoff/pending``.
   * - DR-7
     - A supply-derived ``vcm`` leaves no control voltage that reaches 2.1 MHz at ss_cold.
     - serious
     - ``vcm`` is the gate level of a replica of the copy input device at its current, over a
       res_high_po drop. LVT devices are used where a stack needs them (common gate, PMOS
       sources and loads).
     - ``tune`` bench at ss_cold, row ``tuning_vc``.
   * - DR-8
     - A copy that needs its whole undegenerated gm leaves no tuning reach at ss_cold.
     - serious
     - Integrators 1 and 3 use 10 pF, integrator 2 4.91 pF (half circuit). A unit copy needs
       59.5 uS while its pair gives about 180 uS undegenerated, and a fixed resistor across the
       triode device keeps the cutoff measurable at the lowest ``vc``.
     - ``tune`` bench, rows ``tuning_vc`` and ``tuned_f3db``, every corner.
   * - DR-9
     - One degree of excess phase at each integrator spends the ripple allowance, and
       uncounted gate capacitance moves C2/C1.
     - serious
     - A MIM capacitor across each copy's degeneration gives phase lead against the lag of the
       pair's gate-source capacitance. Gate capacitance on the integrating nodes is part of C.
     - ``tune`` bench, row ``ripple``, every corner. The block bench for excess phase is
       listed in ``signoff/pending``.
   * - DR-10
     - Thirty offset samples at every corner take most of the CI time.
     - minor
     - The offset row runs its 30 samples at the typical corner, where the tool draws them.
     - ``offset`` bench.
   * - DR-11
     - An integrator bench without its next stage breaks the loading rule, and one drawn cell
       cannot serve integrators with 1.5 and 2.5 copies.
     - minor
     - Integrator 1 with its copies and CMFB is the cell to draw, loaded by a next-stage input.
     - Not built yet, listed in ``signoff/pending``.
   * - DR-12
     - A bisection that never leaves its window cannot fail, and a failed ``meas`` keeps a stale
       value.
     - minor
     - The search probes 0.2 and 1.8 V first and stops with an error when 2.1 MHz is not
       bracketed. Every ``meas`` of the search starts from a sentinel that is checked.
     - ``tune`` bench (``benches/tune.ctl``), which prints the end reached when the target is
       out of reach.
   * - DR-13
     - Noise injected at integrator 2 is not referred 1:1 to the input over the band.
     - minor
     - The noise row integrates the whole ``.noise`` of the transistor filter, so it carries
       every weight. The model is not built yet.
     - ``noise`` bench, row ``noise``.
   * - DR-14
     - A high input impedance against the mixer's capacitance boosts the 10 MHz input current.
     - minor
     - The regulated common-gate input keeps the input node low in impedance, with its loop
       compensated for the mixer's 2 pF per side.
     - ``tran`` bench, row ``function_stopband``, every corner. The input-impedance figure of
       the block bench is listed in ``signoff/pending``.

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
   * - 1
     - A CMFB sense built from a copy rejects the common mode it has to measure, and its
       outputs clip at full scale into 100 kOhm.
     - serious
     - The sense is a pair of source followers, which pass the common mode, and ``vcm`` goes
       through a replica follower in the same block. No sense copy exists.
     - ``cmrails`` bench and ``pm_cmfb1`` to ``pm_cmfb3``.
   * - 2
     - With the middle state halved, an error injected at integrator 2 reaches the output at
       its full size while the signal gain is one half, so it is referred 2:1, with noise
       power weights of 9 (white) and 5.6 (flicker).
     - serious
     - The noise and offset rows measure the whole transistor filter, so they carry the 2:1
       weight as simulated. The model must use 2:1 and is listed as not built.
     - ``noise`` and ``offset`` benches.
   * - 3
     - A signed percentage error passes an extracted integrator or a model that is far too
       slow.
     - serious
     - ``err_pct`` and ``f3db_err_pct`` are to be magnitudes. Both benches are not built yet,
       and the rule is written in their pending rows.
     - ``signoff/pending``.
