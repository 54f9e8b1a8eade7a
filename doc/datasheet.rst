Baycif datasheet
================

Baycif is a third-order Chebyshev lowpass filter in current mode for the zero-IF receive baseband
of a WCDMA radio on SKY130. It is placed between a current-output mixer and the baseband ADC. It
takes the mixer's differential output current and drives a differential voltage into the ADC. The
-3 dB frequency is 2.1 MHz and the 1 dB ripple band ends at 1.92 MHz. One control voltage (``vc``)
tunes the three current-mode integrators of the ladder together, so the filter has no switched
resistor or capacitor banks.

The filter is the signal-flow graph of a doubly terminated LC ladder (Rin = Rout = 1 kOhm,
C1 = C3 = 167.95 pF, L2 = 82.48 uH). Integrator 2 feeds -2 back into integrator 1 and integrator 3
feeds -1/2 back into integrator 2, and integrators 1 and 3 are made lossy by a copy of their own
output. The DC current gain is one half, and the output copy drives an on-chip 12 kOhm load, so the
DC transimpedance is 6 kOhm by design. Noise and offset are referred to the input through that
gain of one half.

::

   mixer                                                               ADC
   inp/inn ══► int 1 ──1/2──► int 2 ──2──► int 3 ──1──► R_L 12 kOhm ══► outp/outn
   vc ──► every integrator and copy
   bias (beta multiplier with start-up) ──► every block

Pins
----

+------------+-----------+------------------------------------------------------------------+
| pin        | direction | description                                                      |
+============+===========+==================================================================+
| vdd        | supply    | supply                                                           |
+------------+-----------+------------------------------------------------------------------+
| vss        | supply    | ground                                                           |
+------------+-----------+------------------------------------------------------------------+
| inp, inn   | input     | differential current from the mixer into the integrating nodes   |
|            |           | of integrator 1                                                  |
+------------+-----------+------------------------------------------------------------------+
| outp, outn | output    | differential voltage into the ADC, common mode near vdd/2        |
+------------+-----------+------------------------------------------------------------------+
| vc         | input or  | with ``auto`` at 0 the control voltage, a higher ``vc`` gives a  |
|            | output    | higher cutoff; with ``auto`` at 1 the tuner drives ``vc`` and    |
|            |           | the pin only shows it (at most 10 pF, nothing driving it)        |
+------------+-----------+------------------------------------------------------------------+
| auto       | input     | 1: the tuner drives ``vc``; 0: the ``vc`` pin drives ``vc``      |
+------------+-----------+------------------------------------------------------------------+
| clk        | input     | 19.2 MHz reference                                               |
+------------+-----------+------------------------------------------------------------------+
| rst_n      | input     | reset of clkgen and the tuner, active low, asserted at once and  |
|            |           | released on a clock edge; presets ``vc`` to about 1.1 V          |
+------------+-----------+------------------------------------------------------------------+
| ready      | output    | high once the tuner has held the cutoff for 1152 clocks          |
+------------+-----------+------------------------------------------------------------------+

A current that flows into ``inp`` and out of ``inn`` drives ``outp`` above ``outn``.

Operating conditions
--------------------

+--------------------------------------+---------------------------------------------------+
| condition                            | value                                             |
+======================================+===================================================+
| supply, vdd to vss                   | 1.62 V to 1.98 V                                  |
+--------------------------------------+---------------------------------------------------+
| temperature                          | -20 C to 85 C                                     |
+--------------------------------------+---------------------------------------------------+
| input full scale                     | 20 uA peak differential                           |
+--------------------------------------+---------------------------------------------------+
| output full scale                    | 120 mV peak differential                          |
+--------------------------------------+---------------------------------------------------+
| mixer output resistance              | at least 400 kOhm differential                    |
+--------------------------------------+---------------------------------------------------+
| mixer output capacitance             | 0.5 pF across the pins and 1 pF from each pin to  |
|                                      | ground                                            |
+--------------------------------------+---------------------------------------------------+
| mixer steady common-mode current     | none                                              |
+--------------------------------------+---------------------------------------------------+
| ADC load                             | 1 pF per side, capacitive                         |
+--------------------------------------+---------------------------------------------------+
| control voltage                      | 0.5 V to 1.4 V, from a source of 10 kOhm          |
+--------------------------------------+---------------------------------------------------+

Every testbench of the project feeds the filter through these surroundings
(``benches/surroundings.spice``), with the supply through 1 Ohm and the ADC load as MIM
capacitors. The resistors of the surroundings are noiseless in the noise runs, so the noise
figures below are the filter's own.

Driving the inputs
------------------

The inputs are the integrating nodes of integrator 1, so the mixer's output resistance is in
parallel with the integrator's own loss and its capacitance is in parallel with C1. You must drive
them from a current output of at least 400 kOhm differential, with no more capacitance than given
above. A lower source resistance adds loss to the first integrator and lowers the DC gain, and
more capacitance lowers the first integrator's unity-gain frequency, so either one moves the
ripple and the cutoff. The tuning of ``vc`` takes up a shift of the cutoff but not of the ripple.

The filter sets the common mode of its inputs with the CMFB of integrator 1, so the mixer's
outputs must be current sources that follow that level. The CMFB takes up a brief common-mode
current from the mixer: the ``cm_pulse_recovery`` row shows a 10 uA common-mode pulse of 2 us
recovered at every corner. The mixer must deliver no steady common-mode current, because a steady
current drawn from both inputs lowers their common mode and fails the ripple row at ss_hot. The
input and output common mode at each corner are in the operating-point table.

Output and load
---------------

