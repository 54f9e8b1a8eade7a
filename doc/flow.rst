Flow of clkgen
==============

The tuner's clock generator (``rtl/clkgen.sv``) is synthesised, placed and routed by the
kit's stock OpenROAD flow for sky130hd, and the routed block is then timed at a slow and a
fast corner. The flow's configuration is in ``flow/config.mk`` and its constraints are in
``flow/clkgen.sdc``.

Running the flow
----------------

You run the whole flow with::

    make flow

which calls ``bash flow/run.sh``. The script needs ``FLOW_HOME`` and ``PDK_ROOT`` and finds
yosys, openroad and klayout on the path. Every tool runs on one thread, and a run takes about
two minutes. The work, logs, results and reports go to ``build/flow/``, which is emptied
first. Under signoff they go to ``flow/`` in the bench's run folder (``$SIGNOFF_DIR``).
The script names each step as it starts and ends, and exits non-zero when a step fails or
a report or figure is missing or cannot be read.

The same figures are judged by signoff as the bench ``flow`` in ``signoff/baycif.toml``::

    signoff sim signoff/baycif.toml flow --corner tt --samples 0 -j 1 --out build/scratch/flow

Setup
-----

+------------------+------------------------------------------------------------------+
| item             | setting                                                          |
+==================+==================================================================+
| clock            | clk, 52.083 ns (19.2 MHz), derate 0.95 early and 1.05 late       |
+------------------+------------------------------------------------------------------+
| slow corner      | ``sky130_fd_sc_hd__ss_100C_1v60``                                |
+------------------+------------------------------------------------------------------+
| fast corner      | ``sky130_fd_sc_hd__ff_n40C_1v95``                                |
+------------------+------------------------------------------------------------------+
| die and core     | 80 um by 80 um, core from 10 um to 70 um                         |
+------------------+------------------------------------------------------------------+
| hold margin      | 0.1 ns in the flow's repair                                      |
+------------------+------------------------------------------------------------------+
| output load      | ph1 0.15 pF, ph2 0.45 pF, hold and ready 0.02 pF                 |
+------------------+------------------------------------------------------------------+
| input transition | clk 0.2 ns, rst_n, auto and missing 0.5 ns                       |
+------------------+------------------------------------------------------------------+
| output delay     | 10 ns at most and 0 ns at least, against clk                     |
+------------------+------------------------------------------------------------------+

The kit ships no Liberty view at the specification's extremes. The slow view is hotter and
at a lower supply than the slow corners (1.62 V, up to 85 C). The fast view is 20 C colder than the
fast corner but 30 mV under its 1.98 V.

The inputs rst_n, auto and missing are asynchronous and carry false paths. Each reaches
either a synchroniser's first stage or an asynchronous clear whose release is held off by
two flops, and the SDC gives the reason beside each.

Figures
-------

The script takes the DRC count from the flow's KLayout report of the final GDS, and the
antenna count from the flow's last antenna check after detailed routing. Each slack comes
from OpenROAD's timer on ``6_final.odb`` with the flow's ``6_final.spef`` and
``flow/clkgen.sdc``, with only that corner's Liberty file loaded and the clock propagated.
The area and count are those of the standard cells, fill and tap cells aside.

The last run (``make flow``, 112 s) gave:

+---------------------+---------+---------------+
| figure              | value   | row           |
+=====================+=========+===============+
| drc_violations      | 0       | at most 0     |
+---------------------+---------+---------------+
| antenna_violations  | 0       | at most 0     |
+---------------------+---------+---------------+
| setup_slack_slow_ns | 39.5846 | at least 0    |
+---------------------+---------+---------------+
| hold_slack_slow_ns  | 0.6391  | at least 0    |
+---------------------+---------+---------------+
| setup_slack_fast_ns | 40.9880 | at least 0    |
+---------------------+---------+---------------+
| hold_slack_fast_ns  | 0.1626  | at least 0    |
+---------------------+---------+---------------+
| area_um2            | 1074.78 |               |
+---------------------+---------+---------------+
| cell_count          | 96      |               |
+---------------------+---------+---------------+

Limits of the flow
------------------

Note that the flow extracts one set of typical parasitics, so both corners are timed with
the same SPEF. The kit's DRC deck checks the metal layers and the grid only, because its
front-end rules are switched off. KLayout is given a copy of that deck with one thread in
place of four. The flow's ``make lvs`` does not work as installed and is not run.
