Sernap receiver slice
=====================

Sernap is a 2 Gb/s NRZ receiver slice in SKY130 for 1.8 V ±5% and −40 to 105 °C. It receives a
differential signal from a host over a lossy board trace and package, equalises it in two
source-degenerated CTLE stages, slices it at half rate and delivers registered 16-bit words at
125 MHz. The clock is recovered at baud rate by a Mueller-Muller loop whose phase detector is
the pair of error slicers of the level-adaptation loop, so the slice has no edge samplers. The
data path has no FIFO, which keeps the latency from pad to word short. A phase interpolator of
32 steps per period, fed with 1 GHz quadrature clocks, places the sampling instant.

The slice is made of an analog top, ``sernap_rx`` (termination, bias, CTLE, four StrongARM
slicers with offset trims, a two-tap level DAC, the drawn clock path and a 1:8 deserialiser with
its clock divider), and the synthesisable logic ``sernap_logic``. The logic pairs the bytes into
words, calibrates the slicer offsets, adapts the error level, recovers the clock, trains the
detector's balance point, checks PRBS7 and keeps every trained code through idle.

Block diagram
-------------

::

    host TX -- channel --+-- rx_term -- ctle_stage -- ctle_stage --+-- slicer, data even  --+
    100 ohm, 1.0 Vppd    |   2 x 50 ohm   (cal pair)                +-- slicer, data odd   --+
                         |   VCM, vcm_fast   rx_bias (replica)      +-- slicer, error even --+-- deser --- data[7:0] --+
                         |                   level_dac, two taps ---+-- slicer, error odd  --+   /4 /2     err[7:0]   |
                         |                   level_e, level_o                                    clk250    clk125     v
    cki ckq ckib ckqb ---+-- pi_slice A -- clk_chain -- ck0 / ck0d                                        sernap_logic
    1 GHz quadrature         pi_slice B -- clk_chain -- ck180 / ck180d                                    8:16, PRBS7, calibration,
                             clk_couple, vddpi filter, all on vddclk                                      MM detector and loop,
                             ck_en0, ck_en180 retimed in deser                                            training, sequencer,
                                                                                                          idle, registers

The interpolator and clock buffers (``clock_path``) are drawn in Magic and simulated from the
capacitance extracted from their layout. Every other cell is an xschem schematic simulated with
junction areas and estimated wire loads, and the kit standard cells in the schematics (the
deserialiser's reset and enable flops, the level DAC's select inverters) are simulated as extracted
from the kit's own layouts.

Ports
-----

Analog top ``sernap_rx``:

=====================================  =======  ================================================================
port                                   dir      function
=====================================  =======  ================================================================
``inp``, ``inn``                       in       pads, after the channel's pad and ESD capacitance
``cki``, ``ckq``, ``ckib``, ``ckqb``   in       1 GHz quadrature clocks, rail to rail
``iref``                               in       20 uA reference current into the slice
``vdd``                                supply   analog, slicers, level DAC and deserialiser
``vddclk``                             supply   interpolator and clock buffers
``vss``                                supply   ground
``pi_sel[1:0]``                        in       interpolator inputs: even input I (0) or IB (1), odd input Q (0)
                                                or QB (1), retimed on ``ck0d`` with their complements made there
``pi_therm[7:0]``                      in       interpolator units on the odd input, thermometer, retimed alike
``level_e[6:0]``, ``level_o[6:0]``     in       levels of the even and odd error slicers
``trim_de`` .. ``trim_eo`` [5:0]       in       slicer offset trims, sign and magnitude, bit 5 set is negative
``pd``                                 in       CTLE power-down, 1 opens the CTLE drain switches
``cal``                                in       CTLE calibration pair, slicers see zero differential
``ck_en``                              in       slicer clock enable, retimed for each slicer clock
``vcm_fast``                           in       fast charge of the board capacitors' common mode
``rst_n``                              in       chip reset, asynchronous, holds the clock divider
``data[7:0]``, ``err[7:0]``            out      data and error bytes, bit 0 earliest, centred on ``clk250`` rising
``clk250``, ``clk125``                 out      byte and word clocks, rising edges aligned
=====================================  =======  ================================================================