The output copy of integrator 3 drives R_L, 12 kOhm of res_high_po between ``outp`` and ``outn``,
inside the IP. Its centre tap is held near vdd/2 by its own 2 x 43 kOhm res_high_po divider, so
the output common mode needs no CMFB of its own. Full scale at the output is the 10 uA peak of the
output copy into R_L.

The ADC must be a capacitive load of about 1 pF per side. With 1 pF the pole of R_L/2 and the
load lies near 26 MHz (6 kOhm and 1 pF), far above the band. A resistive load across the outputs
lowers the gain in proportion, and a larger capacitance moves that pole down toward the band.

R_L sets the DC transimpedance, so it follows the sheet resistance of res_high_po with process and
temperature. The operating-point table gives it at every corner, and you should allow for that
spread in the gain plan of the receiver.

Control voltage
---------------

``vc`` drives only MOS gates, the triode devices under every NMOS of the cores, the copies and the
bias replica, so it draws no DC current and its 10 kOhm source drops nothing. In manual mode
(``auto`` at 0) your system sets ``vc`` for each part and temperature. Each testbench of the
specification's rows runs in manual mode and finds its own ``vc`` by bisection on the -3 dB
frequency (``benches/tune.ctl``), and the tuned values are in the tables below. In auto mode the
tuner of the IP sets ``vc`` (section Automatic tuning).

A ``vc`` set once does not hold the cutoff over temperature. The cutoff follows the mobility of
the triode devices, so it rises when the part cools and falls when it warms. doc/records.rst
gives the cutoff at -20 C, 27 C and 85 C at tt with ``vc`` held at its value tuned at 27 C, which
is the change that the tuner corrects.

.. figure:: datasheet_tuning.png

   -3 dB frequency against ``vc`` at the five corners, with the tuned points circled. Made
   by ``tools/datasheet.py`` from ``signoff sim mk/datasheet.toml tuning_curve --corner CORNER``
   and ``signoff sim signoff/baycif.toml tune --corner CORNER`` (transistors, integrator 1
   extracted).

The curve is flat at the low end of the range, because there the res_high_po resistor beside each
triode device carries the branch current. Keep ``vc`` on the rising part of the curve. The rows
``reach_high``, ``reach_low``, ``reach_slope`` and ``tuning_span`` of the filter table give the
reach of ``vc`` and the least slope of the curve at every corner.

.. begin generated tuning
.. Generated by tools/datasheet.py (make datasheet). Do not edit, run it again.

Generated by tools/datasheet.py (make datasheet) from ``signoff sim mk/datasheet.toml tuning_curve
--corner CORNER`` (transistors, integrator 1 extracted).

+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| figure                         | tt           | ss_cold      | ss_hot       | ff_cold      | ff_hot       |
+================================+==============+==============+==============+==============+==============+
| -3 dB frequency at vc = 0.5 V  | 0.9594 MHz   | 0.8044 MHz   | 0.7349 MHz   | 1.272 MHz    | 1.136 MHz    |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| -3 dB frequency at vc = 1.4 V  | 3.303 MHz    | 3.371 MHz    | 2.380 MHz    | 4.590 MHz    | 3.229 MHz    |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| span, 1.4 V over 0.5 V         | 3.443        | 4.190        | 3.238        | 3.610        | 2.843        |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+

.. end generated tuning

Automatic tuning
----------------

With ``auto`` at 1 the tuner of the IP drives ``vc``. It locks a quarter-width master copy on
``vc`` to a switched MIM capacitor at f_sw = 4.8 MHz, so the cutoff follows a ratio of MIM
capacitors and the reference clock. Its clock generator, clkgen, makes the two phases from ``clk``
(ph1, dead, ph2, dead, one clock period each) and drives the tuner's ``hold``. You tie ``auto``
high, run ``clk``, and release ``rst_n`` once the supply is up. Leave the ``vc`` pin open, with at
most 10 pF on it. ``ready`` tells you when the cutoff has settled.

The specification's rows hold in manual mode at the tuned ``vc``. In auto mode the cutoff lies
within 3% of 2.1 MHz, and at ff_cold, where it settles about 2% low, the ripple to 1.92 MHz
exceeds 1.5 dB.

+-------------------------------+---------------------+----------------------+-----------------------------+
| event                         | ph1, ph2            | hold                 | ready                       |
+===============================+=====================+======================+=============================+
| ``rst_n`` low                 | low at once         | high at once         | low at once                 |
+-------------------------------+---------------------+----------------------+-----------------------------+
| ``rst_n`` released,           | ph1 from the third  | low from the third   | high 1160 clock edges       |
| ``auto`` high                 | clock edge          | clock edge           | (60.4 us) after the release |
+-------------------------------+---------------------+----------------------+-----------------------------+
| ``auto`` falls                | low from the third  | high from the third  | low from the third edge     |
|                               | edge                | edge                 |                             |
+-------------------------------+---------------------+----------------------+-----------------------------+
| ``clk`` stops                 | keep their level    | as before            | low once the tuner sees a   |
|                               |                     |                      | missing phase, after a few  |
|                               |                     |                      | tenths of a microsecond, a  |
|                               |                     |                      | time that varies with       |
|                               |                     |                      | process and temperature     |
+-------------------------------+---------------------+----------------------+-----------------------------+
| ``clk`` restarts              | run on              | as before            | high 1155 edges later       |
+-------------------------------+---------------------+----------------------+-----------------------------+

In reset ``vc`` is preset to about 1.1 V. While ``hold`` is high, and once the tuner sees a phase
missing, after a few tenths of a microsecond, a time that varies with process and temperature, it
keeps ``vc`` at its value. With ``auto`` at 0 its output stage opens and the ``vc`` pin sets ``vc``
(manual mode). The tuner and its bias draw no current in manual mode.

