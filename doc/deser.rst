Deserialiser
============

The deserialiser turns the four slicer outputs into a 16-bit bus at 250 MHz (``data[7:0]`` and
``err[7:0]``) and divides the deserialiser clock into ``clk250`` and ``clk125``. It is one
xschem leaf, ``deser``, built from sky130_fd_sc_hd standard cells and running on ``vdd``. The
8:16 stage that pairs two bytes into a word is RTL (``rtl/sernap_deser16.sv``) and runs in the
logic.

Data path
---------

Each slicer output first enters a retiming flop clocked by the next rising edge of the slicer's
own deserialiser clock, ``ck0d`` for ``de`` and ``ee`` and ``ck180d`` for ``do`` and ``eo``. The
SR latch of the slicer holds its decision until a slicer delay after that edge, so the hold
margin of the retiming flop is the least slicer delay less the flop's hold time. The four
retiming flops are clocked straight from the input pins, because any buffer delay would be taken
from that margin.

Three more flops per slicer form the 1:4 shift. All of them run on ``ck0b``, a ``clkbuf_8`` copy
of ``ck0d``, so only the odd retiming flops run on ``ck180d``. The odd retiming flop is read by
the shift and the parallel register half a cycle later, and this half-cycle path gains the
insertion delay of ``ck0b`` because it starts on the unbuffered ``ck180d``.

The parallel register is 16 ``edfxtp_1`` flops on ``ck0b`` with a common load enable. It loads
once every four ``ck0d`` cycles, two cycles before a ``clk250`` rising edge, so the bus holds
still for 2 ns on either side of that edge. The mapping from shift stages to the bus puts the
earliest sample in bit 0.

======  =========================  ======  =========================
bit     ``data`` source            bit     ``err`` source
======  =========================  ======  =========================
0       ``de4`` (even sample k)    0       ``ee4``
1       ``do4`` (odd sample k)     1       ``eo4``
2       ``de3`` (even k + 1)       2       ``ee3``
3       ``do3`` (odd k + 1)        3       ``eo3``
4       ``de2`` (even k + 2)       4       ``ee2``
5       ``do2`` (odd k + 2)        5       ``eo2``
6       ``de1`` (even k + 3)       6       ``ee1``
7       ``do1`` (odd k + 3)        7       ``eo1``
======  =========================  ======  =========================

Odd sample k is taken 500 ps after even sample k. The first bit of a byte is sampled 7 ``ck0d``
cycles before the ``ck0d`` edge that launches the ``clk250`` rising edge at which the byte is
centred.

Divider and reset
-----------------

The divider is a two-flop Johnson counter on ``ck0b`` (``count_a``, ``count_b``), which steps
through 00, 10, 11, 01. ``count_b`` is ``clk250``. A third flop (``word``) toggles whenever
``count_b`` is about to rise, which makes it ``clk250`` divided by 2 with its rising edges on the
same ``ck0b`` edges. Both outputs leave through equal ``clkbuf_4`` buffers. The load enable is
``count_a`` and ``count_b`` registered in a ``dfxtp_4``, which drives the 16 enable pins.

``rst_n`` clears the two synchroniser flops at once. They pass its release on to the divider
flops after two ``ck0b`` edges, and until then the divider holds at 00 with both clocks low.
After a release the first ``clk250`` and ``clk125`` rising edges come together. The first
``clk250`` edge after a release carries no load, so the first valid byte is centred on the
second.

Slicer clock enable
-------------------

``ck_en`` comes from a ``clk125`` flop of the logic, whose phase against ``ck0d`` is unknown. It
passes one flop on ``ck0b`` to settle and a ``dfxtp_2`` on the unbuffered ``ck0d``, whose output
``ck_en_rt`` drives the NAND gates of both slicer clock branches. A NAND holds its clock high
while ``ck_en_rt`` is low, so the stop edge must fall while ``ck0`` is high, within about 450 ps
of the ``ck0d`` rising edge. A late start edge only shortens the first low phase of ``ck0``.

Note that the ``ck180`` branch sees the same edges in its own low phase. Stopping gives one
``ck180`` rising edge about 200 ps early, and starting can give a short low pulse before the
first ``ck180`` rising edge. The decisions made there fall in the words that the logic ignores
after ``ck_en`` changes.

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
``ck_en_rt``                           out     ``ck_en`` retimed on ``ck0d``, to the clock path
``data[7] ... data[0]``                out     data slicer byte, bit 0 earliest
``err[7] ... err[0]``                  out     error slicer byte, bit 0 earliest
``clk250 clk125``                      out     byte and word clocks, rising edges aligned
``vdd vss``                            supply
=====================================  ======  ===============================================

