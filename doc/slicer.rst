Slicers and level DAC
=====================

The slicer bank (``spice/slicer_bank.spice``) holds four identical ``slicer`` cells and one
``level_dac``. The even data and error slicers are clocked by ``ck0`` and the odd ones by
``ck180``. Every slicer decides on the rising edge of its clock and holds the decision on ``q``
until its next decision has regenerated. The data slicers have both aux inputs tied to
``lvl_ref``, so their threshold is zero. The even error slicer takes ``lvl_e`` on ``auxp`` and
the odd one ``lvl_o``, both with ``lvl_ref`` on ``auxn``, so that ``ee`` and ``eo`` are 1 when
(inp - inn) lies above the slicer's own level.

Slicer
------

The slicer is a StrongARM latch with a NAND SR latch behind it. The input pair and an aux pair
of the same size (``nfet_01v8_lvt``, W = 4 um) drive the integration nodes ``xn`` and ``xp``
with opposite signs. Each pair has a split clocked tail of two 0.5 um switches, and a
``res_generic_po`` resistor joins the two sources of the pair (``RM`` for the input pair,
``RA`` for the aux pair). The decision is sign((inp - inn) - k (auxp - auxn)), and k is set
mainly by the ratio of the two resistors. ``RA`` is shorter than ``RM``, which gives k of about
1.1, so the level DAC needs only 0.9 of the level and its reference can sit higher.

The degeneration is needed because the aux pair does not share the input common mode. At full
scale ``auxn`` sits at ``lvl_ref`` and ``auxp`` about 0.5 V above it, close to vdd. Without
degeneration the aux pair steered its whole current at such levels, and at ss_n40C_1v71 an aux
input of 400 mV and 450 mV gave thresholds of 461 mV and 626 mV. With it, k stays between 1.11
and 1.21 over every measured code and corner.

The input pair, the aux pair and the cross-coupled NMOS are ``nfet_01v8_lvt``. All other devices
are ``nfet_01v8`` and ``pfet_01v8``. Both integration nodes are precharged by 2 um PMOS devices,
and a 1 um PMOS equalises them while the clock is low. Without the equaliser the error slicer
alternated on a constant input 28 mV above its threshold at level code 127 and ss_n40C_1v71,
because the input and aux devices with their gates near vdd recharged the floating tail nodes
through the integration nodes and left them 8 mV apart at the end of precharge. With the
equaliser they end the precharge 2 mV apart, and the slicer holds its decision. The NAND SR
latch has the input device at the bottom of each NMOS stack, so the load on ``outp`` and
``outn`` does not depend on the held state.

=======================  =========  ==========================================================
port                     direction  function
=======================  =========  ==========================================================
``clk``                  in         evaluates while high, 1 GHz rail-to-rail
``inp``, ``inn``         in         data input, common mode about vdd - 0.35 V
``auxp``, ``auxn``       in         level input, subtracted from the data input
``trim[5:0]``            in         offset trim, sign-magnitude, ``trim[5]`` = 1 is negative
``q``, ``qb``            out        decision and its complement, held through precharge
``vdd``, ``vss``         supply     1.8 V and ground
=======================  =========  ==========================================================

Offset trim
~~~~~~~~~~~

The trim adds capacitance to one integration node. Each node carries a fixed MOS load
(W = 4 um, L = 0.5 um) and a bank of 31 unit MOS capacitors (W = 0.42 um, L = 0.15 um) in binary
groups, with the gates on the node and the source and drain on a control line. A unit is
inverted and adds its gate capacitance when its control line is low, and is off when the line
is high. A positive code loads ``xn`` and moves the threshold up, a negative code loads ``xp``.
Each control line is driven by a NAND of the magnitude bit and the sign (or its complement), so
``trim[4:0]`` = 0 leaves both banks off whatever the sign. The control lines are held high by
PMOS devices of 2 um and more, scaled with the bit, because each unit couples the falling
integration node into its control line.

The step is the capacitance ratio times the integration current over the effective
transconductance of the input pair. With a plain pair and a 1 um tail this quantity rose by a
factor of 1.8 from ss_n40C_1v71 to ff_n40C_1v89, wider than the 2 to 3.5 mV window allows. The
split tails and the degeneration bring the factor to 1.57, and the fixed load centres the step
in the window.

