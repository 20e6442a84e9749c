Deserialiser
============

The deserialiser turns the four slicer outputs into a 16-bit bus at 250 MHz (``data[7:0]`` and
``err[7:0]``) and divides the deserialiser clock into ``clk250`` and ``clk125``. It is one
xschem leaf, ``deser``, running on ``vdd``. The data path is drawn in transistors, with dynamic
flops that are clocked every ``ck0d`` cycle and static latches for the parallel register. The
clock divider is drawn in the same dynamic flops. The reset synchroniser and the first ``ck_en``
flop are sky130_fd_sc_hd static flops. The 8:16 stage that pairs two bytes into a word is RTL
(``rtl/sernap_deser16.sv``) and runs in the logic.

Data path
---------

Each slicer output is first retimed on the next rising edge of the slicer's own deserialiser
clock, ``ck0d`` for ``de`` and ``ee`` and ``ck180d`` for ``do`` and ``eo``. The SR latch of the
slicer holds its decision until a slicer delay after that edge, so the hold margin of the
retiming stage is the least slicer delay less the stage's own hold time. The retiming stages are
clocked straight from the input pins, because any buffer delay would be taken from that margin.
Their input transistors are drawn with L = 0.8 µm, which slows the first node enough that a
decision changing at the very clock edge is not captured.

The even streams are retimed by a single-clock latch (six transistors) that is transparent while
``ck0d`` is low and closes on its rising edge. During the low phase its output already shows the
decision that the next edge will capture, so the first shift flop, which runs on the buffered
clock ``ck0b``, sees a value that is stable for half a cycle on either side of its edge. This
removes the hold race between the pin clock and ``ck0b``, at the cost of one more shift stage
on each even stream. The odd streams are retimed by a TSPC flop on ``ck180d``, read half a
cycle later on ``ck0b``.

The shifts are clocked-inverter (C²MOS) master-slave flops of eight transistors on ``ck0b`` and
its complement ``ck0bn``. This flop cannot race through while both clocks are briefly high or
briefly low, so the two clock phases need no matching. Every node of a retiming stage or shift
flop is refreshed each cycle and holds for at most 500 ps. The streams are carried inverted
from the retiming stage onwards, and the latches of the parallel register invert them back.

The parallel register is 16 static latches (a transmission gate in, an output inverter and a
clocked feedback inverter). They are open during the load window, the high phase of ``ck0b``
that starts two cycles before a ``clk250`` rising edge, and read the shift flops just after
these have moved on that edge. The bus therefore changes once about 2 ns before each ``clk250``
rising edge and holds still for 2 ns on either side of it. The mapping from shift stages to the
bus puts the earliest sample in bit 0.

======  ==========================  ======  =====================
bit     ``data`` source             bit     ``err`` source
======  ==========================  ======  =====================
0       ``de6`` (even sample k)     0       ``ee6``
1       ``do5`` (odd sample k)      1       ``eo5``
2       ``de5`` (even k + 1)        2       ``ee5``
3       ``do4`` (odd k + 1)         3       ``eo4``
4       ``de4`` (even k + 2)        4       ``ee4``
5       ``do3`` (odd k + 2)         5       ``eo3``
6       ``de3`` (even k + 3)        6       ``ee3``
7       ``do2`` (odd k + 3)         7       ``eo2``
======  ==========================  ======  =====================

Odd sample k is taken 500 ps after even sample k. The first bit of a byte is sampled 7 ``ck0d``
cycles before the ``ck0d`` edge that launches the ``clk250`` rising edge at which the byte is
centred.

Divider and reset
-----------------

The divider is a two-flop Johnson counter on ``ck0b`` (``count_a``, ``count_b``), which steps
through 00, 10, 11, 01. ``count_b`` is ``clk250``. A third flop (``word``) toggles whenever
``count_b`` is about to rise, which makes it ``clk250`` divided by 2 with its rising edges on the
same ``ck0b`` edges. Each of the three flops is a clocked NAND master, open while ``ck0b`` is low,
and a clocked-inverter slave, open while it is high. The NAND's second input is ``run`` from the
reset synchroniser, so the flop loads 0 while ``run`` is low, and two clear devices hold the master
node high and the output low while ``run`` is low, at either clock phase and with the clocks
stopped. The ``word`` flop's input is a pair of transmission gates that pass ``word_b`` in state 10
and ``word`` in the other states. The three flops are equal and both outputs leave through equal
two-inverter buffers, so ``clk125`` rises with ``clk250``.