``iref`` must lie between 20 and 22 uA, because the interpolator's starved slew stages take their
current from it. At ss_n40C_1v71 at 20 uA the settled step from code 23 to code 24, which the
decoder reaches with the selects of 23, is 10.18 ps against its 10 ps row (``pi_settle`` of
``signoff/sernap.toml``, clean-clone CI of 7da98cf), and 11.15 ps at 22 uA (the same deck, outside
CI). At 20 and 22 uA the ``pi`` deck's steps stay between 10 and 55 ps and rise at every code, and
both slicer clocks stay high and low for at least 450 ps (``pi`` of ``signoff/clock_path.toml``,
clock path extracted, biased and driven as in ``sernap_rx``; 22 uA on the tree of 5f12f1c). At
18 uA, on the tree of c09dc0c with the chain's input NMOS at 2 um, the ``pi`` deck read 8.8 ps
for the step from code 23 to code 24 there and 9.6 ps from code 7 to code 8, below their 10 ps
row, so an untrimmed reference is not enough. At ff_n40C_1v89 only 20 uA was run on this clock
path.

Logic ``sernap_logic``:

=====================================  =======  ================================================================
port                                   dir      function
=====================================  =======  ================================================================
``clk125``, ``clk250``                 in       word and byte clocks from ``sernap_rx``
``rst_n``                              in       chip reset, asynchronous
``data[7:0]``, ``err[7:0]``            in       bytes from ``sernap_rx``
``addr[3:0]``, ``wdata[15:0]``         in       register address and write data, synchronous to ``clk125``
``we``                                 in       register write, sampled on the ``clk125`` rising edge
``rdata[15:0]``                        out      read data of the address of the previous ``clk125`` edge
``data_word[15:0]``                    out      received word, bit 0 earliest
``pi_sel``, ``pi_therm``               out      interpolator input selects and units, to ``sernap_rx``
``pi_sel_b``, ``pi_therm_b``           out      their complements, left open, because ``sernap_rx`` makes its
                                                own from one flop a control
``level_e``, ``level_o``               out      error slicer levels, to ``sernap_rx``
``trim_de`` .. ``trim_eo``             out      slicer trims, to ``sernap_rx``
``pd``, ``cal``                        out      CTLE power-down and calibration pair, to ``sernap_rx``
``ck_en``, ``vcm_fast``                out      slicer clock enable and fast charge, to ``sernap_rx``
=====================================  =======  ================================================================

Every output of the logic is driven by a flop. ``rst_n`` must not be driven by the logic,
because it holds the clock divider that makes ``clk125``.

Registers
---------

The register bus runs on ``clk125``. A write takes effect on the rising edge at which ``we`` is
high, and ``rdata`` shows the register addressed on the previous rising edge. Addresses 13 to 15
read 0.

=======  ================  ======  ======  ===========================================================
addr     register          bits    access  function
=======  ================  ======  ======  ===========================================================
0        ``CTRL``          7:0     rw      controls, below
1        ``STATUS``        11:0    r       status, below
2        ``PI_CODE``       4:0     r, w    interpolator code applied, written as a target with
                                           ``force_pi``
3        ``LEVEL``         6:0     r, w    common level L of the error slicers, written with
                                           ``force_level``
4        ``PHASE_OFFSET``  4:0     r, w    balance shift n, signed, written with ``force_level``
4        ``PHASE_OFFSET``  14:8    r       best margin of the last training, in level codes
5 .. 8   ``TRIM_DE`` ..    5:0     r, w    trims of de, do, ee and eo, sign and magnitude, written with
         ``TRIM_EO``                       ``force_trim``
9        ``LOOP``          7:0     rw      kp in 3:0 and ki in 7:4, as shifts, reset 4 and 5
10       ``FREQ``          15:0    r       held frequency, integrator averaged in run, signed
11       ``ERRORS``        15:0    r       bit errors counted in run, saturating
12       ``WORDS``         15:0    r       words checked in run, saturating
=======  ================  ======  ======  ===========================================================

=====  ===============  ======================================================================
bit    ``CTRL``         function
=====  ===============  ======================================================================
0      ``enable``       runs the bring-up sequence, and clearing it returns the lane to off
1      ``idle``         idle with every code kept while set, wake when cleared
2      ``cal_start``    the sequence calibrates the slicer offsets
3      ``cdr_enable``   the sequence acquires and trains, and the loop runs
4      ``force_pi``     the code walks to the ``PI_CODE`` target
5      ``force_level``  L and n come from the registers, and training is skipped
6      ``force_trim``   the trims come from the registers, and calibration is skipped
7      ``clear``        clears the checker counters and the sticky flags, reads 0
=====  ===============  ======================================================================