Level DAC
---------

The DAC is one resistor string of 462 identical ``res_generic_po`` units (W = 4 um, L = 1 um,
contact heads included) from vdd to ground, which draws 101 uA at tt_27C_1v80. ``lvl_ref`` is
the tap 128 units below vdd, at 0.723 of vdd. The 128 taps from ``lvl_ref`` upwards feed two tap
selectors, each a binary tree of seven levels of 2:1 PMOS muxes (W = 4 um). ``level_e`` selects
the tap for ``lvl_e`` and ``level_o`` the tap for ``lvl_o``, so code c puts the tap c units
above ``lvl_ref`` on the output. Two kit inverters (``inv_2``) for every code bit drive both
select polarities, so the register outputs do not carry the 127 switch gates of a bit. The
string is monotonic by construction, and because every resistor is the same unit, the step is
an exact fraction of vdd (vdd / 462) at every corner. The string, the trees and the muxes are
drawn as unit cells in arrays (``level_dac_tree`` and ``level_dac_mux``).

``lvl_e`` and ``lvl_o`` each carry a 5 um x 5 um MIM capacitor against slicer kickback, and
``lvl_ref``, which feeds ten aux gates and has no tree in series, a 10 um x 10 um one. The DAC
is always on.

=======================  =========  ==========================================================
port                     direction  function
=======================  =========  ==========================================================
``level_e[6:0]``         in         level code of the even error slicer, binary
``level_o[6:0]``         in         level code of the odd error slicer, binary
``lvl_e``                out        to ``auxp`` of the even error slicer
``lvl_o``                out        to ``auxp`` of the odd error slicer
``lvl_ref``              out        to every other aux input
``vdd``, ``vss``         supply     1.8 V and ground
=======================  =========  ==========================================================

The level at the slicer input is the DAC output times k, and k rises with the code because the
aux common mode rises with it. The step at the top codes is therefore the largest, 1.67 DAC
steps at ss_n40C_1v71. Kickback from the slicers offsets the level as seen at the sampling
instant. The error slicer calibration at level code 0 removes its value at that code together
with the slicer offset.

A code change on one tap disturbs the other for a few nanoseconds. The switches that turn on
and those that turn off take and give back their channel and gate charge at different points
of the select edges, so every select line that toggles injects a net charge into all taps at
once. The whole string moves in common mode (``lvl_ref`` by up to 116 mV at tt_27C_1v80), and
the held tap and ``lvl_ref``, at different places on the string, recover at different rates. A
change across the major carry (code 63 to 64) toggles every select line and disturbs the other
tap as much as a full-scale jump, so the disturbance does not scale with the size of the step.

Testbenches
-----------

Every deck drives the inputs through 350 ohm per side at the CTLE output common mode
(vdd - 0.35 V), the clocks through 50 ohm with 50 ps edges, and loads each ``q`` with an
inverter standing for the retiming flop. ``slicer_trim``, ``slicer_aperture``, ``slicer_noise``
and ``slicer`` drive the aux inputs from the DAC reference (334/462 of vdd) through 3.5 kohm
and 220 fF, its Thevenin equivalent (3.57 kohm at tt_27C_1v80), which keeps them short.
``level_dac`` simulates the whole bank with its DAC and the code inputs through 1 kohm.

=====================  ====================================================================
deck                   method
=====================  ====================================================================
``level_dac``          DAC output of every code of both taps by operating point. Threshold
                       of both error slicers at codes 0, 32, 64, 96 and 127 by bisection,
                       one decision per run, with the input at the even slicer's trial value
                       around ``ck0`` edges and at the odd one's around ``ck180`` edges.
                       Each search halves its bracket until it is under 0.25 mV (8 or 9
                       runs). The bracket is 60 mV at code 0 and, above it, 12 mV plus 24%
                       of the DAC output around the threshold that the ratio of the code
                       below predicts. A search that never turns on one side is repeated
                       over 0.5 to 2.5 times the DAC output, 30 mV either side, in 12 runs.
                       Every other code is referred to the slicer input by the ratio of
                       threshold to DAC output, interpolated in code, and printed for the
                       even tap as ``level_e_cNNN_mv``. Settling of each tap in turn from
                       code 0 to 127 and back in a 45 ns run, read at its own slicer's
                       sampling instants, to half a DAC step, with the other tap held at
                       code 64, whose largest deviation is the cross-talk figure.
