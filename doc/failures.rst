Design failures
===============

Each entry gives what failed, the cause and the fix. All were met on the schematic at
``tt_27C_1v80`` unless another corner is named.

Front end
---------

CTLE output common mode too low
  Separate PMOS power-down switches (W = 24 um) above each load dropped 140 mV and pulled the
  output common mode to 1.34 V, because a PMOS is about 3.9 kohm um at full drive. One shared
  PMOS (W = 200 um) above both loads now drops common mode only.

Slow restart after power-down
  The CTLE took 10 ns to settle after ``pd`` against one word (8 ns). The tail drains kicked the
  bias line by 33 mV, which recovered slowly through an 80 uA diode and 2 um pass switches. A
  160 uA diode and 8 um switches bring the restart to 3.7 ns.

Fast-charge divider ratio
  The ``vcm_fast`` divider gave 0.616 of vdd instead of 0.667 because its PMOS switch resistance
  was not balanced against the poly. Each switch is now about a fifth of its leg, in the same
  proportion on both legs.

Fast-charge time constant
  The board capacitors charge in common mode through the transmitter, the termination legs and
  the fast divider in series, 250 ohm in all, so the time constant with 2 x 400 ohm is 43 us and
  not 25 us. This is open: the settle step must become about 215 us or the divider about 75 ohm.

Slicers and level DAC
---------------------

SR latch hysteresis
  With the feedback input at the bottom of each NAND stack, the latch output load depended on
  the held state and gave more than 20 mV of hysteresis. The input device is now at the bottom.

Incomplete precharge
  0.84 um precharge devices left the previous decision on the loaded integration nodes, and the
  slicer alternated near its threshold. The precharge devices are now 2 um.

Trim unit too large
  The smallest MOS gate (about 0.5 fF) moved the threshold by 44 mV on the bare integration node.
  Series capacitors on floating nodes were nonlinear and gave 4 to 6 mV at code 0 depending on
  the sign bit, and gate-driven units reversed sign at large codes. Inverted units with their
  gates on the node, a fixed 5/0.5 um MOS load and a 1 um tail give a 2.56 mV step.

Weak trim control lines
  Minimum PMOS devices in the trim NAND drivers let the threshold at code -0 sit 12.9 mV above
  code +0. 2 um PMOS devices scaled with the bit leave less than 1 mV.

Level DAC settling
  12 x 12 um decoupling capacitors gave a time constant of about 4 ns, so the level had not
  settled within 20 ns. They are now 7 x 7 um.

Sensitivity read from the slicer's memory
  The sensitivity bisection passed when an alternating input gave alternating decisions, so at
  ss_105C_1v71 it reported 0.001 mV, the floor of the search: a slicer that flips its last
  decision passes that test with no input at all. The bench now asks for two like decisions in
  a row after an unlike one, with both signs, and reads 0.42 mV there. The aperture deck's
  reference tap was also a fixed 1.443 V, which sat 72 mV above the DAC's tap at 1.71 V. It
  now follows ``vdd`` as the string does, which moved the aperture at ss_n40C_1v71 from 92.2 ps
  to 94.7 ps.

Clock path
----------

Interpolator ramps too slow
  The first slew stage (tail W 8 um, L 1 um, about 80 uA) could not complete its ramp in half a
  period, because the ramp load was about 46 fF against the 20 fF estimated and the tail node
  dumped charge onto the ramp. Steps ran from 11 to 62 ps. A tail of W 10 um, L 0.3 um and a slew
  PMOS of 2 um give 19 to 37 ps.

Clock stopped with the starving device at the output
  With the tail next to the output the ramp fell only to about 1 V. The cause was not isolated,
  and the tail is back under the input switch.

Clock stopped at half the tail current
  A tail of W 4 um, L 1 um never brought the ramp to the unit threshold within half a period.

Stale figures after a failed measurement
  A failed ``meas`` kept its old value and the ``pi`` deck printed it. Every edge is now checked to
  lie in its window, and the deck prints no figure when one is missing.

vddpi filter too small
  A 0.8 pF capacitor gave far less than 10 dB at 243 MHz, and with 58 ohm the drop at
  ``ss_105C_1v71`` reached 24.6 mV against 25 mV. The filter is 48 ohm and 60 pF.

Deserialiser
------------

Odd shift on ck180d
  With the odd 1:4 shift on ``ck180d``, the half-cycle path to the parallel register lost about
  500 ps of its budget. The odd stages 2 to 4 run on a buffered copy of ``ck0d``.

