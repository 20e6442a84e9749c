Clock path
==========

The clock path turns the four 1 GHz bench clocks into the slicer clocks ``ck0`` and ``ck180`` and
the deserialiser clocks ``ck0d`` and ``ck180d``, with a phase set by a 5-bit code. It is made of
three leaf cells, ``pi_slice`` (with its mixer unit ``pi_unit``), ``clk_chain`` and
``clk_couple``, joined in ``spice/clock_path.spice``. It is the one drawn block of the receiver
(``layout/clock_path.tcl``), and every bench of ``signoff/sernap.toml`` simulates it extracted
from that layout. Slice A mixes I and Q and gives ``ck0``. Slice B takes the inverted
clocks on the same controls, so its output is ``ck0`` delayed by 500 ps. Each slicer clock has its
own enable, ``ck_en0`` for ``ck0`` and ``ck_en180`` for ``ck180``, retimed in the deserialiser.
The size of every device and the reason for it are given beside the device in its schematic.

Interpolator slice
------------------

Each slice has an even input, chosen from I and IB by ``pi_sel[0]``, and an odd input, chosen from
Q and QB by ``pi_sel[1]``. Both muxes are transmission gates driven by the select and its
complement. Each input then drives a current-starved inverter. Its pull-down is a switch
(W = 3 um) in series with an NMOS tail of two 10 um fingers (L = 0.3 um) whose gate is
``vbn_pi``, so the output falls as a ramp, while a 4 um PMOS resets it quickly. The sizes were set
against the drawn loads: each ramp carries 20.5 to 26.9 fF of wiring and the units that sit on it
(``doc/failures.rst``, Interpolator steps on the extracted clock path). Because the tail current
is fixed by the bias, the ramp takes longer when the supply rises, which partly cancels the
falling delay of the inverters that follow.

The two ramps feed eight units, ``pi_unit`` instanced as the array ``xunit[7:0]``. Each unit is
a transmission-gate 2:1 mux and an inverter (PMOS 1.05 um, NMOS 0.84 um) whose output joins the
summing node ``mix``. Unit k takes the odd ramp when ``pi_therm[k]`` is
asserted and the even ramp otherwise. The rising edge of ``mix`` follows the falling ramps, and it
is this edge that sets the phase of the slicer clocks. The falling edge of ``mix`` follows the
fast rising ramps and is not well interpolated: it comes early and moves with the code, so the
buffer chain does not use it.

The muxes, slew stages and units of both slices run on ``vddpi``.

Code mapping
~~~~~~~~~~~~

The code is c = 8q + f. The number of units on the odd input is f for even q and 8 - f for odd q.

==========  ==============  ===============  ===============  ====================
quadrant q  inputs          ``pi_sel[0]``    ``pi_sel[1]``    units on odd input
==========  ==============  ===============  ===============  ====================
0           I, Q            0                0                f
1           IB, Q           1                0                8 - f
2           IB, QB          1                1                f
3           I, QB           0                1                8 - f
==========  ==============  ===============  ===============  ====================

A select changes only when its input carries no units, so every step, the wrap from 31 to 0
included, moves one unit. The decoder therefore reaches a boundary code (0, 8, 16, 24) from the
side that shares its selects with the old select of its empty input, and flips that select in a
word of its own when the walk goes on. The empty input's ramp still reaches ``mix`` through the
drawn wiring, so that word moves ``ck0``, by up to 10.2 ps at ff_n40C_1v89 and up to 22.7 ps at
ss_n40C_1v71 (Results). Each boundary code therefore has two phases, and the step into it from the side that
shares its selects is the smaller one. The unit inverters (pull-up 1.25 times the pull-down) and
the chain's lower threshold on ``mix`` give a unit whose ramp fell early more weight in the edge,
so the last steps into a boundary stay above 10 ps at every corner, with the phases settled
(Results).

Buffer chain
------------

Each ``clk_chain`` runs on ``vddclk``. Its first stage is an inverter on ``mix`` whose output
``mid`` drives two branches. An NMOS from ``mid`` to ground (W = 4 um) is gated by the ``mid`` of
the other chain. While the other slice is in its low phase, this device holds ``mid`` low against
the inverter's PMOS (W = 4 um, against an NMOS of 2.2 um, so that the threshold is high and the
``mix`` pulse it passes on is short) when ``mix`` falls early, and ``mid`` rises only when the other
slice's ``mix`` rises and its ``mid`` falls. Both edges of a slicer clock therefore follow
interpolated rising edges of ``mix``, one from each slice. At a settled code the high time lies
within 490 to 542 ps at the four corners (Results). A code step that lands while an edge is
forming shortens the next pulse, which sets where in the period the controls may change (Code
steps). The hold device conducts against the PMOS between the
early fall of ``mix`` and the other slice's edge (84 ps at ss_n40C_1v71, with ``mid`` below 0.2 V),
which adds about 0.1 mA to the ``vddclk`` current at the typical corner. The first stage of one
chain loads the ``mid`` of the other with 3 um of gate only, so the phase at code 0 moved by 15 ps
at the typical corner. With 50 mVpp at 243 MHz on ``vddclk`` at ss_n40C_1v71 (code 0, clock path
alone with capacitor loads) ``ck0`` showed 17.4 ps of peak-to-peak jitter over 68 edges, with this
chain and with the chain before the hold device alike.

The slicer branch is a NAND of ``mid`` and the branch's enable, which holds the slicer clock high
while the enable is low. The deserialiser branch is an inverter and is never gated. Both
outputs pass an even number of inversions from the bench clock. The route from each output to
its loads is not part of the drawn block and is estimated at 20 fF a clock in the levels above
(``clock_route`` in ``spice/clock_route.spice``, instanced by ``spice/sernap_rx.spice`` and by
the clock-path benches).

The enables come from ``deser``. Each one changes only while its own ``mid`` is low, which is
while the NAND output is held high whatever the enable, so a slicer clock stops high after a
full high phase and starts with a full low phase. ``ck_en180`` follows ``ck_en0`` half a period
later, so the odd slicers start and stop one bit after the even ones.

Coupling and supply filter
--------------------------