=======  ================  ===================================================================
bits     ``STATUS``        function
=======  ================  ===================================================================
3:0      ``state``         sequencer state, see Operating modes
4        ``locked``        acquisition found lock, cleared when the sequence restarts
8:5      ``cal_fail``      slicers de, do, ee and eo (bit 5 is de) whose count of ones never
                           crossed half over the trim range
9        ``level_at_end``  L was held against code 0 or 127 for 64 words in a row
10       ``phase_fail``    the best margin of the last training is below 3 level codes
11       ``timeout``       a step of the sequence ended on its time-out
=======  ================  ===================================================================

Operating modes
---------------

Reset
~~~~~

``rst_n`` clears every flop of the logic asynchronously, so the outputs are known while
``clk125`` is stopped. In reset the interpolator is at code 0 (inputs I and Q, no unit on Q),
``pd`` and ``ck_en`` are 1, and the levels, trims, ``cal`` and ``vcm_fast`` are 0. The clock path
therefore runs, and the divider starts ``clk250`` and ``clk125`` before the logic leaves reset.
The release of ``rst_n`` reaches the logic through two flops on ``clk125``.

Bring-up sequence
~~~~~~~~~~~~~~~~~

Setting ``CTRL.enable`` starts the sequence. Each step ends on its own condition or on its
time-out, which sets ``STATUS.timeout`` and hands over to the next step, so the lane always
reaches run.

=====  ===========  ============================================  ==============================
state  name         action                                        ends on, time-out in words
=====  ===========  ============================================  ==============================
0      off          ``pd`` set, loops held                        ``enable``
1      settle       ``vcm_fast`` set, CTLE on                     15625 words (125 us)
2      calibrate    ``cal`` set, both levels at code 0            search done, 8192
3      acquire      loop and level adaptation run                 lock, 8192
4      train        balance shift trained                         training done, 16384
5      sync         checker seeds from the received data          4 words agree, 1024
6      run          checker counts, loops track                   ``idle`` set
7      idle         slicer clocks stopped, CTLE off, codes kept   ``idle`` cleared
8      wake         slicer clocks and CTLE on, frozen words,      24 words, then sync
                    then acquisition at raised gain
=====  ===========  ============================================  ==============================

Settling holds ``vcm_fast`` while the board capacitors charge to the receiver's common mode. The
settle time must cover five time constants of that charge (row ``fast_charge``).

Calibration asserts ``cal``, so the CTLE's calibration pair takes its tail current and the
slicers see zero differential while the host keeps sending. All four trims step together from
−31 to +31, and at each code the logic counts the ones of each slicer over 64 words. A slicer's
trim is the middle of the first run of codes whose count lies between a quarter and three
quarters. A slicer whose count never crosses half sets its ``cal_fail`` bit. The error slicers
are calibrated with both levels at code 0. The step is skipped without ``cal_start`` or with
``force_trim``.

Acquisition runs the Mueller-Muller loop and the sign-sign adaptation of the common level L.
The even error slicer runs at L + δ and votes on the data pattern 0, 1, 1, the odd one runs at
L − δ and votes on 1, 1, 0, and the loop settles where h−1 − h1 equals δ = n·L/64. A
second-order loop drives a phase accumulator with 16 fraction bits, whose integer part is the
interpolator code, and the code moves by at most one step a word. The loop is pipelined for the
125 MHz word clock, with a latency of 9 words from a decision to the applied code. Lock is declared when two
64-word windows in a row each hold a sum of phase votes within ±24 and a sum of level signs within
±64, after at least 128 words.

Phase training moves the balance shift n, because an offset added to the code would be cancelled
by the loop. It centres the lock on the eye's contour at three quarters of its opening. For each
candidate n the loop settles, then the votes and the level adaptation are held while the
accumulator advances by the measured frequency, from the mean of the codes that the loop used over
its last 256 settling words. A bisection of both taps finds the vertical opening V at the lock,
both taps go to 3V/4, and the code is stepped away from the lock on the early and the late side in
turn until a sample of a 1 falls below 3V/4. The late reach less the early reach drives a bisection
of n.
``phase_fail`` is set when V is below 3 level codes. The step is skipped with ``force_level``.

In sync the PRBS7 checker seeds itself from the received data, and in run it counts words and
bit errors in ``WORDS`` and ``ERRORS`` while the loop and the level keep tracking.

Idle and wake
~~~~~~~~~~~~~