.. figure:: datasheet_autotune.png

   ``vc`` in auto mode from power-up at the five corners, clkgen in d_cosim. Made by
   ``tools/autotune_plot.py`` (``make autotune-plot``) from the clean-clone CI run of
   ``signoff run signoff/baycif.toml``, bench ``autotune`` (transistors, integrator 1 extracted).

While the supply comes up the tuner's output runs above the preset, up to 1.42 V at ff_hot, and the
clamp holds it below 1.5 V. Every figure below comes from the same run, with ``clk`` from a 19.2 MHz
source with 1 ns edges and clkgen in d_cosim under Icarus. The ``autotune`` bench runs the whole
filter for 140 us from power-up, reads ``vc`` before the two tones of the tran bench start at
131 us, and reads the cutoff by AC in manual mode at the settled ``vc``. The ``tuner_faults``
bench runs the tuner's block with the filter's measured load on ``vc`` (30 pF) and 10 pF on the
pin, and reads the recovery of the cutoff through the filter's slope at the settled ``vc``.

+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| figure                                      | limit       | tt       | ss_cold   | ss_hot   | ff_cold  | ff_hot   |
+=============================================+=============+==========+===========+==========+==========+==========+
| settled ``vc`` (V)                          |             | 0.776    | 0.801     | 1.102    | 0.694    | 0.739    |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| cutoff (MHz)                                | 2.037-2.163 | 2.096    | 2.110     | 2.139    | 2.056    | 2.080    |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| settling of the cutoff to 1% (us)           | at most 100 | 21       | 23        | 27       | 29       | 29       |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| ``ready`` after the end of reset (us)       | at most 100 | 60.4     | 60.4      | 60.4     | 60.4     | 60.4     |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| ``ready`` after the cutoff settled (us)     | at least 0  | 39       | 37        | 33       | 31       | 32       |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| spread of ``vc`` before the tones (%)       | at most 0.1 | 0.007    | 0.005     | 0.028    | 0.005    | 0.013    |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| 500 kHz tone in auto mode (dB)              | -1.5 to 0.5 | -0.47    | -0.48     | -0.45    | -0.49    | -0.46    |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| 10 MHz tone in auto mode (dB)               | at most -35 | -49.6    | -49.9     | -49.9    | -49.4    | -49.4    |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| ``vc`` during 20 us of stopped ``clk`` (%)  | at most 1   | 0.022    | 0.024     | 0.126    | 0.007    | 0.017    |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| ``vc`` during 20 us of ``auto`` at 0 (%)    | at most 1   | 0.15     | 0.12      | 0.06     | 0.18     | 0.18     |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| recovery after ``clk``, ``auto``, reset (us)| at most 100 | 7, 20, 15| 10, 23, 18| 0, 35, 23| 5, 17, 16| 0, 13, 13|
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| ``ready`` after each fault's recovery (us)  | at least 0  | 40       | 38        | 25       | 43       | 47       |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+
| tuner power without its logic (mW)          | at most 0.2 | 0.097    | 0.072     | 0.090    | 0.112    | 0.134    |
+---------------------------------------------+-------------+----------+-----------+----------+----------+----------+

The limits of the tuner's power apply at tt. The logic's own power was not simulated. In 30
mismatch samples at tt the tuner's block holds the cutoff within -2.30% to +1.54% of 2.1 MHz. The
reference spur at f_sw and f_sw +- 500 kHz, with 20 uA peak at 500 kHz in, reads -76.6 dBc at
ff_cold, the steepest corner, with the phases from bench sources. The 10 MHz tone is read on the
run's own time steps, nine to a period at the most, and reads 0.5 dB below the tran bench's at tt.

Logic
~~~~~

clkgen (``rtl/clkgen.sv``) takes 91 cells of sky130_fd_sc_hd and 1061 um2 of cell area through the
kit's OpenROAD flow (``make flow``, doc/flow.rst). At the slow view (ss, 100 C, 1.60 V) its worst
setup slack is 39.57 ns and its worst hold slack 0.64 ns, and at the fast view (ff, -40 C,
1.95 V) 40.97 ns and 0.16 ns, with a 5% derate, from the same CI run. The flow reports no DRC and
no antenna violation. Its Icarus testbench and reset test pass with no failed check and no
unknown output (doc/clkgen.rst).

.. figure:: datasheet_drift.png

   -3 dB frequency against temperature at tt, in auto mode and at the ``vc`` that the tuner settles
   to at 27 C. Made by ``tools/drift.py`` (``make drift``, doc/drift.rst), transistors.

In auto mode the cutoff at tt reads -0.07%, -0.18% and +0.02% against 2.1 MHz at -20 C, 27 C and
85 C, where the cutoff at a fixed ``vc`` moves by +12% and -12%. The switched capacitor moves its
charge within 0.085% at ss_hot, but 0.29% at ss_cold against the plan's 0.1%, which the cutoff rows
above include.

Supply and power
----------------

``vdd`` may lie anywhere from 1.62 V to 1.98 V. The bias block is a beta multiplier with a
start-up circuit, and the ``startup`` rows show that it starts from a supply ramp of 10 us or
1 ms from 0 V at every corner. The supply current and power below are taken at the operating
point at the tuned ``vc``. The ``power`` row of the specification is measured separately from a
transient after start-up.

.. begin generated operating point
.. Generated by tools/datasheet.py (make datasheet). Do not edit, run it again.

Generated by tools/datasheet.py (make datasheet) from the operating point at the tuned vc in
``signoff sim mk/datasheet.toml tuning_curve --corner CORNER``, and the DC transimpedance in
``signoff sim signoff/baycif.toml tune --corner CORNER`` (transistors, integrator 1 extracted).