``clk_couple`` contains two long, narrow inverters (W = 0.42 um, L = 1 um) cross-coupled between
the two summing nodes. They pull the two slices towards opposite levels and are weak against the
eight units, so they do not move the interpolated edge.

The same cell contains the ``vddpi`` filter, placed there because it serves both slices. It is a
``res_generic_po`` resistor (W = 5 um, L = 5 um, about 48 ohm) from ``vddclk`` and an
``nfet_01v8`` capacitor with its gate on ``vddpi`` (72 units of W = 20 um, L = 5 um, about 60 pF).

Ports
-----

``clock_path``, in order:

==========================================  ======  ==========================================
port                                        dir     meaning
==========================================  ======  ==========================================
``cki ckq ckib ckqb``                       in      1 GHz bench clocks, Q trails I by 250 ps
``pi_sel[1:0]``, ``pi_sel_b[1:0]``          in      quadrant selects and complements
``pi_therm[7:0]``, ``pi_therm_b[7:0]``      in      units on the odd input and complements
``ck_en0 ck_en180``                         in      enables of the ``ck0`` and ``ck180``
                                                    slicer branches, from the deserialiser
``vbn_pi``                                  in      tail bias, gates only
``ck0 ck180``                               out     slicer clocks, two slicer clock inputs each
``ck0d ck180d``                             out     deserialiser clocks, ungated
``vddclk vss``                              supply
==========================================  ======  ==========================================

Leaf cells:

==============  ===========================================================================
cell            ports, in order
==============  ===========================================================================
``pi_slice``    ``ck_i ck_ib ck_q ck_qb pi_sel[1] pi_sel[0] pi_sel_b[1] pi_sel_b[0]
                pi_therm[7..0] pi_therm_b[7..0] vbn_pi mix vddpi vss``
``pi_unit``     ``ramp_even ramp_odd therm therm_b mix vddpi vss``
``clk_chain``   ``mix mid_other ck_en ck ckd mid vddclk vss``
``clk_couple``  ``mix_a mix_b vddclk vddpi vss``
==============  ===========================================================================

Device count
------------

=========================  =========  =====
part                       per cell   total
=========================  =========  =====
``pi_slice`` x2            62         124
``clk_chain`` x2           9          18
``clk_couple``             6          6
clock path                            148
=========================  =========  =====

A slice is 14 devices of its own and eight ``pi_unit`` of 6. The ``psij`` testbench prints the
count from the netlist it simulates, after merging parallel devices of one model, length and
terminals: 148 on the schematic and on the extracted netlist, where the 223 extracted devices
include the capacitor's 72 fingers and the tails' two fingers each. Wiring capacitances are not
devices.

Results
-------

The ``pi`` testbench (``bench/pi.sp``) biases, drives and loads the clock path as ``sernap_rx``
does. The bench clocks come through 50 ohm with 50 ps edges. ``vbn_pi`` comes from ``rx_bias``
with 20 uA into ``iref``. The logic's controls, as the shipped decoder makes them word by word,
5 ns a word (``bench/pi_walk.inc``, written by ``python3 -m bench.pi_walk`` from the RTL; a test
checks that the committed file matches it), pass through ``pi_retime`` on ``ck0d``, whose
inverters drive both rails of every control. The walk goes up from 0 across the wrap to 1, then
down across the wrap to 0, and keeps the eight words in which only a select flips. Each slicer
clock drives two ``slicer`` cells, each deserialiser clock a 35 fF capacitor beside the retime
register's clock pins on ``ck0d``, which set no phase because the ungated branch does not load
``mid``, and each clock a 20 fF route estimate. The retime register applies a word 2 to 3 ns
after the logic moves it, and the slicer-clock edges just after that may still be forming. Each
word is therefore measured on the first ``ck0`` edge from 3.5 ns into it and on the edges within
the period that follows, and the deck fails if any control rail moves from one period before that
edge to the last edge measured. A step is the move of that ``ck0`` rising edge (50% of vddclk)
from the last word of one code to the first word of the next, in the direction of the walk, on
both legs. ``boundary_step_min_ps`` is the least step into or out of a boundary code (row
``pi_boundary_step``, at least 10 ps), and ``flip_max_ps`` the largest move in a word that only
flips a select. The high and low times are taken at 50% on both slicer clocks at every code, on
the same edges. The pulses across a step are taken by the ``pi_step`` testbench (Code
steps). The mix-fall lead is taken at every state as well, for both slices: from the fall of
``mix_a`` that follows the rise behind a ``ck0`` edge to the rise of ``mix_b`` behind the next
``ck180`` edge, and from the fall of ``mix_b`` to the rise of ``mix_a`` behind the next ``ck0``
edge, at 50% of vddclk. The least of them is ``mix_fall_lead_ps``. The bias current is the
parameter ``iref`` (20 uA), which ``make iref_sweep`` changes.

Results from the ``pi`` runs of ``signoff/clock_path.toml`` in the clean-clone CI of 7da98cf, on the
extracted clock path. The ``model`` and ``lane`` benches run
the same deck for the model's code-to-phase table and skew, taking the first word of each code on
the rising leg, and judge none of its rows. Their run drives both rails of every control straight
from the walk in place of ``pi_retime`` and measures each word from 2.5 ns, because the retime
register moved the phases of codes 23 and 24 by only 0.1 to 0.4 ps in static runs at
ss_n40C_1v71, and the register's flops cost more than half of the run.

===============  ==========  ==========  ==========  ==========  =========  =========  ===========  =========  =========  ==========  ==========
corner           step min,   step max,   boundary    select-     code 0,    skew, ps   high time,   low time,  mix-fall   vddclk, mA  vddpi
                 ps          ps          step min,   only word,  ps                    ps           least, ps  lead, ps               drop, mV
                                         ps          ps max