``slicer_trim``        threshold at codes 0, +31 and -31 by bisection, one decision per run
                       on the third edge
``slicer_aperture``    sampling instant, clock to output delay, sensitivity (two like
                       decisions after an unlike one, both signs), clock and input
                       capacitance
``slicer_noise``       input-referred noise, described below
``slicer``             offset before and after the trim search, one mismatch sample per run,
                       described below
=====================  ====================================================================

Noise
~~~~~

Devices are silent in transient, so the noise is computed from a transient run of the
integration phase. The window runs from the clock crossing vdd/2 to the instant the common mode
of ``outn`` and ``outp`` has fallen by a tenth of vdd, when regeneration takes over. Within it
the deck integrates over time the transconductance of the two input devices together (G_in)
and of the two aux devices together (G_aux), saved from the device models, and reads the gain
from the input to ``xp - xn`` at the end of the window from runs at +0.5 mV and -0.5 mV. The
white drain noise 4kT gm of every device, integrated on the node capacitance C over the window
and referred back through the same integral, gives an input variance of
8kT (G_in + G_aux) / G_in^2, in which C cancels. The reset noise kT/C of each node, with C
taken as G_in over twice the gain, adds 8kT C / G_in^2. The excess noise factor is taken as 1.
Latch and tail noise are left out, because they enter after the integration gain or in common
mode.

Offset after trim
~~~~~~~~~~~~~~~~~

The ``slicer`` bench runs one mismatch sample per run. It finds the offset at code 0, then the
trim as the calibration finds it: the code is stepped from -31 upwards with zero differential
input at the running common mode, one decision per code, and the first code that decides 0 is
kept. At that code the remaining offset is bracketed from above (the least input that gives
two ones after a zero) and from below (the highest input that gives two zeros after a one), so a
decision held over from the previous cycle cannot pass. ``offset_trimmed_mv`` is the larger
magnitude of the two edges.

Figures
-------

All figures are from the schematic netlists, with junction areas and the ``cwire``
estimates, run through ``signoff sim``.

Level DAC (``level_dac``). Full scale is the threshold at code 127 against code 0, the worse of
the two taps. The DAC step is the step of the string itself.

============  ==========  ==============  =======  ==========  ========  ==========  ========
corner        full scale  even, odd taps  LSB      least step  settling  cross-talk  DAC step
============  ==========  ==============  =======  ==========  ========  ==========  ========
tt_27C_1v80   552.7 mV    552.7, 552.9    4.47 mV  4.17 mV     13 ns     41.2 mV     3.90 mV
ss_105C_1v71  533.0 mV    533.6, 533.0    4.61 mV  4.00 mV     15 ns     37.6 mV     3.70 mV
ss_n40C_1v71  566.7 mV    566.7, 579.3    6.18 mV  4.05 mV     15 ns     41.6 mV     3.70 mV
ff_n40C_1v89  582.4 mV    585.7, 582.4    4.71 mV  4.41 mV     10 ns     43.3 mV     4.09 mV
============  ==========  ==============  =======  ==========  ========  ==========  ========

The cross-talk is the largest deviation of the held tap, read at its own sampling instants,
while the other tap jumps over the full scale and back. Across the major carry it is 39.6,
37.0, 40.8 and 42.9 mV in the same order of corners. The threshold at code 0, which the
calibration removes, is -7.5 to -13.8 mV.