The cell contains 46 standard cells (1216 transistors). The ``ck0d`` pin is loaded by three flop
clock pins, the ``clkbuf_8`` input and a 10 fF wire estimate. The ``ck180d`` pin is loaded by two
flop clock pins and 10 fF. The ``cwire*`` estimates are 40 fF on ``ck0b``, 15 fF on the load
enable, 20 fF on ``clk250``, ``clk125`` and ``ck_en_rt``.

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
15, 7 and 13 bits). Every output is loaded by a standard-cell input and 10 to 20 fF of route.
After reset the deck samples the bus at 14 ``clk250`` rising edges, compares all 16 bits of each
word with the sequences sent and prints the words in error. Its figures are:

======================  ================================================================
figure                  definition
======================  ================================================================
``word_errors``         words with any bit in error, out of ``bus_words``
``clk_to_bus_ps``       from the ``ck0d`` edge at which the first bit of a byte enters its
                        retiming flop to the ``clk250`` rising edge at which the byte is
                        centred
``setup_margin_ps``     least time from a bus transition to the next ``clk250`` rising edge
``hold_margin_ps``      least time from a ``clk250`` rising edge to the next bus transition
``vdd_ma``              mean ``vdd`` current over the checked words
``enable_on_ps``        ``ck_en_rt`` rising edge after the ``ck0d`` rising edge
``enable_off_ps``       ``ck_en_rt`` falling edge after the ``ck0d`` rising edge
======================  ================================================================

The setup and hold margins must both be at least 1500 ps. ``bench/divider.sp`` releases
``rst_n`` at ten instants spread over 7.5 ns, which steps the release by 0.83 ns against
``ck0d`` each time. After each release it counts the ``clk250`` and ``clk125`` rising edges at
30%, 50% and 70% of ``vdd`` and requires every ``clk125`` rising edge to lie within 100 ps of a
``clk250`` rising edge, the counts at the three levels to agree and the counts to match
periods of 4 ns and 8 ns. A release that fails any of these counts as misaligned.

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

The decks were run on the schematic netlist with the corner's model header, outside the sign-off
tool.

``bench/deser.sp`` (14 words, 224 bits each corner):

===============  ======  ===========  =========  =========  =======  ==========  ===========
corner           word    clk to bus,  setup,     hold, ps   vdd, mA  enable on,  enable off,
                 errors  ps           ps                             ps          ps
===============  ======  ===========  =========  =========  =======  ==========  ===========
tt_27C_1v80      0       6591         2097       1833       0.867    349         259
ss_n40C_1v71     0       6831         2107       1783       0.778    507         356
ss_105C_1v71     0       6814         2109       1781       0.813    460         361
ff_n40C_1v89     0       6474         2090       1870       0.925    293         204
===============  ======  ===========  =========  =========  =======  ==========  ===========

At the typical corner the deserialiser draws 1.56 mW from ``vdd`` with these sequences.

``bench/divider.sp`` gave ``releases = 10`` and ``misaligned_releases = 0`` at tt_27C_1v80 and
at ss_n40C_1v71. The first ``clk250`` rising edge came 3.4 to 4.3 ns after the release at the
typical corner and 3.5 to 4.4 ns after it at ss_n40C_1v71.

With the slicer outputs changing at the 50% point of their clocks instead of 80 ps after it,
``bench/deser.sp`` still gave no word errors and the same ``clk_to_bus_ps`` at tt_27C_1v80 and
ff_n40C_1v89, so the retiming flops keep a hold margin of at least the 80 ps of the deck. A
retiming flop that captures the new decision moves ``clk_to_bus_ps`` by 1000 ps.

Both decks were also run on copies of the netlist with a planted fault at the typical corner.
With bits 2 and 3 of ``data`` swapped, ``bench/deser.sp`` gave ``word_errors = 6``. With the
``clk125`` toggle moved to the ``clk250`` falling edge, ``bench/divider.sp`` gave
``misaligned_releases = 10``.

The Icarus test gives ``rtl_latency_cycles = 1`` and ``rtl_word_errors = 0`` over 126 words.
From the sampling edge of the first bit of a word, the first byte is centred on ``clk250`` after
7.59 ns and the word register holds the word 4 ns later, 11.59 ns (23.2 UI) in all at the
typical corner.

Not yet done
------------

``bench/divider.sp`` was not run at ss_105C_1v71 and ff_n40C_1v89. The deserialiser has not
been simulated together with the clock path and the slicer bank, so the ``ck180`` start and stop
edges described above come from analysis alone.