===============  ==========  ==========  ==========  ==========  =========  =========  ===========  =========  =========  ==========  ==========
tt_27C_1v80      23.0        43.8        23.0        13.8        551        15.9       500 to 529   471        44.1       1.72        39.6
ss_105C_1v71     19.3        41.3        19.3        18.4        656        23.8       502 to 542   462        7.2        1.49        42.0
ss_n40C_1v71     11.2        51.0        11.2        22.7        689        27.8       490 to 540   456        -15.3      1.41        33.9
ff_n40C_1v89     20.7        43.9        25.0        10.2        493        13.5       496 to 519   481        99.6       2.00        36.4
===============  ==========  ==========  ==========  ==========  =========  =========  ===========  =========  =========  ==========  ==========

The deck's smallest step is 11.2 ps, at ss_n40C_1v71, from code 23 to code 24 as the decoder reaches 24
with the selects of 23 (the rising leg's phases of the two codes in the same run). The deck prints
the size of the select-only moves, not their sign. The deck reads each word about 1 ns after the
retime register moves the controls, while ``vddpi`` still moves by a few mV for 10 to 20 ns after
a code change, so its phases are not settled.

The ``pi_settle`` bench of ``signoff/sernap.toml`` (``bench/pi_settle.py``) takes that step
settled. It holds code 23, then code 24 with the selects of 23, then code 23 again, 60 ns each,
with the logic's controls through ``pi_retime`` on ``ck0d``, ``vbn_pi`` from ``rx_bias`` at
20 uA, two slicers on each slicer clock, ``deser`` on ``ck0d`` and ``ck180d`` and the route
estimates (the ``pi_step`` deck's circuit). The phase of a hold is the mean, over its last 20 ns,
of the delay of every ``ck0`` rising edge after the last ``cki`` rising edge, both at 50% of
vddclk. The bench fails if a hold's phase moves by more than 0.5 ps across that window, if a clock
edge is missing, or if a control rail changes inside a window. Row ``pi_settled_step`` holds the
smaller of the step up and the step back down to at least 10 ps at every corner.

=============  ================  ==================  ================
corner         step up, ps       step down, ps       drift, ps max
=============  ================  ==================  ================
tt_27C_1v80    26.66             26.49               0.161
ss_105C_1v71   18.94             18.82               0.109
ss_n40C_1v71   10.32             10.18               0.039
ff_n40C_1v89   30.98             30.96               0.053
=============  ================  ==================  ================

The settled step from code 23 into code 24 at ss_n40C_1v71 is 10.18 ps, 0.18 ps above its row
(clean-clone CI of 7da98cf, extracted). The chain's input NMOS is 2.2 um for it; at 2 um it was 9.50 ps
(``doc/failures.rst``, Settled step into code 24). With 22 uA into ``iref`` the same deck, run
outside CI on the tree of 5f12f1c, gives 11.16 ps up and 11.15 ps down.

The rows on the high and low times are at least 450 ps each.

Skew is the largest
deviation of ``ck180`` from ``ck0`` plus 500 ps. It is zero by symmetry on the schematic, and 13
to 28 ps on the extracted netlist, because slice B and its chain are drawn mirrored and their
wiring differs from slice A's. The transistor lane carries the skew, and the bit-by-bit model
places the odd samples by the skew that this deck measures at each code. The wider slew stages and doubled tails raise
the ``vddclk`` current from about 1.0 mA of the first design to 1.4 to 2.0 mA.

The filter alone, with a 0.42 mA load, attenuates a ``vddclk`` ripple at 243 MHz by 12.8 dB at the
typical corner, 13.5 dB and 14.5 dB at the two slow corners and 11.2 dB at the fast corner.

Every bench simulates the clock path extracted with capacitance only, which cannot show the
resistance of a supply strap. ``make filter_rc`` therefore extracts the drawn clock path once with
resistance (``signoff extract`` on a scratch configuration under ``build/filter_rc/`` that sets
``parasitics = "rc"``), holds the bench clocks at code 0 and runs an AC deck from ``vddclk`` to
``vddpi`` at 243 MHz. It prints the least attenuation over the sixteen mixer units' PMOS sources
and over the 72 capacitor fingers' gates, the same deck on the capacitance-only extraction, and
the largest resistance from a unit's wire to the capacitor's wires, read from the resistor
network of the extracted ``vddpi`` net. The ``vddclk`` port and the ``vss`` port are the labelled
points of the block, so the resistance-extracted figures include the ``vddclk`` track to the
filter resistor and the ``vss`` return of the capacitor.

==============================================  ==========  ==========  ============  ==========
layout (``make filter_rc``, tt_27C_1v80)        units, dB   capacitor,  capacitance   strap, ohm
                                                            dB          only, dB
==============================================  ==========  ==========  ============  ==========
first drawing (8ff0034)                         5.30        9.93        12.88         157
wide ``vddpi`` straps only (0564d06)            7.41        7.53        12.90         0.79
wide ``vddpi`` straps and ``vss`` return        17.40       17.93       12.95         0.79
met4 necks over the ramps                       21.28       21.93       12.95         1.69
==============================================  ==========  ==========  ============  ==========

The last row is the drawn clock path (commit 02e2b19). Its resistance-extracted attenuation is
higher than the capacitance-only one, because the ``vddclk`` track and the resistor's contact
heads add to the filter resistor. The middle row shows that the capacitor's ``vss`` return, which
reached the ``vss`` port only through both ``vss`` tracks end to end (about 125 ohm), undid the
``vddpi`` straps. The third row's met4 ``vss`` straps joined nothing, because their via3 pads were
too small to get a cut, and its return ran through the met3 ``vss`` risers alone. In the last row
the straps reach the capacitor's plane.

Code steps
----------

In run the loop moves the code by one step at most once a word, and at 200 ppm about once every
20 words. The logic's controls change at a delay after ``clk125`` that depends on the routed clock
tree, the decoder flops and the corner, so they can reach the clock path at any instant of the
period. A falling step (a unit moved from the odd input to the even one) that lands just after a
rising edge of one slicer clock, while the ramps of the other slice are forming that slice's next
edge, delays that edge and cuts the next high phase of the other slicer clock. ``sernap_rx`` therefore passes the controls through ``pi_retime`` before
the clock path. Its first rank of ten ``dfxtp_1`` flops takes the logic's ``pi_sel`` and
``pi_therm`` on every ``ck0d`` rising edge and has a full period to settle if an input changed at
the edge. The second rank (``dfxbp_1``) gives both rails of each control from one flop, and an
equal ``clkinv_2`` drives each rail, so a control and its complement cross together and every
control moves at one delay after a ``ck0d`` edge. The decoder changes one control and its
complement in a word, so no step is split between two periods. The interpolator takes a code 2.0
to 3.0 ns after the logic's controls change, inside the same word. The flops start from whatever
state they power up in. Any state is a valid mix of quadrature inputs, so the clock path runs, and
at ss_n40C_1v71 the controls held the bench's code 2.7 ns after the bench clocks started. The 20
clock pins add about 36 fF to ``ck0d``, which sets no phase of the slicer clocks.

``pi_retime`` ports, in order: ``ck0d pi_sel[1:0] pi_therm[7:0] sel[1:0] sel_b[1:0] therm[7:0]
therm_b[7:0] vdd vss``. The outputs drive the clock path's ``pi_sel``, ``pi_sel_b``, ``pi_therm``
and ``pi_therm_b`` inputs.

The ``pi_step`` testbench (``bench/pi_step.py``) runs the extracted clock path loaded as in
``sernap_rx``: ``pi_retime``, two ``slicer`` cells on each slicer clock, ``deser`` on ``ck0d`` and
``ck180d``, ``clock_route`` and ``vbn_pi`` from ``rx_bias`` at 20 uA, with the bench clocks through
50 ohm and 50 ps edges. The slicer inputs carry ±250 mV that toggle once a period, a quarter period
from the sampling instants found in a short run at the first code, so that every decision differs
from the one before. Each of four pairs (0 and 1, 4 and 5, 7 and 8 with the selects of 7 as the
decoder leaves them, 20 and 21) takes four steps, up and down in turn and 4 ns apart, with the
logic's controls changing through 1 kohm at 0, 250, 500 and 750 ps into the bench clock period,
so that each direction meets two of those instants. The run goes on 3 ns past the last step's
4 ns, because the controls reach the clock path 2 to 3 ns after the logic's, and the bench fails
if a step reaches the clock path less than two periods before the end of the judged window. A
decision
is wrong when the latch output read at the next edge differs from the eye at the settled sampling
instant, and lost for every slicer on a clock when no edge lies within a quarter period of that
instant. The row ``pi_step_decisions`` allows no wrong or lost decision, at both slow corners.
The row ``pi_step_control_instant`` takes, for both rails of the moving unit's control, the time
from the last rising edge of either slicer clock to each change, and asks for at least 100 ps at
both slow corners, because without the retime the steps that cost decisions landed within about
100 ps after an edge.

==============  ===========  ===============  ==============  ===============
corner          decisions,   narrowest high,  narrowest low,  controls move,
                wrong/lost   ps               ps              ps after ck0
==============  ===========  ===============  ==============  ===============
tt_27C_1v80     298, 0 (1)   456.1            454.6           544 to 615
ss_105C_1v71    346, 0       451.9            449.0           735 to 880
ss_n40C_1v71    346, 0       424.9            455.7           804 to 896
ff_n40C_1v89    302, 0 (1)   442.6            447.3           422 to 456
==============  ===========  ===============  ==============  ===============

The slow corners are from the clean-clone CI of 135b7d2, the others from one ``signoff sim
signoff/sernap.toml pi_step`` each, all on the extracted clock path and ``pi_retime`` on its
schematic with the kit cells extracted. (1) From the bench of 6c8e34e, which did not judge the last
step of each pair (``doc/failures.rst``, Last code step left unjudged). The narrowest pulses follow falling
steps. After a rising step the narrowest pulse is 484, 470, 438 and 485 ps in the order of the
table. The spread of the instant is between rising and falling controls and between the four
pairs, and the instant does not move with the offset at which the logic changed its controls.

Without ``pi_retime``, with both rails of the controls driven from ideal sources (50 ps edges,
1 kohm) straight into the clock path at eight instants 125 ps apart, each stepped up and back
down (the first form of ``pi_step``, with ``--direct`` and eight offsets, on a copy of the
configuration), the falling steps cut pulses as follows. At
the slow corners the worst instant lies within about 100 ps after a rising edge of either slicer
clock and the best about 50 to 150 ps before one.

==============  ===========  ===============================================================
corner          wrong/lost   narrowest pulse over the eight instants, ps
==============  ===========  ===============================================================
tt_27C_1v80     0            444.7, step 224 ps after a ``ck0`` edge
ss_105C_1v71    2            423.0 (step 82 ps after ``ck0``), errors on the step 72 ps after
                             ``ck180`` at codes 20 and 21, whose pulse was 438 ps
ss_n40C_1v71    4            356.1 (step 24 ps after ``ck0``, codes 4 and 5), and 373 ps at
                             codes 20 and 21 for the step 7 ps after ``ck180``
ff_n40C_1v89    0            441.2, step 294 ps after ``ck0``
==============  ===========  ===============================================================

The same steps with 200 ps control edges (``CONTROL_EDGE`` in a copy of the bench) gave 14 wrong or lost decisions and a 245 ps pulse at
ss_n40C_1v71, so slow controls alone do not help. The instant that ``pi_retime`` gives at the slow
corners lies in the best part of that map. At tt_27C_1v80 and ff_n40C_1v89 no instant cost a
decision.

Supply-induced jitter
---------------------

``bench/psij.py`` runs the clock path with four ``slicer`` cells on the slicer clocks, the
deserialiser on ``ck0d`` and ``ck180d``, and ``vbn_pi`` from ``rx_bias`` at 20 uA. It holds a
fixed code, so it leaves out ``pi_retime``, whose flops run on ``vdd`` and add about 36 fF to
``ck0d``. The bench clocks come through 50 ohm with 50 ps edges from a clean supply. ``vddclk``
is fed from a board supply through a package of 0.2 ohm and 0.2 nH, and the supply carries a
243 MHz sine of 54 mVpp, so that the ripple at the pin is about 53.8 mVpp. Code 4 (mid-quadrant)
and code 0 (a quadrant boundary) run side by side. From 8 ns after the clocks start, 33 rising
edges of ``ck0`` and ``ck180`` are timed at a fixed 0.9 V, a line fitted to edge time against
edge index is removed, and the jitter is the peak-to-peak of what remains, the worst of both
codes and clocks. The line is fitted together with a sine and cosine at 243 MHz, which stay in
the result, because over 8 ripple periods a line fitted alone takes up part of the ripple. A pure
243 MHz displacement then reads 0.1 to 0.6% low over the 33 edges at any phase, against 0.2% low
to 4.9% high with the line alone over 29 edges. The ripple figure is the 243 MHz component fitted
to the pin voltage, because the raw peak-to-peak also holds the clock path's own switching
current through the package (65 to 70 mVpp on the extracted clock path). The largest time step
is 2 ps. On the schematic of
the first design at ss_n40C_1v71 (code 0) it gave 11.98 ps, against 11.43 ps at 1 ps and
13.14 ps at 4 ps; the check was not repeated on the extracted netlist.

Results from the ``psij`` bench of ``signoff run signoff/sernap.toml`` in the clean-clone CI run
of f75774d, on the extracted clock path before the filter straps. The model column is the
analytic model of ``model/psij.py`` at the worst code, in the same run.

===============  ==============  ==============  ========  ===========  ========  ==========
corner           code 4,         code 0,         jitter,   ripple,      model,    model
                 ck0/ck180, ps   ck0/ck180, ps   ps        mVpp         ps        error
===============  ==============  ==============  ========  ===========  ========  ==========
tt_27C_1v80      6.24 / 6.41     6.55 / 6.72     6.72      53.84        6.56      2.27 %
ss_105C_1v71     7.58 / 7.97     7.96 / 8.27     8.27      53.85        7.03      15.00 %
ss_n40C_1v71     12.31 / 13.60   12.82 / 13.54   13.60     53.84        12.72     6.49 %
===============  ==============  ==============  ========  ===========  ========  ==========

Code 0 is the worst at tt_27C_1v80 and ss_105C_1v71, code 4 at ss_n40C_1v71. The edge errors of
the worst code are written to ``psij_edges.json`` in the run folder. On the schematic of the first
design the same bench gave 6.22, 7.57 and 11.98 ps, with model errors of 7.53, 0.52 and 2.86 %.
The drawn clock path, with its faster slew stages, jitters 0.5 to 1.6 ps more, and the model
reads it within 15 %.

With the filter straps (commit e44bfec, ``signoff sim signoff/sernap.toml psij --corner
ss_n40C_1v71``, extracted) the bench gave 12.76 / 14.25 ps at code 4 and 13.45 / 14.07 ps at code
0, so 14.25 ps, with 53.85 mVpp of ripple at the pin, 9.3 to 9.5 mVpp on ``vddpi``, 12.30 ps from
the model (13.7 % error) and 148 devices. The straps add 3 to 4 fF to each ramp, which the
capacitance-only extraction sees, and the lower strap resistance, which it cannot see.

The analytic model (``model/psij.py``) follows the thesis on power-supply-induced jitter in
multi-stage buffers, Sections 2.2 and 2.4. Every device is a Thevenin source whose saturation
and triode conductances are fitted to ngspice sweeps of the netlist's own devices at the same
corner. A stage switches when its input crosses its own dc threshold at the present supply,
taken from transfer sweeps at four supplies, so that ramp-driven stages are modelled as they
switch. The mixer is k and 8 - k unit sources switching at their own times, and the transmission
gates are resistors. The ripple on ``vddpi`` is the ``vddclk`` ripple through the filter's own
elements (53.3 ohm and 57.0 pF at ss_n40C_1v71). Each stage's load comes from one step run of
the clock path on a clean supply at the same code, which on the extracted netlist carries the
drawn wiring into the model. The device fits come from the leaf schematics, whose sizes the layout
matches (LVS). The edge displacement is computed over 256 ripple phases, and the density follows
by a change of variable over a uniform switching time, convolved with an assumed Gaussian of
1.0 ps rms that no peak-to-peak figure includes. On the schematic of the first design, with the
ripple on one part alone at ss_n40C_1v71 and code 0, the rail of the slew stages and mixer gave
3.8 ps, the first buffer inverter 2.4 ps and the slicer-branch NAND 13.8 ps; they peak at
different ripple phases and added to 12.3 ps. The running clock path attenuates the ``vddpi``
ripple more than the filter alone, which the model does not include: the bench reads 6.4 to
9.6 mVpp on ``vddpi`` in the CI run, and on the first design the filter alone gave 11.3 mVpp
against 5.2 to 5.9 mVpp in the transient.

.. image:: psij_ss_n40C.png

Start and gating
----------------

``bench/clock_gate.sp`` runs the clock path at code 0 with the deserialiser and four ``slicer``
cells on the slicer clocks, and biases ``vbn_pi`` from ``rx_bias`` with 20 uA, as in the lane. The
four bench clocks are low until they start at 2 ns. ``ck_en`` comes from a source through 1 kohm
and is high from the start, and the enable latches are preset to the enabled state with ``.ic``,
which is the state they hold when the bench clocks stop with ``ck_en`` high. From 24 ns ``ck_en``
falls and rises in turn every 3.0625 ns, so its 16 edges land 62.5 ps apart over a ``ck0``
period, eight falling and eight rising. A last fall leaves both slicer clocks stopped at the end
of the run.

=======================  ====================================================================
figure                   definition
=======================  ====================================================================
``start_edge_ps``        first rising edge of ``ck0`` after the first rising edge of ``cki``,
                         or of ``ck180`` after ``ckib``, the later of the two
``settle_ns``            first ``cki`` edge to the ``ck0`` or ``ck180`` rising edge from which
                         every edge up to 23 ns lies within 5 ps of the last one, the later of
                         the two. No figure is printed when the phase still moves by more than
                         2.5 ps over the last 10 ns before the toggles
``narrowest_pulse_ps``   shortest high or low time at 50% of ``ck0`` or ``ck180`` from 0.2 ns
                         after the first bench edge to the end
``runt_crossings``       rising crossings at 25% or 75% of vddclk that have no matching
                         crossing at 50%, both clocks
``gated_stops``          high times over 2 ns, the fewer of the two clocks
``enable_margin_ps``     least time from an edge of ``ck_en0`` or ``ck_en180`` (50% of vdd) to
                         the nearest edge of the ``mid`` of its own chain, which must lie on
                         either side of it while ``mid`` is low
=======================  ====================================================================

The rows are ``narrowest_pulse_ps`` at least 450 ps, ``runt_crossings`` 0, ``gated_stops`` at
least 8, ``start_edge_ps`` at most 2000 ps and ``settle_ns`` at most 10 ns. Results from
``signoff sim signoff/sernap.toml clock_gate --corner C``, one run a corner, on the extracted
clock path, on commit 02e2b19 at the slow corners and on e44bfec, with the met3 risers, at the
others:

===============  ==========  =========  ==========  =====  =====  ==========
corner           start edge  settle,    narrowest   runts  stops  enable
                 ps          ns         pulse, ps                 margin, ps
===============  ==========  =========  ==========  =====  =====  ==========
tt_27C_1v80      1605        2.61       480         0      8      231
ss_n40C_1v71     1741        2.74       452         0      8      192
ss_105C_1v71     1705        2.23       473         0      8      188
ff_n40C_1v89     1534        5.05       485         0      8      182
===============  ==========  =========  ==========  =====  =====  ==========

All 34 enable edges fell inside the low phase of their ``mid`` at every corner. The narrowest
pulse is the first high time after the start from rest at every corner, that of ``ck180`` at
ss_n40C_1v71. There it is 452.2 ps, against 437.3 ps with the met3 risers of e44bfec and 455 ps
in the clean-clone CI run of f75774d before the filter straps (``doc/failures.rst``, First
slicer-clock pulse after a start from rest). No stop gave a short pulse.

With all bench clocks low, the two ``mid`` nodes form a bistable pair, and the operating point
leaves one slicer clock high. Its first rising edge then comes one period later, which is why
``start_edge_ps`` is 1.5 to 1.7 ns. The other clock starts on its first bench edge (513 to
777 ps).

Start margin
------------

The first lane saw no ``ck0`` edge for 9 ns after the bench clocks started at ss_n40C_1v71, and
then a phase that walked 112 ps over 25 ns. The clock path alone (with ``rx_bias``, capacitor
loads and code 13) was started from rest at that corner with the reference current lowered step
by step:

=========  =====================  ==================  =======================
iref, uA   first ``ck0`` edge     phase at 10 ns      least ``ramp_even``, V
           after ``cki``, ps      and 28 ns, ps
=========  =====================  ==================  =======================
20         982                    980.0, 980.5        -0.05
14         1025                   20.5, 21.9          -0.01
12         1068                   59.1, 62.9          0.07
10         2202                   224.9, 266.6        0.24
8          none                   none                0.46
=========  =====================  ==================  =======================

The late start and the walking phase appear only near half the nominal tail current, where the
even ramp no longer reaches ground within half a period and each cycle starts from the level
that the one before left. At the nominal current the ramp reaches ground and the phase settles
within 4.1 ns at every corner (``settle_ns`` above).

In a run of the front end, the slicer bank, the clock path and the deserialiser at the same
corner and code, with ``ck_en`` high, the cells of the first lane gave the first ``ck0`` edge
2.94 ns after the first ``cki`` edge, because both ``ck_en`` flops sat at 0 in the operating
point and needed the running clock to pass ``ck_en``. The phase then stayed within 5.3 ps over
35 ns. The 9 ns without an edge and the 112 ps walk of the lane were not reproduced with those
cells or with the present ones.

Crossed corners
---------------

The ``pi`` and ``clock_gate`` decks were run once in ngspice, outside the sign-off tool, at the
crossings that the specification's ranges allow beyond the four corners: fast devices hot at low
supply (ff, 105 C, 1.71 V, low resistors and capacitors), and slow devices with low resistors and
capacitors or fast devices with high ones, at 27 C and 1.8 V. Slow and cold at 1.71 V is the
corner ss_n40C_1v71 itself. Each run took the deck and netlist that ``signoff sim`` had written
for a corner, with the extracted clock path, and swapped only the corner's model files,
temperature and supplies.

====================  ==========  ==========  ===========  =========  ==========  =====  ==========
crossing              step min,   step max,   high time,   low time,  narrowest   runts  settle, ns
                      ps          ps          ps           least, ps  pulse, ps
====================  ==========  ==========  ===========  =========  ==========  =====  ==========
ff, 105 C, 1.71 V     22.5        47.9        496 to 523   477        478         0      1.50
ss, low R and C       20.5        40.7        474 to 517   483        473         0      1.66
ff, high R and C      23.0        49.7        487 to 516   484        485         0      1.51
====================  ==========  ==========  ===========  =========  ==========  =====  ==========

Every row holds at the three crossings (extracted clock path). The first slicer clock edge came
within 1.66 ns, eight stops were counted on each clock and every enable edge fell inside the low
phase of its ``mid``.

Layout
------

``layout/clock_path.tcl`` draws the clock path in Magic as one cell, ``clock_path``, and
``make layout`` rebuilds it into ``build/layout/``. The devices stand in one row, from left to
right slice A, its mixer array, chain A, the coupling inverters, chain B, the mixer array of
slice B and slice B. Source and drain contacts rise on met1 to met2 tracks above the row, gates
fall to met2 tracks below it, and met3 risers join the two tracks of a net that needs both. The
mixer unit (``pi_unit``, 6.6 um wide) is placed as a 1 x 8 array in each slice, and the
``vddpi`` capacitor is two rows of 36 fingers below the devices. Every transistor is drawn as
one finger, as in the schematics, except the tails, which are two 10 um fingers as the schematic's
``mult = 2``. Supply tracks run between the two ramps of a slice and between the odd ramp and
``mix``, which leaves 1.7 to 1.9 fF between the ramps. Every port is labelled on metal in the top
cell, and ``vddpi``, ``mix_a`` and ``mix_b`` carry labels without ports, so that a bench can probe
them on a layout built from a fault patch.

The ``vddpi`` filter is joined on wide straps, because the capacitance-only extraction that the
benches simulate cannot show a thin supply track. A met3 bus 4 um high runs over the full width
between the lower channel and the capacitor. The lower head of the filter resistor reaches the
bus through a 4 um strap, and a 2 um met3 tie every 12 um joins the capacitor's gate bars to the
bus along both rows. A met4 plane over the capacitor meets its source bars every 12 um between
the ``vddpi`` ties.

Each mixer unit carries two supply risers. The ``vddpi`` riser (2.5 um) is met3 from the bus up
to the lower ``vddpi`` track and met4 from there to the upper track. The ``vss`` riser (1.7 um)
is met4 from the capacitor's plane over the bus to both ``vss`` tracks. Both cross the ramp
tracks as narrow met4 necks (1.0 um for ``vddpi``, 0.5 um for ``vss``) that widen only 2.5 um
below the device row, and the upper ``vss`` via pad is 1.0 um long, because Magic's extraction
adds fringe from a ramp to any met3 or met4 within 8 um. Every via3 pad is at least 0.32 um high,
since a smaller one is written without a cut. The largest resistance from a unit to the
capacitor is 1.69 ohm (``make filter_rc``, Coupling and supply filter above). Full-width met3
risers over the ramps added 3 to 4 fF to each ramp and cut the first slicer-clock pulse at
ss_n40C_1v71 to 437 ps (``doc/failures.rst``, First slicer-clock pulse after a start from rest).
The first drawing joined the two ``vddpi`` tracks at the right end only and the capacitor at the
left end only, which put 107 to 157 ohm between a unit and the capacitor (``doc/failures.rst``,
Filter capacitor behind a thin track).

``signoff/clock_path.toml`` (kind analog) checks the layout with Magic's full rules and the
kit's KLayout deck, compares it with ``build/clock_path/clock_path.spice`` (the leaf netlists
and ``spice/clock_path.spice``), extracts its capacitance and runs ``bench/pi.sp``, the same
``pi`` deck as ``signoff/sernap.toml``, with the slicer schematic included as its load.

=========================================  =======================================
figure                                     value (extracted)
=========================================  =======================================
DRC, Magic and KLayout                     no errors
LVS                                        unique match, 181 devices in netgen's
                                           count on both sides
area                                       17,258 um2 (194.4 x 88.8 um)
devices after the parallel merge           148 (223 as extracted, with the
                                           capacitor as 72 fingers and each
                                           tail as two)
wiring capacitance, sum of the extracted    1777 fF, most of it the ``vddpi``
capacitors                                 bus, the straps and the supplies
ramps, summing nodes                       20.5 to 26.9 fF, 31.8 to 33.0 fF
mixer unit nodes                           2.45 to 2.46 fF
ramp to ramp of one slice                  1.7 to 1.8 fF
=========================================  =======================================

DRC, LVS and area are from ``signoff run signoff/clock_path.toml --only drc`` and ``--only lvs``
on commit 02e2b19. The capacitances are sums of the capacitors of the extracted netlist that the
``clock_gate`` run of the same commit at ss_n40C_1v71 simulated (``cells.spice`` in its run
folder), each capacitor counted on both of its nets. The necked risers leave about 1 fF on each ramp
and 0.15 fF on each unit node over the first drawing (19.6 to 25.9 fF and 2.30 fF), against 3 to
4 fF and 0.84 fF with the met3 risers of e44bfec, which delayed the phase at code 0 by 21 to
33 ps.
The interpolator steps on the extracted netlist are in the Results table above, and every lane,
``pi``, ``clock_gate`` and ``psij`` figure of ``signoff/sernap.toml`` is simulated on the same
extracted netlist. The first layout missed the
step rows at every corner until the slew stages were sized for the drawn loads
(``doc/failures.rst``, Clock path layout).

.. image:: clock_path_layout.png

Simulation cost
---------------

The ``pi`` deck runs twelve times in one CI run: at the four corners for the rows of
``signoff/clock_path.toml``, and once in each ``lane`` and ``model`` run, which take the code-to-phase table from the rising half of
the sweep with the controls driven straight from the walk (``PI_MODEL`` in ``bench/lane.py``,
Results). With ``pi_retime``, ``rx_bias`` and 5 ns words, one run of the deck at ss_n40C_1v71 took
19.7 CPU minutes against 6.0 for the deck with ideal controls and 4 ns words (``signoff sim`` of
each on the layout of f3d593f, side by side with other runs), because the retime register's 20
flops switch every nanosecond. The ``chain_hold_width`` fault is therefore caught by the
``clock_gate`` bench of ``signoff/sernap.toml`` (4.5 CPU minutes at tt_27C_1v80), which reads the
fault's pulse as 428.3 ps, and no longer by a second run of the ``pi`` deck at every corner. The
``psij`` bench runs at the two slow corners. Both were
shortened by simulating less. Every row keeps its corners, the ``pi`` deck
keeps all 32 codes, the wrap and both legs of the sweep, and ``psij`` keeps both codes and both
clocks.

=========  ====================================  ===============================================
bench      before                                after
=========  ====================================  ===============================================
``pi``     5 ps largest step, every node saved   10 ps largest step, ``bypass``, the eight
                                                 vectors that the measures read saved (1.3 GB
                                                 of memory down to 0.45 GB)
``psij``   25 ns settle, 150 edges, line         8 ns settle, 33 edges, line fitted with a
           fitted alone (178 ns a code)          243 MHz sine and cosine (44 ns a code)
=========  ====================================  ===============================================

The CPU minutes below are user time from ``/usr/bin/time`` on ``signoff sim``, one bench at one
corner, on an 8-core machine shared with other runs (load average 4 to 10), so one deck's time
varies from run to run. Every figure is on the extracted clock path. The runs before are
on commit 677f254, the runs after on the settings committed in 1630c1b.

===========================  =========  =========  ==============================================
run                          CPU, min   CPU, min   figures, before / after
                             before     after
===========================  =========  =========  ==============================================
``pi``, tt_27C_1v80          5.40       4.28       step 22.7 to 44.44 / 22.6 to 44.6 ps, skew
                                                   17.2 / 17.1 ps, high time 486.8 to 516.74 /
                                                   486.8 to 516.61 ps, low time 483.27 / 483.4 ps,
                                                   mix-fall lead 40.8 / 39.9 ps, vddclk 1.605 /
                                                   1.615 mA, vddpi drop 36.78 / 37.30 mV
``pi``, ss_n40C_1v71         5.74       4.05       step 19.1 to 43.36 / 18.9 to 43.31 ps, skew
                                                   28.1 / 28.0 ps, high time 465.4 to 515.2 /
                                                   465.4 to 515.0 ps, low time 484.8 / 485.0 ps,
                                                   mix-fall lead 3.3 / 2.6 ps, vddclk 1.338 /
                                                   1.345 mA, vddpi drop 32.17 / 32.58 mV
``psij``, ss_n40C_1v71       48.24      13.89      jitter 13.95 / 14.00 ps, worst code 4 / 4
                                                   (code 4 ``ck0`` 12.51 / 12.38, ``ck180`` 13.95
                                                   / 14.00 ps, code 0 13.09 / 13.11 and 13.75 /
                                                   13.64 ps), ripple 53.85 / 53.85 mVpp, on
                                                   ``vddpi`` 9.31 to 9.49 / 9.43 to 9.64 mVpp,
                                                   model 12.62 / 12.62 ps, model error 9.55 /
                                                   9.83%, 148 / 148 devices
===========================  =========  =========  ==============================================

In the ``pi`` deck the phase of every code moved by at most 0.58 ps (code 16 at tt_27C_1v80) and
the skew by at most 0.26 ps. The 10 ps step alone (5.03 and 5.52 CPU minutes at tt_27C_1v80 and
ss_n40C_1v71) moved no printed figure by more than 0.2 ps at either corner. With ``bypass`` as
well, the mix-fall lead moved by 0.7 and 0.9 ps, the phases by up to 0.58 ps and the ``vddclk``
current by 0.6%. On the 205 ns trial deck below, run in ngspice on the same netlist, a 10 ps step
took 25,617 time points against 46,117 at 5 ps, and 208 against 326 CPU seconds, and ``bypass``
took about 30% from each point. A 20 ps step moved the longest high time by 0.8 ps and the
shortest low time by 0.9 ps at ss_n40C_1v71, so it was not kept.

Fewer cycles a code were tried at ss_n40C_1v71 and not kept. A state holds the code while the
input edges behind its measured edges pass, which is 1.75 ns of input edges, 1 ns more for the
position of the edge in the period, and a settling time after the step and before the next. With
3 ns a code, measured 1 ns sooner after each step, the skew moved by up to 8.9 ps at codes 11 to
15 and 6.5 ps at code 24. With 3 ns a code and the steps moved with each quadrant's input clock,
so that only 275 ps were left between the last input edge of a state and the next step, the
shortest low time fell from 484.8 to 478.5 ps. Those trials had no retime register. With it the
deck takes 5 ns a word (Results).

The rising half of the sweep that the ``lane`` and ``model`` runs take (142 ns) printed the same
phase and skew at every code as the whole sweep at ss_n40C_1v71 and took 2.27 CPU minutes, run in
ngspice on the same netlist, before the deck took the retime register. The ``pi`` bench of
``signoff/clock_path.toml`` is given 120 minutes, against the 30 that the sign-off tool allows a
bench by default, because with the retime register its run at ff_n40C_1v89 reached 60 minutes on
a loaded CI machine.

In ``psij`` the two transients, run side by side, took about 12 of the 13.9 CPU minutes and the
model's step run, sweeps and fits the rest, so the bench stays above the 12 minutes aimed at.
Every printed figure moved by at most 0.15 ps of jitter, 0.15 mVpp of ripple on ``vddpi``,
0.15 mV of raw peak-to-peak at the pin and 0.3 points of model error, and the 243 MHz ripple at
the pin not at all. The phase still settles from the start of the clocks with a time constant of
about 6 ns (0.5 to 0.8 ps left 10 ns after it, 0.1 ps 22 ns after it), which the fitted line
takes up. A first cut to 10 ns and 29 edges with the line fitted alone gave 14.38 ps at code 0
and a model error of 16.89%, because over 7 ripple periods the line takes up part of the ripple,
which is why the ripple terms were added to the fit.

Open points
-----------

- Reference current. ``make iref_sweep`` runs the ``pi`` deck with its bias current at 18, 20 and
  22 uA at ss_n40C_1v71 and ff_n40C_1v89 and holds the step, high-time and low-time rows at each
  point. Every point held at both corners (e44bfec, extracted): steps of 18.2 to 45.8 ps at
  ss_n40C_1v71 and 14.6 to 47.3 ps at ff_n40C_1v89, high times of at least 460.9 ps and low times
  of at least 483.9 ps. At 16 uA the deck lost two clock edges at ss_n40C_1v71 and the steps ran
  -7.3 to 71.4 ps at ff_n40C_1v89, so ``iref`` must stay within ±10% of 20 uA, as the datasheet
  states. A ramp whose slope tracks its load would widen this.
- Mix-fall lead. The ``mix_fall_lead`` row (at least 30 ps) holds at tt_27C_1v80 (40.2 ps) and
  ff_n40C_1v89 (101.3 ps, e44bfec) but not at ss_105C_1v71 (9.3 ps) or ss_n40C_1v71 (3.3 ps)
  on the necked risers of 02e2b19, against 1.9 and -12.0 ps with the met3 risers. The chain's
  hold device rides out a late fall, since the high and low rows hold. The short lead is that of ``mix_b``'s fall over the rise of ``mix_a``, because
  slice B lies 15 to 29 ps late. A
  wider ramp reset PMOS is the likely fix (``doc/failures.rst``, Early mix fall against the
  other slice's rise).
- Slice skew. ``ck180`` lies 14 to 28 ps from ``ck0`` plus 500 ps on the extracted netlist. The
  transistor lane carries it and the bit-by-bit model does not.