The load window is decoded from state 01 by a NAND of ``count_an`` and ``count_b`` and held in a
clocked-inverter latch that is transparent while ``ck0b`` is low. A NAND of ``ck0b`` and the held
decode (``load_next``) gives ``window_b``, and an inverter gives ``window``. The divider state
changes during the ``ck0b`` high phase, so the decode must not reach the NAND directly. The path
from a ``ck0b`` rising edge through a divider flop, the decode and the latch must bring
``load_next`` to its level before the next rising edge, and the latch only opens at the falling
edge between them. The hold latch (2/1 µm) therefore drives the 2 µm gates of the window NAND
within about 200 ps of opening at the slow corners. A kit flop cannot serve in this path, because
its clock to output is 560 to 600 ps at the slow corners when it is extracted from its layout.

``rst_n`` clears the two synchroniser flops at once, and their output ``run`` clears the divider,
which holds at 00 with both clocks low. The synchronisers pass the release on to the divider after
two ``ck0b`` edges. After a release the first ``clk250`` and ``clk125`` rising edges come together.
The first ``clk250`` edge after a release carries no load, so the first valid byte is centred on
the second.

Slicer clock enable
-------------------

``ck_en`` comes from a ``clk125`` flop of the logic, whose phase against ``ck0d`` is unknown. It
passes one static flop on ``ck0b`` (``enable_settle``), which may go metastable and has a full
cycle to settle. Two static latches on the ``ck0d`` pin follow, the first transparent while
``ck0d`` is low and the second while it is high. The second drives ``ck_en0``. Two more latches on
the ``ck180d`` pin, in the same order, take ``ck_en0`` and drive ``ck_en180``.

The NAND of each slicer branch in ``clk_chain`` gates ``mid``, which is low while the branch's
deserialiser clock is high. An enable that changes only while its own deserialiser clock is high
therefore changes only while the NAND output is held high, and the slicer clock stops after a
full high phase and starts with a full low phase. The second latch of each pair is transparent
only while its deserialiser clock is high, and its input comes from a latch that is closed then,
so the enable moves once, one latch delay after the rising edge of ``ck0d`` or ``ck180d``. The
latches are clocked from the pins, and each pair has its own inverter for the complement clock.

``ck_en180`` is taken from ``ck_en0`` and not from ``enable_settle``, so both enables carry the
same decision and the odd clock follows the even one half a period later. The first ``ck180d``
latch is transparent in the same half period as the second ``ck0d`` latch, so ``ck_en0`` has half
a period to settle before it is captured.

A single kit flop on ``ck0d`` cannot serve here, because its clock to output (about 0.6 ns at the
slow corners) is longer than the 450 to 500 ps for which the NAND input is low, and one enable
cannot gate both branches without a runt, because the two branches are held high in opposite
half periods.

The latches hold their state while the clocks are stopped. With the bench clocks stopped and
``ck_en`` high, the operating point may leave them in either state, so after a power-up with
``ck_en`` already high the slicer clocks can stop again for a few cycles until the enable has
been clocked through. In a schematic run of the front end, the slicer bank, the clock path and
this cell at ss_n40C_1v71 with code 13, ``ck0`` gave one edge and then none for two periods. In
the product the logic holds ``ck_en`` low until long after the clocks run.

Ports
-----

=====================================  ======  ===============================================
port                                   dir     meaning
=====================================  ======  ===============================================
``de do ee eo``                        in      slicer SR latch outputs, even on ``ck0``, odd on
                                               ``ck180``
``ck0d ck180d``                        in      ungated deserialiser clocks, 1 GHz
``rst_n``                              in      asynchronous reset, low holds the divider
``ck_en``                              in      slicer clock enable from the logic
``ck_en0``                             out     ``ck_en`` retimed on ``ck0d``, to the ``ck0``
                                               branch of the clock path