+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| figure                         | tt           | ss_cold      | ss_hot       | ff_cold      | ff_hot       |
+================================+==============+==============+==============+==============+==============+
| tuned vc                       | 0.7772 V     | 0.7995 V     | 1.068 V      | 0.6979 V     | 0.7438 V     |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| supply                         | 1.8 V        | 1.62 V       | 1.62 V       | 1.98 V       | 1.98 V       |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| supply current                 | 705.1 uA     | 677.4 uA     | 585.4 uA     | 855.7 uA     | 732.9 uA     |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| power                          | 1.269 mW     | 1.097 mW     | 0.9484 mW    | 1.694 mW     | 1.451 mW     |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| input common mode              | 0.8401 V     | 0.8559 V     | 0.7732 V     | 0.8988 V     | 0.8259 V     |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| output common mode             | 0.9031 V     | 0.8049 V     | 0.8087 V     | 0.9976 V     | 0.9991 V     |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+
| DC transimpedance at 1 kHz     | 6.149 kOhm   | 6.651 kOhm   | 7.009 kOhm   | 5.288 kOhm   | 5.580 kOhm   |
+--------------------------------+--------------+--------------+--------------+--------------+--------------+

.. end generated operating point

Performance
-----------

Every figure below names the run that made it. The filter benches simulate the whole filter on
transistors, with integrator 1 extracted from its layout (Magic's capacitance extraction) and the
other blocks from their schematics, with junction areas and estimated wire loads. These rows say
"transistors" in the source column. signoff's own tables (spec/table.md and spec/values.csv of
each run) call them met on the schematic, because the filter's configuration is of kind models.
Integrator 1 in those runs is still its extracted netlist, since signoff/baycif.toml gives the
cell its layout. The drawn integrator's rows come from the extracted layout against its
schematic, and rows that come from the Python model of the ladder say "model". The corners are
those of the specification.

.. begin generated corners
.. Generated by tools/datasheet.py (make datasheet). Do not edit, run it again.

Generated by tools/datasheet.py (make datasheet) from the corners of ``signoff/baycif.toml``.

+------------+----------+----------+--------------+----------------------+
| corner     | process  | vdd      | temperature  | passives             |
+============+==========+==========+==============+======================+
| tt         | tt       | 1.8 V    | 27 C         | typical              |
+------------+----------+----------+--------------+----------------------+
| ss_cold    | ss       | 1.62 V   | -20 C        | res high, cap high   |
+------------+----------+----------+--------------+----------------------+
| ss_hot     | ss       | 1.62 V   | 85 C         | res high, cap high   |
+------------+----------+----------+--------------+----------------------+
| ff_cold    | ff       | 1.98 V   | -20 C        | res low, cap low     |
+------------+----------+----------+--------------+----------------------+
| ff_hot     | ff       | 1.98 V   | 85 C         | res low, cap low     |
+------------+----------+----------+--------------+----------------------+

.. end generated corners

The filter
~~~~~~~~~~

.. begin generated filter table
.. Generated by tools/datasheet.py (make datasheet). Do not edit, run it again.

Generated by tools/datasheet.py (make datasheet) from the last ``signoff run signoff/baycif.toml``,
which read SIGNOFF OPEN.