The table above comes from the deck as it was before its cost was cut, when it searched every
threshold over 0.5 to 2.5 times the DAC output in 12 runs and stepped each tap in turn, once over
the full scale and once across the major carry (four 45 ns runs). The cut deck keeps the 128
operating points, narrows each search as described under Testbenches (44 and 43 runs in the
two runs below, none repeated over the wide bracket) and steps each tap over the full scale but
no longer across the major carry, so it no longer prints ``level_cross_kick_carry_mv``. It
prints the settling of each direction as ``level_settle_rise_ns`` and ``level_settle_fall_ns``.
The search runs take a largest time step of 10 ps in place of 5 ps. Over the wide bracket at
tt_27C_1v80 this cut the CPU of a search run by 40%, left the thresholds at code 127 as they
were and moved those at code 0 by 0.06 mV.
One run of each version (``signoff sim signoff/sernap.toml level_dac --corner C``, schematic,
one thread, CPU as user time on a shared machine with a load of 8 to 10 on 8 cores) gave:

==================================  ===================  ===================
figure                              tt_27C_1v80          ss_n40C_1v71
                                    before, after        before, after
==================================  ===================  ===================
CPU                                 754 s, 370 s         962 s, 353 s
``level_full_scale_mv``             552.73, 552.68 mV    566.74, 566.29 mV
``level_full_scale_o_mv``           552.89, 553.87 mV    579.26, 579.88 mV
``level_lsb_mv``                    4.465, 4.476 mV      6.175, 6.193 mV
``level_min_step_mv``               4.169, 4.183 mV      4.047, 4.070 mV
``level_offset_e_mv``               -10.01, -9.96 mV     -7.54, -7.62 mV
``level_offset_o_mv``               -13.76, -13.71 mV    -10.77, -10.66 mV
``level_settle_ns``                 13, 13 ns            15, 15 ns
rise and fall settling, after       13, 8 ns             15, 14 ns
``level_e_cNNN_mv``, largest move   +0.38 mV (code 96)   +1.80 mV (code 96)
==================================  ===================  ===================

The DAC outputs, ``level_ref_v``, ``level_cross_kick_mv`` and ``level_kickback_e_mv`` are
unchanged to the last printed digit. Of the 20 thresholds (five codes, two taps, two corners), 16
moved by 0.45 mV or less, which two searches that each stop within 0.25 mV can differ by. The
others are the odd tap at code 127 (+1.03 mV at tt_27C_1v80, +0.73 mV at ss_n40C_1v71) and the
even tap at codes 127 (-0.53 mV) and 96 (+1.71 mV) at ss_n40C_1v71. Near its threshold the slicer
is still regenerating when the decision is read, 650 ps after the clock edge, so a search that
reaches a trial value by another path can end a millivolt or two away. The runs in the table
stepped the even tap alone. The odd tap's settling run was put back afterwards, because the row
holds both taps, and a run at tt_27C_1v80 with it gave the same 13 ns, 41.2 mV of cross-talk and
kickbacks of -5.25 and -5.22 mV, in 244 s of CPU on a lightly loaded machine.

``bench/model_levels.sp``, which hands the lane's model its thresholds, takes the same 10 ps
largest step in its search runs. Run once each way in ngspice outside the sign-off tool, on the
deck and netlists that ``signoff sim`` wrote for ``level_dac`` (schematic), it took 235 s and
164 s at tt_27C_1v80 and 271 s and 150 s at ss_n40C_1v71, and printed the same six figures to
the last digit.

A ``.dc`` sweep of the code, with the bits decoded from one swept source, fell back on gmin
stepping at every code and took longer than the 128 operating points. It also converged
loosely, with DAC steps of 3.61 to 4.18 mV against 3.896 mV from separate operating points,
and is not used.

Tap sequence (a copy of ``level_dac``, run once outside CI at tt_27C_1v80, schematic). The logic
changes a tap at most every second word and does not use the error decisions of the word after
a change. In this run the codes change on 8 ns word boundaries through 1 kohm with 100 ps edges
as in the deck: ``level_e`` steps by one code every 16 ns from 60 to 65 while ``level_o`` holds
62, then both step together every 16 ns, ``level_e`` down to 60 and ``level_o`` up to 67, so
that both cross the major carry at the same instant. Each tap is read at its own slicer's
sampling instants. A held tap is kicked by 14 to 29 mV at the first two or three instants after
the other tap changes, most across the carry, and is back within 2 mV of its value 3 to 5 ns
after the change. A stepped tap settles to half a step within 2.9 to 6.4 ns. In the second word
after every change both taps lie within 1.2 mV of their final values, under a third of a DAC
step, so the error decisions of that word can be used.