``ck_en180``                           out     ``ck_en0`` retimed on ``ck180d``, to the
                                               ``ck180`` branch of the clock path
``data[7] ... data[0]``                out     data slicer byte, bit 0 earliest
``err[7] ... err[0]``                  out     error slicer byte, bit 0 earliest
``clk250 clk125``                      out     byte and word clocks, rising edges aligned
``vdd vss``                            supply
=====================================  ======  ===============================================

The cell contains 424 drawn transistors and 3 standard cells (80 transistors as extracted), 504 in
all. The ``ck0d`` pin is loaded by the two retiming latches, the first ``ck0b`` inverter, the
enable latches with their clock inverter and a 10 fF wire estimate. The ``ck180d`` pin is loaded by
two TSPC flops, the ``ck_en180`` latches with their clock inverter and 10 fF. The ``cwire*``
estimates are 30 fF on ``ck0b``, 20 fF on ``ck0bn``, 15 fF on ``window`` and ``window_b``, and 20
fF on ``clk250``, ``clk125``, ``ck_en0`` and ``ck_en180``.

8:16 stage
----------

``sernap_deser16`` holds a byte register on ``clk250`` and a word register on ``clk125``. The
byte register takes the bus at every ``clk250`` edge, so at each ``clk125`` edge it holds the
byte of the edge before. The word register then takes the bus as the upper byte and the byte
register as the lower one, so bit 0 of ``data_word`` and ``err_word`` is the earliest bit. Both
registers clear asynchronously on ``rst_n`` low.

=================  ======  ==================================================
port               dir     meaning
=================  ======  ==================================================
``rst_n``          in      asynchronous reset, low clears both registers
``clk250``         in      byte clock
``clk125``         in      word clock, rising with every second ``clk250`` edge
``data[7:0]``      in      data byte from the deserialiser
``err[7:0]``       in      error byte from the deserialiser
``data_word``      out     16-bit data word, bit 0 earliest
``err_word``       out     16-bit error word, bit 0 earliest
=================  ======  ==================================================

The first byte of a word is the one centred on a ``clk250`` edge at which ``clk125`` does not
rise. The word register holds it from the next ``clk250`` edge, one ``clk250`` cycle later. Note
that the byte register is reloaded on the same edge at which the word register reads it, so the
``clk125`` tree of the logic must not trail the ``clk250`` tree by more than the byte register's
clock-to-output delay.

Verification
------------

``bench/deser.sp`` drives ``ck0d`` and ``ck180d`` from 1 GHz pulse sources through 50 ohm with
50 ps edges. Each slicer output comes from a source through 1 kohm that changes 80 ps after the
50% point of its own clock, with a repeating sequence of a different length on each slicer (31,
15, 7 and 13 bits). Every bus output and both clocks are loaded by the gate of a logic input
(W = 0.42 µm each side) and 10 to 20 fF of route, and each enable by the enable gates of its
NAND in the clock path (W = 4 µm each side). After reset the deck samples the bus at 14
``clk250`` rising edges, compares all 16 bits of each word with the sequences sent and prints
the words in error. Both decks run with ``.options klu bypass=1``, which left every figure of
``bench/deser.sp`` unchanged at the typical corner. The kit flops are simulated from their
layouts, which ``layout/kit_cells.tcl`` extracts in Magic with junction areas and every
capacitance, because the kit's own netlists of these cells carry neither. The figures are:

======================  ================================================================
figure                  definition
======================  ================================================================
``word_errors``         words with any bit in error, out of ``bus_words``
``clk_to_bus_ps``       from the ``ck0d`` edge at which the first bit of a byte enters its
                        retiming stage to the ``clk250`` rising edge at which the byte is
                        centred
``setup_margin_ps``     least time from a bus transition to the next ``clk250`` rising edge
``hold_margin_ps``      least time from a ``clk250`` rising edge to the next bus transition
``load_margin_ps``      least time from ``load_next`` reaching 90% of ``vdd`` to the ``ck0b``
                        rising edge that opens the load window, over the checked bytes; a
                        byte whose ``load_next`` gets there at no time within one period of
                        that edge counts as -1000 ps