Buffered clock on the retiming flops
  A buffer delay on the retiming clock comes straight out of the hold margin against the slicer
  delay. The four retiming flops are clocked directly from ``ck0d`` and ``ck180d``.

One enable for two clock phases
  A single ``ck_en_rt`` cannot start and stop both slicer clock gates without a runt, because the
  ``ck0`` gate needs the enable to change while ``ck0`` is high and the ``ck180`` gate while
  ``ck180`` is high. This is open (found by analysis, not simulated with the clock path).

Weak-keeper latch
  A latch with a weak keeper (L = 1 um) behind a TSPC output was never written, because the
  keeper beat the transmission gate, and it dragged the flop's floating output down after the
  clock fell. The latches now have clocked feedback.

Slow clock buffer
  The first ``ck0b`` buffer (3/6 um) gave 170 ps of delay and 250 ps edges. It was resized.

TSPC retiming hold race
  A TSPC retiming flop on ``ck0d`` (150 ps clock to output) raced the first shift flop on
  ``ck0b`` 120 ps later. The even retiming stage is now a latch that is transparent while ``ck0d``
  is low.

Even chain one stage early
  The transparent-low retiming latch shows the next sample during the low phase, so the even
  chain ran one stage ahead and gave 14 word errors. A fifth even shift stage was added and the
  even bus taps moved one stage on.

Retiming stages and a change at the clock edge
  With minimum-length input devices the retiming stages captured a decision that changed right at
  the clock's 50% point (14 errors at tt), and L = 0.6 um still gave 8 errors at ff. The input
  devices are L = 0.8 um.

Slow C2MOS flops at ss_n40C_1v71
  C2MOS flops with 0.42 um PMOS stacks stalled at 1.3 V within one 500 ps phase, and the load
  window closed only 30 ps before the next ``ck0b`` edge (14 errors). The PMOS devices are
  0.84 um, the ``ck0b`` buffers are stronger and the window gate is larger.

Slow load window
  A kit clock-gate cell and two inverters delayed the load window by about 300 ps after ``ck0b``,
  so it closed only 100 to 150 ps before the next edge. A custom hold latch and NAND replace them.

Channel
-------

One T line and one loss ladder
  A single lossless line followed by one RLGC ladder was 1.7 dB off at 1 GHz and 8.6 dB at
  worst, because 14 dB of loss within 1 ns of delay is large against the line's reactance. Each
  leg is now 24 loss sections between T lines, fitted against the whole leg's S21.

T lines without ``rel=10``
  A 170 ns pad run went past 10 minutes. With ``rel=10`` it takes 8 s.

Dielectric branches too large
  With a loss tangent of 0.1 the R-C branches added about 9 pF, half the line capacitance. The
  loss tangent is 0.02 and the branch capacitance at 1 GHz is taken out of the T lines.

Bus node names in ngspice
  ``data[0]`` in ``save`` and ``write`` is read as an index, and nothing is written. Bus nodes are
  quoted.

Lane
----

Transmitter swing twice too large
  The first lane deck drove +-2.0 V differential open circuit, twice the 1.0 Vppd into 100 ohm
  of the bench transmitter, and the pulse response read twice too high. The source now swings
  +-1.0 V open circuit.

One error in the first word at ss_n40C_1v71
  With code 13 at ``ss_n40C_1v71`` one bit of the first compared word was wrong, although the
  slicer input at its sampling instant was +283 mV. The word was sampled about 8 ns after the
  slicer clocks started, while the clock period was still settling from 979 ps towards 1000 ps
  (the interpolator's rail and bias settle after the bench clocks start at 2 ns). Code 29, the
  same phase on the other slicer pair, gave no error. The lane now compares words from 30 ns
  after the pattern starts. The start-up of the clock path is not yet understood.

Lane run time
  The first lane run did not finish within 25 minutes. ngspice used its default sparse solver
  with a 5 ps largest step, and the deserialiser of 46 standard cells (1216 transistors) took
  about 90% of the transient time. KLU, device bypass and a 20 ps largest step halve the run
  time, and the deserialiser's own flops and latches (548 transistors) cut its share about
  fourfold. The lane now costs about 8 CPU minutes at the typical corner.

Compatibility mode lost in parallel runs
  The lane runs its block decks in parallel from one folder, and each run rewrote
  ``.spiceinit`` just before it started. At ss_n40C_1v71 one rewrite emptied the file while
  another ngspice read it, so the pulse and aperture decks ran without its settings (no
  ``hsa`` mode), and h0 read 469.4 mV instead of 477.5 mV. The file is now replaced whole and only
  when it differs, and a run whose log lacks the ``hsa`` mode fails.