Setting ``CTRL.idle`` in run enters idle once the held frequency has averaged the loop integrator
for 8192 run words. Idle retimes ``ck_en`` low, which stops both slicer clocks without a runt, and
raises ``pd``, which opens the CTLE drain switches. Bias, common mode, level DAC, clock path and
logic keep running, and the interpolator code, levels, balance shift and trims are kept. From
``ck_en`` falling until 8 words after it rises, the phase votes, the level adaptation and the
checker counters are frozen, because the SR latches of the stopped slicers hold stale decisions
that the deserialiser keeps delivering. While idle, the phase accumulator advances by the held
frequency (``FREQ``), so that the sampling point follows a host whose frequency is offset.
``FREQ`` holds the loop integrator averaged over 64 words until run, and in run the integrator
averaged with a time constant of 2048 words. The 8192 words are four time constants, because a
64-word average follows the interpolator's uneven steps around each turn of the code and lay up
to 83 ppm off the host on the corner models.

Clearing ``CTRL.idle`` wakes the lane (state 8). The CTLE and the slicer clocks restart, the 8
frozen words pass, acquisition runs at 1.5 times the proportional gain for 16 words (8 of them
voting), and the sequence returns through sync, where the checker resynchronises from the received
data, to run. The specification's wake row counts the words from ``ck_en`` rising to a
resynchronised, error-free checker after 10 us of idle with the host offset by ±200 ppm.

Forced codes
~~~~~~~~~~~~

The three force bits hand one group of codes to the host.

* With ``force_pi`` a write to ``PI_CODE`` sets a target, which the code walks to by one step a
  word the short way round. On release the loop starts from the present code with its fraction
  cleared.
* With ``force_level`` the host writes ``LEVEL`` and ``PHASE_OFFSET``, and training is skipped. A
  new n moves only the balance point, which the loop follows at its own rate.
* With ``force_trim`` the host writes the four trims, and calibration is skipped.

``clear`` never moves the interpolator code.

Performance
-----------

Each figure below is marked by what its bench simulated:

* extracted: the clock path from the capacitance extracted from its layout, every other cell from
  its schematic,
* schematic: the xschem schematics of the cells, with junction areas and wire estimates, and the
  kit standard cells that they instance extracted from the kit's layouts,
* model: the bit-by-bit model of the lane, built at each corner from block simulations of the
  same run, or the analytic supply-induced jitter model,
* model against extracted: an agreement figure between the two,
* setting: a figure that the bench sets and reports, such as the bit rate,
* channel model, .ac: the loss of the channel model at Nyquist, from its own AC run,
* RTL: ``sernap_logic`` in Icarus, with its loops closed around the model,
* routed: ``sernap_logic`` after the OpenROAD flow on sky130hd.

.. include:: datasheet_tables.rst
   :start-after: .. part: run
   :end-before: .. end: run

Specification rows
~~~~~~~~~~~~~~~~~~

The table gives every row of the specification at each corner at which it is specified. A
stretch row gates nothing. A row with no figure stands as not met, with its reason from the
project's pending list.

.. include:: datasheet_tables.rst
   :start-after: .. part: rows
   :end-before: .. end: rows

The 0 of ``training_flags`` holds for the word at which the ``model`` bench writes ``enable``.
That is its first bus write, taken on the fifth rising edge of ``clk125`` after ``rst_n`` rises.
Because the level dither runs from reset, acquisition can end on its time-out with ``timeout``
set when ``enable`` is written at other words, and the lane still reaches ``run``.

Design rows
~~~~~~~~~~~

The project holds the blocks and the training to rows of its own.

.. include:: datasheet_tables.rst
   :start-after: .. part: project
   :end-before: .. end: project

The row ``level_headroom`` divides the level at code 127, the level DAC schematic's full scale
referred to the slicer input by the lane's ``model_dac`` and ``model_levels`` decks, by the main
cursor h0 of the lane's own front-end pulse run at the same corner.

Lane at every corner
~~~~~~~~~~~~~~~~~~~~

The ``lane`` bench trains ``sernap_logic`` on the model of its corner and then carries PRBS7
through the channel and the transistor lane with the trained interpolator code, levels and
trims. Every word after the pattern has settled is compared bit for bit. The eye is measured at
the data slicer inputs, and the margins run from the sampling instant (slicer clock plus
aperture) to each edge of the eye. A run of a few hundred bits proves no low error rate, because
ngspice's devices are silent in transient.

.. include:: datasheet_tables.rst
   :start-after: .. part: lane
   :end-before: .. end: lane

.. figure:: eye_ss_n40C.png

   Eye at the data slicer inputs at ss_n40C_1v71, ``lane`` bench, clock path extracted, from
   the CI run named in its title.