``vdd_ma``              mean ``vdd`` current over the checked words
``enable_on_ps``        ``ck_en0`` rising edge after the ``ck0d`` rising edge
``enable_off_ps``       ``ck_en0`` falling edge after the ``ck0d`` rising edge
``enable180_on_ps``     ``ck_en180`` rising edge after the ``ck180d`` rising edge
``enable180_off_ps``    ``ck_en180`` falling edge after the ``ck180d`` rising edge
======================  ================================================================

The setup and hold margins must both be at least 1500 ps, and the load margin at least 200 ps. A
bus that never moves prints no setup or hold margin, so those rows fail. ``bench/divider.sp``
releases ``rst_n`` at eight instants 21.83 ns apart, which steps the release by 0.83 ns against
``ck0d`` each time. After each release it counts the ``clk250`` and ``clk125`` rising edges at 30%,
50% and 70% of ``vdd`` over 18 ns and requires every ``clk125`` rising edge to lie within 100 ps of
a ``clk250`` rising edge, the counts at the three levels to agree and the counts to match periods
of 4 ns and 8 ns. A release that fails any of these counts as misaligned.

``tests/rtl/run_deser16.sh`` runs ``tests/rtl/tb_sernap_deser16.sv`` in Icarus. The testbench
holds both clocks low during reset, as the divider does, and feeds two maximal-length byte
sequences midway between ``clk250`` edges. It checks every bit of every word, finds the latency
from the first word and holds all later words to it, resets once between clock edges and runs
again. It prints ``rtl_latency_cycles``, ``rtl_word_errors``, ``rtl_words`` and
``rtl_unknown_outputs`` and exits non-zero on any error or unknown output. ``tests/test_rtl.py``
runs it, with added register stages of known latency and with swapped bytes and a forced unknown
bit that must fail.

Results
-------

The figures below come from the ``deser`` and ``divider`` benches of the clean-clone CI of
33521ae, on the schematic netlist with the kit flops extracted from their layouts.

``bench/deser.sp`` (14 words, 224 bits each corner):

===============  ======  ===========  =========  =========  =======  =======  ===========  ===========
corner           word    clk to bus,  setup,     hold, ps   load,    vdd, mA  ``ck_en0``   ``ck_en180``
                 errors  ps           ps                    ps                on, off, ps  on, off, ps
===============  ======  ===========  =========  =========  =======  =======  ===========  ===========
tt_27C_1v80      0       6492         1958       1992       335      0.613    127, 152     122, 147
ss_n40C_1v71     0       6639         1925       1985       293      0.562    159, 189     152, 183
ss_105C_1v71     0       6614         1900       2020       298      0.589    163, 196     155, 189
ff_n40C_1v89     0       6407         1993       1957       366      0.634    103, 119     97, 115
===============  ======  ===========  =========  =========  =======  =======  ===========  ===========

Each enable moves 97 to 197 ps after the rising edge of its own deserialiser clock, well inside
the 450 ps high phase of the deck's clocks. The first cut of the enable latches, with 0.84 um pass
devices and a 2/1 um output inverter, moved them 245 to 293 ps after the edge at ss_105C_1v71.

At the typical corner the deserialiser draws 1.10 mW from ``vdd`` with these sequences.

``bench/divider.sp`` gave ``releases = 8`` and ``misaligned_releases = 0`` at all four corners.
Both decks were also run once outside the sign-off tool, with the header of each run rewritten, at
six crossed corners: ss at 27 C and 1.8 V and ss at 105 C and 1.71 V with low resistors and
capacitors, sf and fs at -40 C and 1.71 V, ff at 105 C and 1.71 V (typical resistors and
capacitors), and ff at -40 C and 1.89 V with high ones. ``bench/deser.sp`` gave no word errors,
setup margins of 1899 to 1994 ps, hold margins of 1951 to 2021 ps and load margins of 296 to
367 ps, the enables moved 97 to 197 ps after their clock edges, and ``bench/divider.sp`` gave no
misaligned release.