+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| row                                          | limit          | tt           | ss_cold      | ss_hot       | ff_cold      | ff_hot       | status     | source       |
+==============================================+================+==============+==============+==============+==============+==============+============+==============+
| tuning_vc: control voltage that sets the -3  | 0.5 to 1.4 V   | 0.7772       | 0.7995       | 1.068        | 0.6979       | 0.7438       | met        | transistors  |
| dB frequency to 2.1 MHz (transistors)        |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| tuned_f3db: -3 dB frequency at the tuned     | 2.09 to 2.11   | 2.100        | 2.100        | 2.100        | 2.100        | 2.100        | met        | transistors  |
| control voltage (transistors)                | MHz            |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| ripple: gain ripple from 1 kHz to 1.92 MHz,  | at most 1.5 dB | 1.144        | 1.126        | 1.109        | 1.267        | 1.167        | met        | transistors  |
| tuned (transistors)                          |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| attenuation_10mhz: attenuation at 10 MHz     | at least 35 dB | 48.94        | 49.35        | 49.70        | 48.30        | 48.56        | met        | transistors  |
| below the DC gain, tuned (transistors)       |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| offset_sigma: input-referred offset current  | at most 400 nA | 245.5 (sigma | not run      | not run      | not run      | not run      | met        | transistors  |
| through the DC gain of one half, untrimmed,  |                | of 30        |              |              |              |              |            |              |
| mismatch sigma (transistors)                 |                | samples)     |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| noise: input-referred noise from .noise, 1   | at most 20 nA  | 13.98        | not run      | not run      | not run      | not run      | met        | transistors  |
| kHz to 2.1 MHz, through the DC gain of one   | rms            |              |              |              |              |              |            |              |
| half, tuned (transistors)                    |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| power: supply power after start-up, tuned,   | at most 1.5 mW | 1.271        | not run      | not run      | not run      | not run      | met        | transistors  |
| from a transient (transistors)               |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| startup: bias current within 2% of its final | at most 20 us  | 3.410        | 5.750        | 6.025        | 1.576        | 1.730        | met        | transistors  |
| value after the supply ramp (transistors)    |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| pm_cmfb1: phase margin of the first          | at least 45    | 101.0        | 105.7        | 105.9        | 94.98        | 97.98        | met        | transistors  |
| integrator's common-mode loop (transistors)  | deg            |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| pm_cmfb2: phase margin of the second         | at least 45    | 115.9        | 120.4        | 113.6        | 122.7        | 112.5        | met        | transistors  |
| integrator's common-mode loop (transistors)  | deg            |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| pm_cmfb3: phase margin of the third          | at least 45    | 98.91        | 103.7        | 104.3        | 94.26        | 96.00        | met        | transistors  |
| integrator's common-mode loop (transistors)  | deg            |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| pm_int1: phase margin of the first           | at least 45    | 101.3        | 99.80        | 103.6        | 99.69        | 103.3        | met        | transistors  |
| integrator's internal loop (transistors)     | deg            |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| pm_int2: phase margin of the second          | at least 45    | 71.16        | 74.48        | 66.04        | 77.35        | 67.85        | met        | transistors  |
| integrator's internal loop (transistors)     | deg            |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| pm_int3: phase margin of the third           | at least 45    | 104.7        | 102.8        | 107.7        | 102.5        | 107.1        | met        | transistors  |
| integrator's internal loop (transistors)     | deg            |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| function_passband: 500 kHz tone of a         | -1.5 to 0.5 dB | -0.4720      | -0.4824      | -0.4671      | -0.4756      | -0.4600      | met        | transistors  |
| two-tone input, gain relative to DC          |                |              |              |              |              |              |            |              |
| (transistors, every corner)                  |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| function_stopband: 10 MHz tone of a two-tone | at most -35 dB | -49.15       | -49.59       | -49.90       | -48.42       | -48.74       | met        | transistors  |
| input, gain relative to DC (transistors,     |                |              |              |              |              |              |            |              |
| every corner)                                |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| function_full_scale: 20 uA peak differential | -1.5 to 0.5 dB | -0.4844      | not run      | not run      | not run      | not run      | met        | transistors  |
| at 500 kHz, gain relative to DC              |                |              |              |              |              |              |            |              |
| (transistors, typical)                       |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| thd: THD at 14 uA peak differential and 500  | at most -40 dB | -50.77       | not run      | not run      | not run      | not run      | met        | transistors  |
| kHz (transistors, typical)                   |                |              |              |              |              |              | (stretch)  |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| extracted_ugf: drawn integrator's unity-gain | at most 5 %    | 2.565        | 2.443        | 2.435        | 2.723        | 2.746        | met        | extracted    |
| frequency against its schematic at the same  |                |              |              |              |              |              |            | layout       |
| control voltage (extracted layout)           |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| model_f3db: Python ladder model against the  | at most 5 %    | 0.1560       | 0.1433       | 0.1500       | 0.1634       | 0.1744       | met        | model        |
| transistor filter, -3 dB frequency at the    |                |              |              |              |              |              |            |              |
| same control voltage (model)                 |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| output_cm: output common mode against half   | -50 to 50 mV   | 3.093        | -5.037       | -1.292       | 7.592        | 9.153        | met        | transistors  |
| the supply, two-tone transient from power-up |                |              |              |              |              |              |            |              |
| (transistors)                                |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| cm_power_up_from_rails: integrating nodes    | at most 20 us  | 6.864        | 7.866        | 8.889        | 5.294        | 6.183        | met        | transistors  |
| started at either rail, every loop closed:   |                |              |              |              |              |              |            |              |
| common mode of all three integrators settled |                |              |              |              |              |              |            |              |
| to 10 mV of its final level, itself within   |                |              |              |              |              |              |            |              |
| 60 mV of vcm (transistors)                   |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| cm_pulse_recovery: 10 uA common-mode pulse   | at most 5 us   | 2.622        | 3.102        | 3.782        | 1.662        | 2.232        | met        | transistors  |
| into both inputs for 2 us: recovery of all   |                |              |              |              |              |              |            |              |
| three integrators to 10 mV of their final    |                |              |              |              |              |              |            |              |
| level after its end (transistors)            |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| full_scale_headroom: 20 uA peak at 1.8, 1.92 | at least 50 mV | 341.6        | 320.9        | 310.2        | 362.9        | 257.9        | met        | transistors  |
| and 2.2 MHz, two settled periods each: least |                |              |              |              |              |              |            |              |
| margin of Vds beyond its own VDSAT, read     |                |              |              |              |              |              |            |              |
| through the transient, over every saturated  |                |              |              |              |              |              |            |              |
| device of every integrator and copy          |                |              |              |              |              |              |            |              |
| (transistors)                                |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| full_scale_branch_current: 20 uA peak at     | at least 0.333 | 0.4601       | 0.4390       | 0.3875       | 0.5218       | 0.4819       | met        | transistors  |
| 1.8, 1.92 and 2.2 MHz: least current of      |                |              |              |              |              |              |            |              |
| every saturated device of every integrator   |                |              |              |              |              |              |            |              |
| and copy over its own operating-point        |                |              |              |              |              |              |            |              |
| current, so that each bias is at least 1.5   |                |              |              |              |              |              |            |              |
| times its peak (transistors)                 |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| full_scale_triode: 20 uA peak at 1.8, 1.92   | at most 0.5    | 0.4699       | 0.4669       | 0.1532       | 0.8877       | 0.4829       | open       | transistors  |
| and 2.2 MHz: largest Vds of every triode     |                |              |              |              |              |              |            |              |
| device on vc over its overdrive, vc less its |                |              |              |              |              |              |            |              |
| threshold at the operating point             |                |              |              |              |              |              |            |              |
| (transistors)                                |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| full_scale_thd: THD of the differential      | at most -40 dB | -46.06       | -45.22       | -45.59       | -43.04       | -46.89       | met        | transistors  |
| output, harmonics 2 to 5, at 20 uA peak and  |                |              |              |              |              |              |            |              |
| 1.8 MHz (transistors)                        |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| integrator2_dc_gain: integrator 2's DC       | at least 40 dB | 59.29        | 59.96        | 68.68        | 48.84        | 55.71        | met        | transistors  |
| current gain, magnitude, opened copy over    |                |              |              |              |              |              |            |              |
| node current at 1 kHz, DC point held by a    |                |              |              |              |              |              |            |              |
| slow servo (block bench, transistors)        |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| integrator2_excess_phase: integrator 2's     | at most 0.5    | 0.3099       | 0.2821       | 0.1553       | 0.7079       | 0.3524       | open       | transistors  |
| phase lag beyond -90 degrees at 1.93 MHz     | deg            |              |              |              |              |              |            |              |
| with its loss taken out, magnitude (block    |                |              |              |              |              |              |            |              |
| bench, transistors)                          |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| fu_ratio: f_u2/f_u1, gm/(2 pi C) of          | 1.975 to 2.097 | 2.042        | 2.052        | 2.010        | 2.072        | 2.032        | met        | transistors  |
| integrators 2 and 1 with their losses        |                |              |              |              |              |              |            |              |
| opened, against 2.036 within 3% (block       |                |              |              |              |              |              |            |              |
| bench, transistors)                          |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| pm_least_vc_low: least phase margin of the   | at least 45    | 82.36        | 85.86        | 83.22        | 81.45        | 81.04        | met        | transistors  |
| six loops, differential and common-mode      | deg            |              |              |              |              |              |            |              |
| drives, at vc = 0.5 V (transistors)          |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| pm_least_vc_high: least phase margin of the  | at least 45    | 59.26        | 61.69        | 62.89        | 55.78        | 56.97        | met        | transistors  |
| six loops, differential and common-mode      | deg            |              |              |              |              |              |            |              |
| drives, at vc = 1.4 V (transistors)          |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| model_ripple: gain ripple from 1 kHz to 1.92 | at most 1.5 dB | 1.090        | 1.077        | 1.095        | 1.212        | 1.107        | met        | model        |
| MHz of the ladder model, its integrators and |                |              |              |              |              |              |            |              |
| copies from block runs at the tuned control  |                |              |              |              |              |              |            |              |
| voltage (model)                              |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| model_ripple_agreement: ripple of the ladder | at most 0.1 dB | 0.05366      | 0.04916      | 0.01446      | 0.05523      | 0.05964      | met        | model        |
| model against the transistor filter's at the |                |              |              |              |              |              |            |              |
| same control voltage, magnitude (model)      |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| model_noise_agreement: input noise of the    | at most 5 %    | 0.1593       | 0.1396       | 0.1163       | 0.2268       | 0.1832       | met        | model        |
| ladder model, from the node noise densities  |                |              |              |              |              |              |            |              |
| of block runs, against the transistor        |                |              |              |              |              |              |            |              |
| filter's .noise at the same control voltage, |                |              |              |              |              |              |            |              |
| magnitude (model)                            |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| model_offset_sigma: input offset of the      | at most 400 nA | 242.2 (sigma | not run      | not run      | not run      | not run      | met        | model        |
| ladder model from the block offsets of each  |                | of 30        |              |              |              |              |            |              |
| mismatch sample, sigma (model)               |                | samples)     |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| model_offset_agreement: input offset of the  | at most 20 nA  | 5.305 (worst | not run      | not run      | not run      | not run      | met        | model        |
| ladder model against the transistor filter's |                | of 30        |              |              |              |              |            |              |
| in the same mismatch sample, magnitude       |                | samples)     |              |              |              |              |            |              |
| (model)                                      |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| power_without_tuner: supply power after      | at most 1.3 mW | 1.271        | not run      | not run      | not run      | not run      | met        | transistors  |
| start-up, tuned, from a transient, leaving   |                |              |              |              |              |              |            |              |
| 0.2 mW of the power row to the tuner         |                |              |              |              |              |              |            |              |
| (transistors)                                |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| tuned_vc_window: tuned control voltage       | 0.675 to 1.3 V | 0.7772       | 0.7995       | 1.068        | 0.6979       | 0.7438       | met        | transistors  |
| inside the window that leaves 0.1 V of       |                |              |              |              |              |              |            |              |
| tuning range below it, down to the slope     |                |              |              |              |              |              |            |              |
| row's lower end, and 0.1 V above it          |                |              |              |              |              |              |            |              |
| (transistors)                                |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| reach_high: -3 dB frequency at vc = 1.4 V,   | at least 2.31  | 3.303        | 3.371        | 2.379        | 4.590        | 3.229        | met        | transistors  |
| at least 10% above 2.1 MHz (transistors)     | MHz            |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| reach_low: -3 dB frequency at vc = 0.5 V, at | at most 1.89   | 0.9594       | 0.8044       | 0.7349       | 1.271        | 1.136        | met        | transistors  |
| least 10% below 2.1 MHz (transistors)        | MHz            |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| reach_slope: least rise of the -3 dB         | at least 0.5   | 0.3868       | 0.09629      | 0.6052       | 0.04972      | 0.7994       | open       | transistors  |
| frequency over each 25 mV step of vc from    | MHz/V          |              |              |              |              |              |            |              |
| 0.575 V to 1.4 V, so that a tuning loop      |                |              |              |              |              |              |            |              |
| always has gain (transistors)                |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| tuning_span: -3 dB frequency at vc = 1.4 V   | at least 3     | 3.443        | 4.190        | 3.238        | 3.610        | 2.843        | open       | transistors  |
| over that at vc = 0.5 V (transistors)        |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+