Model and training
~~~~~~~~~~~~~~~~~~

The ``model`` bench trains the logic on the model three times, at 0, +200 and −200 ppm from
different start phases. After each training the checker compares the received words in run.

.. include:: datasheet_tables.rst
   :start-after: .. part: training
   :end-before: .. end: training

.. figure:: training_tt.png

   A training run of the logic on the model at tt_27C_1v80, from the CI run named in its title.

Supply-induced jitter
~~~~~~~~~~~~~~~~~~~~~

The ``psij`` bench runs the extracted clock path with 50 mVpp of 243 MHz ripple on ``vddclk``
and times the slicer clock edges. The analytic model predicts the same jitter from DC sweeps of
the stages.

.. figure:: psij_ss_n40C.png

   Edge-time error of ``ck0`` at ss_n40C_1v71 against the analytic model, clock path extracted,
   from the CI run named in its title.

Error-rate estimate
-------------------

The error rate is estimated on the model, at each data slicer's trained sampling instant and
threshold. Each bit of one pattern period contributes Q(margin/σ), averaged over a dual-Dirac
jitter at ±DJ/2 convolved with a Gaussian random jitter. σ is the root sum square of the slicer
noise (the slicer's noise deck) and the front-end noise (a ``.noise`` run of the front end at
the slicer inputs). DJ is the analytic model's peak-to-peak supply-induced jitter of the clock
path at the corner under 50 mVpp of ripple at 243 MHz. The random jitter is assumed, not
simulated. The estimate shows how far the eye lies from this noise and jitter, and it is not
a measured rate.

.. include:: datasheet_tables.rst
   :start-after: .. part: model
   :end-before: .. end: model

.. figure:: bathtub_ss_n40C.png

   Estimated error rate of both data slicers against sampling phase and threshold about the
   trained point, model at ss_n40C_1v71 (``bench/plot_bathtub.py`` on the ``model`` bench's
   ``link.json``), from the run named in its title.

Energy
------

The lane energy is the energy drawn from ``vdd`` and ``vddclk`` over the compared words of the
``lane`` bench, divided by the bits sent in that time. The bench transmitter and the four 1 GHz
clock sources lie outside the slice and are excluded. The power is the energy at 2 Gb/s.

.. include:: datasheet_tables.rst
   :start-after: .. part: energy
   :end-before: .. end: energy

Latency
-------

Latency runs from the leading crossing of a word's first bit at the pads to the registered
16-bit word. The ``lane`` bench measures the transistor part, from the pads to the ``clk250``
edge that delivers the word's first byte, and the 8:16 stage adds its own ``clk250`` cycles of
8 UI each, from its Icarus test.

.. include:: datasheet_tables.rst
   :start-after: .. part: latency
   :end-before: .. end: latency

Wake
----

The wake figure comes from the ``model`` bench, which runs ``sernap_logic`` in Icarus through
idle and wake on the model of each corner.

.. include:: datasheet_tables.rst
   :start-after: .. part: wake
   :end-before: .. end: wake

The held frequency error is the largest difference between the frequency that the logic held
and the host's offset over the 32 wakes. The wake count runs from the rise of ``ck_en`` to a
resynchronised, error-free checker at the alignment it had before idle, and a slip counts as
256 words. On transistors the ``lane`` bench idles the slice for 100 ns from 29 ns after the pattern
starts, in a transient of its own, and compares the words after the frozen ones (see the lane table).

.. figure:: wake_tt.png

   Sampling point after the four wakes from an idle of 1250 words at tt_27C_1v80, model with the
   RTL in Icarus (``bench/plot_wake.py`` on the ``model`` bench's ``wake.json``), from the CI run
   named in its title.

Sign-off
--------

``signoff run --release`` was run once on both configurations of f207a0d, outside CI and after
its clean-clone CI. ``signoff/sernap.toml`` ended SIGNOFF PASS, with 60 of 60 rows met and both
planted faults caught. ``signoff/clock_path.toml`` ended SIGNOFF FAIL, because the release bars
take no open row and ``mix_fall_lead`` is open (2.6 ps at ss_n40C_1v71 and 9.0 ps at ss_105C_1v71
against at least 30 ps). In the clean-clone CI of the
same commit ``sernap.toml`` ended SIGNOFF PASS and ``clock_path.toml`` SIGNOFF OPEN.

Open items
----------

Besides the rows above that are not met, these items are open.

.. include:: datasheet_tables.rst
   :start-after: .. part: open
   :end-before: .. end: open