With the slicer outputs changing at the 50% point of their clocks instead of 80 ps after it,
``bench/deser.sp`` gave no word errors at all four corners, with ``clk_to_bus_ps`` within 4 ps
of the values above, so the retiming stages keep a hold margin of at least the 80 ps of the deck.
A retiming stage that captures the new decision moves ``clk_to_bus_ps`` by 1000 ps.

Simulation cost was measured on the stimulus and loads of ``bench/deser.sp`` over 20 ns at
tt_27C_1v80 with ``.options klu bypass=1`` and one thread, as the ``Total analysis time`` of
ngspice's ``rusage``, which leaves out the model and netlist parsing. The previous
standard-cell netlist of this cell (1216 transistors) was run with the same deck on the same
machine. Run times on this shared machine varied by up to 30% between repeats. The table was
measured before the divider and the load decode were drawn in transistors, with the kit flops
from the kit's own netlists, and has not been repeated since.

=================  =================  ====================  ===================
largest time step  ``deser``, s/ns    standard cells, s/ns  parsing, s (both)
=================  =================  ====================  ===================
50 ps              0.52 to 0.69       1.24 to 2.03          5 to 10, 36 to 45
5 ps               1.23               4.95                  5, 38
=================  =================  ====================  ===================

The 5 ps step is the one the lane uses.

The Icarus test gives ``rtl_latency_cycles = 1`` and ``rtl_word_errors = 0`` over 126 words.
From the sampling edge of the first bit of a word, the first byte is centred on ``clk250`` after
7.58 ns and the word register holds the word 4 ns later, 11.58 ns (23.2 UI) in all at the
typical corner.

Enable toggles in the clock gating deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/clock_gate.sp`` toggles ``ck_en`` 16 times from 24 ns, every 3.0625 ns, so that its
edges land 62.5 ps apart over a ``ck0`` period, and its run ends at 77 ns with a largest time
step of 20 ps. Each stop lasts at least three clock periods, longer than the 2 ns from which
``gated_stops`` counts a stop. The toggles begin 22 ns after the first bench clock edge, which
leaves 10 ns for the drift check after the latest settling reported for any corner (5.05 ns at
ff_n40C_1v89 in the clock path document). Before this change the toggles began at 40 ns and
came every 6.0625 ns, and the run ended at 141 ns with a largest step of 10 ps.

The table compares one run of each version at two corners (``signoff sim signoff/sernap.toml
clock_gate --corner C``, clock path extracted with capacitance, the other blocks from their
schematics). CPU is the user time of the whole command on one thread, on a shared machine with
a load of 3 to 10 on its 8 cores.

=============  ==========  ==========  ===================================================
corner         CPU before  CPU after   figures that moved
=============  ==========  ==========  ===================================================
tt_27C_1v80    352 s       188 s       ``start_edge_ps`` +0.5 ps, ``narrowest_pulse_ps``
                                       +0.3 ps, ``enable_margin_ps`` +0.9 ps,
                                       ``settle_ns`` +0.0005 ns
ss_n40C_1v71   432 s       184 s       ``narrowest_pulse_ps`` +0.1 ps (452.2 to 452.3),
                                       ``enable_margin_ps`` +0.4 ps, ``start_edge_ps``
                                       -0.05 ps
=============  ==========  ==========  ===================================================

``runt_crossings``, ``gated_stops`` and ``enable_edges`` are unchanged (0, 8 and 34). The phase
drift before the toggles, which must stay under 2.5 ps, rose from 0.11 to 0.81 ps at
tt_27C_1v80 and from 0.08 to 0.72 ps at ss_n40C_1v71, because the window now lies earlier.
The narrowest pulse is still the first high time after the start from rest at both corners.
One run of the new version at ff_n40C_1v89 (214 s) gave a drift of 1.2 ps, a settling of
3.51 ns and every row met, with the narrowest pulse (486.3 ps) inside the toggles.

Not yet done
------------

The enable path is simulated with the clock path and four slicers in ``bench/clock_gate.sp``
(see the clock path document), but not inside the lane, and its cost inside the lane has not
been measured. The hold check with slicer outputs changing at the clock edge and the cost table
above were not repeated, because the change of the enable path left the data path as it was.