- ``offset_sigma`` is the sigma of 30 mismatch samples, which signoff draws at the typical corner
  only.
- ``noise`` is judged at tt only, because the specification gives the noise at the typical corner.
- ``power`` is judged at tt only, because the specification gives the power at the typical corner.
- ``function_full_scale`` is judged at tt only, because the full-scale transient is the
  typical-corner record of the main function.
- ``thd`` is judged at tt only, because the specification gives THD at the typical corner.
- ``full_scale_triode`` is open in signoff/pending (unmet after three recorded attempts
  (doc/failures.rst, "Rows still open at ff_cold and the tuning slope"): 0.888 at ff_cold against
  0.5, met at the other four corners (0.15 to 0.48); ff_cold tunes at vc = 0.70 V, 0.25 V above the
  triode threshold, because the triode devices are sized for reach at ss_hot, where the cutoff at a
  fixed vc is 1.94 times lower; also missed at the crossings ff at 1.62 V and -20 C, sf and fs at
  -20 C, and tt with low passives at 27 C and -20 C (0.64 to 0.89, doc/crossings.rst)). The run
  says: 0.887664 (at most 0.5) at ff_cold; 5 values from 0.15321 to 0.88766, 1 outside.
- ``integrator2_excess_phase`` is open in signoff/pending (unmet after three recorded attempts
  (doc/failures.rst, same section): 0.708 deg at ff_cold against 0.5 deg, met at the other four
  corners (0.16 to 0.35 deg); shorter triode devices meet it but miss full_scale_triode at tt and
  ff_hot, rows met before). The run says: 0.707932 deg (at most 0.5) at ff_cold; 5 values from
  0.15533 to 0.70793, 1 outside.