==========  ===========  ===========  =====================  ===============  ===============
word start  ``level_e``  ``level_o``  settling, half a step  held tap, kick   next word, worst
==========  ===========  ===========  =====================  ===============  ===============
24 ns       60 to 61     62           5.4 ns                 14.0 mV          0.5 mV
40 ns       61 to 62     62           5.4 ns                 24.1 mV          0.7 mV
72 ns       63 to 64     62           6.4 ns                 29.2 mV          1.1 mV
104 ns      65 to 64     62 to 63     4.4 ns, 4.9 ns         both stepped     0.0 mV
120 ns      64 to 63     63 to 64     5.4 ns, 5.9 ns         both stepped     0.2 mV
==========  ===========  ===========  =====================  ===============  ===============

The settling is counted from the change to the first sampling instant after which the tap stays
within half its own step. The kick is the largest deviation of the held tap in the word of the
change, and the last column the largest deviation of either tap from its final value in the
word after it.

Slicer (``slicer_trim``, ``slicer_aperture``, ``slicer_noise``).

============  =========  ===========  ===========  ========  ===========  ===========  ========
corner        trim step  range +      range -      aperture  clock to q   sensitivity  noise
============  =========  ===========  ===========  ========  ===========  ===========  ========
tt_27C_1v80   2.84 mV    87.7 mV      88.2 mV      70 ps     360 ps       0.69 mV      0.48 mV
ss_105C_1v71  2.28 mV    70.2 mV      71.1 mV      101 ps    500 ps       0.50 mV      0.51 mV
ss_n40C_1v71  2.10 mV    65.1 mV      64.8 mV      97 ps     433 ps       0.18 mV      0.38 mV
ff_n40C_1v89  3.29 mV    101.8 mV     102.3 mV     48 ps     273 ps       1.08 mV      0.44 mV
============  =========  ===========  ===========  ========  ===========  ===========  ========

The input capacitance is 5.7 to 6.0 fF per side and the clock charge 10.4 to 11.8 fF times vdd.

Offset after trim (``slicer``, 30 mismatch samples at tt_27C_1v80). The row holds on every
sample.

================================  ==========================================================
figure                            value
================================  ==========================================================
offset at code 0                  mean -5.3 mV, standard deviation 18.7 mV, -63.4 to +20.3 mV
code found by the search          -6 to +22
offset after trim, magnitude      mean 1.70 mV, largest 2.91 mV (limit 12 mV)
hysteresis of the two edges       0.73 to 1.07 mV
================================  ==========================================================

Crossed corners
~~~~~~~~~~~~~~~

The decks were also run once at crossings of the specified ranges, through a copy of the
configuration with added corners. Slow and cold at low supply is the sign-off corner
ss_n40C_1v71 and is listed above.

===================  =========  ==========  ==========  =======  ========  ==========  ========
corner               trim step  range +, -  full scale  LSB      settling  clock to q  noise
===================  =========  ==========  ==========  =======  ========  ==========  ========
ff_105C_1v71         2.68 mV    82.1, 83.9  522 mV      4.22 mV  12 ns     350 ps      0.58 mV
ss_27C_1v80 rc low   2.20 mV    68.2, 68.3  566 mV      5.17 mV  12 ns     426 ps      0.44 mV
ff_27C_1v80 rc high  3.51 mV    108, 110    551 mV      4.57 mV  13 ns     312 ps      0.51 mV
===================  =========  ==========  ==========  =======  ========  ==========  ========

"rc low" and "rc high" are the PDK's low and high resistor and capacitor corners.

The trim step at ff_27C_1v80 with high resistance misses the 3.5 mV limit by 0.01 mV, because
fast devices and a high degeneration resistor both raise it. With the fixed load widened from
4 um to 4.3 um it falls to 3.40 mV, but the step at ss_n40C_1v71 falls to 2.01 mV, too close to
its limit, so the design keeps the 4 um load and the miss stands.