- ``model_offset_sigma`` is the sigma of 30 mismatch samples, which signoff draws at the typical
  corner only.
- ``model_offset_agreement`` is the worst of 30 mismatch samples, which signoff draws at the typical
  corner only.
- ``power_without_tuner`` is judged at tt only, because the power row is given at the typical
  corner, and the tuner is to take the rest of its 1.5 mW.
- ``reach_slope`` is open in signoff/pending (unmet after four recorded attempts (doc/failures.rst,
  same section): least slope 0.050 MHz/V at ff_cold, below 0.5 MHz/V also at tt and ss_cold, because
  the triode devices are off from 0.575 V to about 0.62 V there and the resistor floor is flat; 0.80
  MHz/V at ff_hot and 0.61 MHz/V at ss_hot; also missed at seven crossings (doc/crossings.rst)). The
  run says: 0.04972 MHz/V (at least 0.5) at ff_cold; 5 values from 0.04972 to 0.7994, 3 outside.
- ``tuning_span`` is open in signoff/pending (unmet after four recorded attempts (doc/failures.rst,
  "Tuning span under 3:1"): the plan's 3:1 of the cutoff over vc 0.5 V to 1.4 V reads 2.84:1 at
  ff_hot, and 3.2:1 to 4.2:1 at the other corners (transistors, integrator 1 extracted); 2.84:1 also
  at the crossing ff at 1.62 V and 85 C). The run says: 2.8432 (at least 3) at ff_hot; 5 values from
  2.8432 to 4.1903, 1 outside.

.. end generated filter table

The sign-off run draws the offset samples at tt. doc/offset_corners.rst holds the same 30
samples at ss_cold, ss_hot, ff_cold and ff_hot, and doc/crossings.rst the shortest benches at the
crossings of the ranges, with the DC transimpedance of each.

The drawn integrator
~~~~~~~~~~~~~~~~~~~~

.. begin generated drawn table
.. Generated by tools/datasheet.py (make datasheet). Do not edit, run it again.

Generated by tools/datasheet.py (make datasheet) from the last ``signoff run
signoff/integrator1.toml``, which read SIGNOFF PASS.

+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+
| row                                          | limit          | tt           | ss_cold      | ss_hot       | ff_cold      | ff_hot       | status     | source       |
+==============================================+================+==============+==============+==============+==============+==============+============+==============+
| extracted_ugf: drawn integrator 1's          | at most 5 %    | 2.565        | 2.443        | 2.435        | 2.723        | 2.746        | met        | extracted    |
| unity-gain frequency, its loss opened,       |                |              |              |              |              |              |            | layout       |
| against its schematic at the same control    |                |              |              |              |              |              |            |              |
| voltage, each loaded by a next-stage input:  |                |              |              |              |              |              |            |              |
| magnitude of the percentage difference,      |                |              |              |              |              |              |            |              |
| every corner (extracted layout)              |                |              |              |              |              |              |            |              |
+----------------------------------------------+----------------+--------------+--------------+--------------+--------------+--------------+------------+--------------+

.. end generated drawn table

The ladder model
~~~~~~~~~~~~~~~~

A Python model of the filter comes with the IP (``model/ladder.py``), for system simulations in
which a transistor run is too slow. It solves the ladder's state equations with each integrator's
unity-gain frequency, DC gain and parasitic pole, each copy's gain error and offset, and each
node's noise density. The ``model`` bench fits every one of them to block runs of the transistor
filter at the tuned ``vc`` of each corner and writes them to ``model_fit.json`` in its run folder
(``signoff sim signoff/baycif.toml model --corner CORNER``), and ``Ladder.from_record`` reads that
file back. The rows whose source is the model in the filter table give its agreement with the
transistors at each corner. doc/records.rst holds the model over ``vc`` from 0.5 V to 1.4 V at
the five corners, which stays within 0.26% of the transistors' -3 dB frequency at every point, the
cutoff at a fixed ``vc`` over temperature, the noise share of each node, and the offset spread of
1,000 draws (``make records``).

Curves
------

Frequency response
~~~~~~~~~~~~~~~~~~

.. figure:: datasheet_response.png

   Gain relative to DC at the five corners, each at its own tuned ``vc``, with the end of
   the ripple band (1.92 MHz), the -3 dB frequency (2.1 MHz) and 10 MHz marked. Made by
   ``tools/datasheet.py`` from ``signoff sim signoff/baycif.toml tune --corner CORNER``
   (transistors, integrator 1 extracted).

Noise
~~~~~

The noise density is the output density of a ``.noise`` run divided by the DC transimpedance,
which is how the ``noise`` row refers it to the input.

.. figure:: datasheet_noise.png

   Input-referred noise density from 1 kHz to 2.1 MHz at tt. Made by ``tools/datasheet.py`` from
   ``signoff sim signoff/baycif.toml noise --corner tt`` (transistors, integrator 1 extracted).

.. begin generated noise
.. Generated by tools/datasheet.py (make datasheet). Do not edit, run it again.

Generated by tools/datasheet.py (make datasheet) from ``signoff sim signoff/baycif.toml noise
--corner tt`` (transistors, integrator 1 extracted).

+--------------------------------+--------------------+
| figure                         | tt                 |
+================================+====================+
| 10 kHz                         | 15.79 pA/sqrt(Hz)  |
+--------------------------------+--------------------+
| 100 kHz                        | 9.258 pA/sqrt(Hz)  |
+--------------------------------+--------------------+
| 1 MHz                          | 8.437 pA/sqrt(Hz)  |
+--------------------------------+--------------------+
| 2 MHz                          | 11.01 pA/sqrt(Hz)  |
+--------------------------------+--------------------+
| 1 kHz to 2.1 MHz, integrated   | 13.98 nA rms       |
+--------------------------------+--------------------+
| DC transimpedance at 1 kHz     | 6.149 kOhm         |
+--------------------------------+--------------------+

.. end generated noise

Distortion
~~~~~~~~~~

THD counts harmonics 2 to 5 of the differential output (``benches/measure.py``). Each tone runs
from the operating point for at least 5.5 us before two periods are read. The sweep goes past full
scale to 25 uA. At full scale the ``full_scale_*`` rows of the filter table give the headroom of
every saturated device and the least branch current at every corner.

.. figure:: datasheet_distortion.png

   THD against the peak differential input at 1.8 MHz and 500 kHz at tt, with full scale (20 uA)
   and -40 dB marked. Made by ``tools/datasheet.py`` from
   ``signoff sim mk/datasheet.toml thd_sweep --corner tt`` (transistors, integrator 1 extracted).

.. begin generated distortion
.. Generated by tools/datasheet.py (make datasheet). Do not edit, run it again.

Generated by tools/datasheet.py (make datasheet) from ``signoff sim mk/datasheet.toml thd_sweep
--corner tt`` (transistors, integrator 1 extracted).

+------------+----------------+----------------+----------------+----------------+
| input (uA  | output at 1.8  | THD at 1.8 MHz | output at 500  | THD at 500 kHz |
| peak)      | MHz (mV peak)  | (dB)           | kHz (mV peak)  | (dB)           |
+============+================+================+================+================+
| 2          | 11.72          | -86.20         | 11.65          | -84.92         |
+------------+----------------+----------------+----------------+----------------+
| 5          | 29.28          | -70.28         | 29.13          | -68.96         |
+------------+----------------+----------------+----------------+----------------+
| 10         | 58.38          | -58.20         | 58.23          | -56.82         |
+------------+----------------+----------------+----------------+----------------+
| 14         | 81.41          | -52.31         | 81.49          | -50.78         |
+------------+----------------+----------------+----------------+----------------+
| 20         | 115.1          | -46.06         | 116.3          | -44.15         |
+------------+----------------+----------------+----------------+----------------+
| 25         | 142.0          | -42.18         | 145.2          | -39.76         |
+------------+----------------+----------------+----------------+----------------+

.. end generated distortion

Layout
------

Only integrator 1 is drawn, as the cell ``integrator1`` with its core, its CMFB, its own loss copy,
its half copy to integrator 2 and its 2 x 16 MIM units (``layout/integrator1.py``). The bias
block, integrators 2 and 3 with their CMFBs and copies, and the output load exist as schematics
only, so the filter cannot yet be placed as one layout.

Each group of fingers is a common-centroid pattern with a dummy finger at each end, and the triode
devices on ``vc`` follow the pattern of the pairs they degenerate finger for finger. The MIM units
stand in eight columns of four, one integrating node a column, interleaved between the two nodes.
Every filter testbench simulates this cell as extracted by Magic, with its wiring capacitance.

.. figure:: layout.png

   The cell ``integrator1``, drawn by ``make layout-plot`` from build/gds/integrator1.gds.

.. begin generated layout
.. Generated by tools/datasheet.py (make datasheet). Do not edit, run it again.

Generated by tools/datasheet.py (make datasheet) from the last ``signoff run
signoff/integrator1.toml``, which read SIGNOFF PASS.

+----------------------+--------------------------------------------------------------+
| figure               | integrator1                                                  |
+======================+==============================================================+
| area                 | 82,702 um2                                                   |
+----------------------+--------------------------------------------------------------+
| wiring capacitance   | 2,629 fF                                                     |
+----------------------+--------------------------------------------------------------+
| DRC                  | pass, no violation                                           |
+----------------------+--------------------------------------------------------------+
| LVS                  | pass, 98 devices and 16 ports match                          |
+----------------------+--------------------------------------------------------------+
| extraction           | pass                                                         |
+----------------------+--------------------------------------------------------------+

.. end generated layout

Regenerating this datasheet
---------------------------

``make datasheet`` draws integrator 1, runs ``signoff run`` on signoff/integrator1.toml and
signoff/baycif.toml, runs the curve benches with ``signoff sim`` into build/datasheet/, and then
rewrites the generated tables of this file and the four plots in doc/. It needs the same tools as
``make test``, and takes about 12 minutes with two simulations at a time, most of it in the
filter's sign-off at the five corners. The benches ``tuning_curve`` and ``thd_sweep`` are in mk/datasheet.toml, which
adds them to the filter's configuration outside CI. Every generated table says so in its first
line.
