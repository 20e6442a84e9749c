Logic
=====

``sernap_logic`` is the synchronous SystemVerilog block behind the deserialiser. It runs on
``clk125``, pairs the deserialiser bytes into 16-bit words, and closes every loop of the lane:
offset calibration of the four slicers, the level of the error slicers, the baud-rate
Mueller-Muller clock recovery that drives the interpolator, the training of its balance point
and a PRBS7 checker. A sequencer brings the lane up after reset and takes it in and out of idle,
and a register bus on ``clk125`` gives the host its controls and status.

=======================  ===============================  ==========================================
module                   file                             function
=======================  ===============================  ==========================================
``sernap_logic``         ``rtl/sernap_logic.sv``          reset release, registers, wiring
``sernap_deser16``       ``rtl/sernap_deser16.sv``        8:16 stage
``sernap_sequencer``     ``rtl/sernap_sequencer.sv``      bring-up states, time-outs, lock
``sernap_offset_cal``    ``rtl/sernap_offset_cal.sv``     trim search with the calibration pair
``sernap_mm_detector``   ``rtl/sernap_mm_detector.sv``    phase votes, level errors, margin counts
``sernap_level``         ``rtl/sernap_level.sv``          level LMS and the two level taps
``sernap_cdr_loop``      ``rtl/sernap_cdr_loop.sv``       second-order loop, phase accumulator
``sernap_phase_train``   ``rtl/sernap_phase_train.sv``    training of the balance shift
``sernap_pi_decoder``    ``rtl/sernap_pi_decoder.sv``     interpolator controls, both polarities
``sernap_prbs_check``    ``rtl/sernap_prbs_check.sv``     PRBS7 checker and counters
=======================  ===============================  ==========================================

Ports
-----

====================================  =====  ==================================================
port                                  dir    meaning
====================================  =====  ==================================================
``clk125``, ``clk250``                in     word and byte clocks, rising edges aligned
``rst_n``                             in     chip reset, asynchronous
``data[7:0]``, ``err[7:0]``           in     deserialiser bytes, bit 0 earliest
``addr[3:0]``, ``wdata[15:0]``        in     register address and write data
``we``                                in     register write, sampled on ``clk125``
``rdata[15:0]``                       out    register read data
``data_word[15:0]``                   out    received word, bit 0 earliest
``pi_sel[1:0]``, ``pi_sel_b[1:0]``    out    interpolator input selects and complements
``pi_therm[7:0]``, ``pi_therm_b``     out    units on the odd input and complement
``level_e[6:0]``, ``level_o[6:0]``    out    levels of the even and odd error slicers
``trim_de`` to ``trim_eo`` [5:0]      out    trims, sign-magnitude, bit 5 set is negative
``pd``, ``cal``                       out    CTLE power-down, CTLE calibration pair
``ck_en``, ``vcm_fast``               out    slicer clock enable, VCM fast charge
====================================  =====  ==================================================

Every output is driven by a flop.

Reset
-----

``rst_n`` clears every flop asynchronously, so the outputs are known even while ``clk125`` is
stopped. Its release is passed through two flops on ``clk125``, and all other ``clk125`` flops,
the word register of the 8:16 stage included, are reset by the released signal. The byte
register on ``clk250`` has its own release through two flops on ``clk250``, because a release
from ``clk125`` would leave it a recovery check of half a word.

====================================  ==========================================================
output                                value in reset
====================================  ==========================================================
``pi_sel``, ``pi_sel_b``              ``00``, ``11`` (I and Q)
``pi_therm``, ``pi_therm_b``          ``00``, ``ff`` (code 0, no unit on Q)
``level_e``, ``level_o``, trims       0
``pd``, ``ck_en``                     1
``cal``, ``vcm_fast``                 0
``rdata``, ``data_word``              0
====================================  ==========================================================

Register bus
------------

A write takes effect on the ``clk125`` rising edge at which ``we`` is high. ``rdata`` is
registered, so it shows the register addressed on the previous rising edge. Addresses 13 to 15
read 0.

=======  ================  ======  ======  ====================================================
addr     register          bits    access  meaning
=======  ================  ======  ======  ====================================================
0        ``CTRL``          7:0     rw      controls, below
1        ``STATUS``        11:0    r       status, below
2        ``PI_CODE``       4:0     r, w    interpolator code applied; written only with
                                           ``force_pi``, as a target
3        ``LEVEL``         6:0     r, w    common level L; written only with ``force_level``
4        ``PHASE_OFFSET``  4:0     r, w    balance shift n, signed; written only with
                                           ``force_level``
4        ``PHASE_OFFSET``  14:8    r       vertical opening V at the trained n, level codes
5 .. 8   ``TRIM_DE`` ..    5:0     r, w    trims of de, do, ee, eo, sign-magnitude; written
         ``TRIM_EO``                       only with ``force_trim``
9        ``LOOP``          7:0     rw      kp in 3:0, ki in 7:4, reset 3 and 4
10       ``FREQ``          15:0    r       held frequency, signed, below
11       ``ERRORS``        15:0    r       bit errors counted in run, saturating
12       ``WORDS``         15:0    r       words checked in run, saturating
=======  ================  ======  ======  ====================================================

=====  ===============  ========================================================================
bit    ``CTRL``         meaning
=====  ===============  ========================================================================
0      ``enable``       runs the bring-up sequence; clearing it returns the sequencer to off
1      ``idle``         in ``run``, stops the slicer clocks and the CTLE until it is cleared
2      ``cal_start``    the sequence calibrates the slicer offsets
3      ``cdr_enable``   the sequence acquires and trains, and the loop runs
4      ``force_pi``     the code walks to ``PI_CODE`` writes
5      ``force_level``  L and n come from the registers, and training is skipped
6      ``force_trim``   trims come from the registers, and calibration is skipped
7      ``clear``        clears the counters and the sticky flags; reads 0
=====  ===============  ========================================================================

=======  ================  =====================================================================
bits     ``STATUS``        meaning
=======  ================  =====================================================================
3:0      ``state``         sequencer state, below
4        ``locked``        acquisition found lock; cleared when the sequence restarts
8:5      ``cal_fail``      slicers de, do, ee, eo (bit 5 is de) whose ones count never crossed
                           half over the trim range
9        ``level_at_end``  L was pushed against code 0 or 127 for 64 words in a row
10       ``phase_fail``    V at the trained n is below 3 level codes
11       ``timeout``       a step ended on its time-out
=======  ================  =====================================================================

Sequencer
---------

Setting ``enable`` starts the sequence from ``settle``. A step that reaches its time-out sets
``timeout`` and hands over to the next step, so the lane always ends in ``run``.

=====  ===========  ===========================================  ==============================
state  name         action                                       leaves on, time-out in words
=====  ===========  ===========================================  ==============================
0      off          ``pd`` set, loops held                       ``enable``
1      settle       ``vcm_fast`` set, CTLE on                    15625 words (125 us)
2      calibrate    ``cal`` set, both levels at code 0           search done, 8192
3      acquire      loop and level LMS run                       lock, 8192
4      train        balance shift trained                        training done, 16384
5      sync         checker seeds from the received data         4 words agree, 1024
6      run          checker counts, loops track                  ``idle``, ``enable`` cleared
7      idle         ``ck_en`` low, ``pd`` set, loops held         ``idle`` cleared
8      wake         frozen, then acquisition at raised gain      24 words
=====  ===========  ===========================================  ==============================

``calibrate`` is skipped without ``cal_start`` or with ``force_trim``, ``acquire`` and ``train``
without ``cdr_enable``, and ``train`` with ``force_level``. The settle length is the parameter
``SETTLE_WORDS``. It covers five time constants of the board capacitors' common-mode charge only
if the fast charge reaches 25 us, and it must rise to 26875 words (215 us) with the 43 us that
the first front end gives.

Acquisition is locked when two 64-word windows in a row each hold a sum of phase votes within
±24 and a sum of level signs within ±64, and at least 128 words have passed. The level dither
runs from reset, so on an open eye lock is found only for some of the words at which ``enable``
can be written. Otherwise acquisition ends on its time-out with ``timeout`` set, and the lane
still reaches ``run``.

Offset calibration
------------------

With ``cal`` set the CTLE's calibration pair takes the tail current, so the slicers see zero
differential while the host keeps sending. All four trims step together from -31 to +31. At each
code the logic waits 8 words for the pipeline and counts the ones of each slicer over 64 words
(512 decisions). The error slicers are calibrated with both levels at code 0.

For each slicer the result is the middle of the first run of codes whose count lies between a
quarter and three quarters of 512. Data that leaks through the calibration pair flattens the
count near half over a few codes, and the middle of that run is the offset. A count that jumps
across half between two codes with no code in the band gives the code of the pair nearer to
half. A slicer whose count never crosses half sets its ``cal_fail`` bit and keeps the end code
on the side of its offset. The ones of a word are counted in the word after it, and each code's
count is compared with half and with the codes before it in the first two flush words of the
next code. The search takes 63 × 72 + 3 = 4539 words.

Phase detector and level
------------------------

An error decision is +1 when the sample lies above its slicer's level. Only samples with data
d[k] = 1 are used. The even error slicer runs at L + δ and the odd one at L - δ.

=================  ==============  ============================================
data d[k-1..k+1]   slicer          late vote
=================  ==============  ============================================
0, 1, 1            even (k even)   +1 when the error decision is 1, else -1
1, 1, 0            odd (k odd)     -1 when the error decision is 1, else +1
=================  ==============  ============================================

The votes of one word are summed, the last odd bit of a word closing with the first bit of the
next. The 16 votes, the 16 level signs and the 16 below counts are each added in four groups of
four into registered partial sums in the first word after the word register, and the four partial
sums into their totals in the second, so the detector's outputs lag ``data_word`` by two words.
The detector also gives the vote total negated and three times negated, which the loop's
proportional step takes without an adder of its own. The loop locks where h-1 - h1 equals δ. δ is n·L/64 rounded, so one step of n is the same
fraction of the pulse at every corner, and n runs from -16 to 15.

L is adapted by sign-sign LMS on every d = 1 sample of both error slicers, with 5 fraction bits,
so eight agreeing samples move it by a quarter code. Calibration holds both taps at 0, and the
training holds both at its probe level. Otherwise ``level_e`` is L + δ + w and ``level_o`` is
L - δ + w, clamped to 0 and 127, where w is a common dither.

The samples of one vote pattern fall into groups set by the bits beyond k ± 1, which lie 2·h2
apart for the second post-cursor. While the tap sits between two groups, the votes go each way
equally often, so a bare sign detector has no slope wherever the magnitude of h-1 - h1 - δ is
below h2. The dither sweeps both taps across such a split, and the mean vote then follows the mean
of the pattern's samples. The dither is w = round(3·r·L/256), where r steps through the odd
numbers from -31 to 31 and back, one step every second word, so w spans ±0.36 L and averages to
zero over its 128 words. Being common to both taps, it moves the even and odd votes in opposite
directions and leaves the balance point at h-1 - h1 = δ.

The products n·L and r·L are formed on magnitudes in five registered steps and the clamped
tap levels in a sixth, so a new L reaches the taps six words after it moves. The ramp is read
from a count six words ahead of the sweep, so a tap load keeps the dither of its own word.

A change of a level code kicks the other tap by up to 44 mV for one or two sampling instants,
and a one-code step settles in about 5 ns of the 8 ns word, so the error decisions of the word
after any change of ``level_e`` or ``level_o`` are not used. The change is delayed by
``TAP_WORDS`` (4) words, the latency from the level outputs through the slicers, the
deserialiser and the 8:16 register, and it blanks the votes, the level errors and the margin
count of the error word that it spoiled, together with the odd vote that closes that word in the
next one. In tracking the taps are loaded only on every second word, with the dither step and the
LMS result together, so every second word votes. The word is blanked only when a tap moved, so
calibration and training, which hold their taps, lose nothing.

A fourth-bit filter with static taps (votes on 1,0,1,1 and 1,1,1,0) would also remove the dead
zone without a tap change, but it halves the vote patterns as well, and an earlier filter moved
the balance on the eye at the limit (see ``doc/failures.rst``). The dither keeps the detector that
the limit eyes were tuned on, at the cost of a slower sweep.

Clock recovery loop
-------------------

The phase accumulator has 5 integer and 16 fraction bits, and its integer part is the code. One
integrator LSB is 0.06 ppm. With v the sum of late votes of a word, each word

* the proportional step is -v·2^(16-kp) LSB, limited to ±55295 LSB (one code less one LSB and
  10240 LSB),
* the integrator adds -v·2^(10-ki) LSB and stops at ±5120 LSB (about 305 ppm),
* the accumulator adds the rate and the proportional step. The rate is the integrator, or, while
  the integrator is held in training and after a wake, ``FREQ`` plus the training's drift, each
  limited to ±5120 LSB.

The rate stays within ±10240 LSB, so the sum of the two terms is always less than one code and
the code moves at most one step a word without a limit on the sum.

The loop is pipelined so that no path needs more than one word at ss_100C_1v60 with the 5%
derate. Counted from the word in which a decision reaches ``data_word``:

=====  ============================  =============================================================
word   block                         registered
=====  ============================  =============================================================
1      detector                      partial sums of four votes, four level signs and four below
                                     counts each
2      detector                      totals: votes, negated votes and three times, level error,
                                     below count
3      loop                          proportional step shifted by kp, raised and saturated; integral
                                     step; rate; the two addends of the accumulator
4      loop                          accumulator plus rate plus step, as one carry-save row and one
                                     carry-propagate add; integrator; ``PI_CODE``'s walk target
                                     from the same sum
5      decoder                       applied code, selects and thermometer
=====  ============================  =============================================================

The addends are chosen in word 3. Outside a hold they are the rate and the proportional step, in
a hold the held rate and a part of what the hold owes, and for a training nudge nothing and
exactly one code. The loop latency is 9 words, five in the logic and four in the lane and the
deserialiser as the link model holds them. The integrator's contribution reaches
the accumulator a word after the proportional step.

With the reset gains (kp = 3, ki = 4) a vote moves the phase by 1/8 code and the frequency by
64 LSB (3.8 ppm). Only every second word votes, and a voting word typically carries two votes,
so the phase moves by about 1/8 code a word on average from the proportional term. Over the
9-word latency that is 1.13 steps, below the 2-step bound. 200 ppm needs an integrator of 3355
LSB.

``FREQ`` is the held frequency. Until ``run`` it is the integrator averaged over 64 words, and
from ``run`` on the integrator averaged with a time constant of 2048 words. While the votes are
held in idle, the accumulator advances by ``FREQ`` alone. While the balance shift is trained the
integrator is held and ``FREQ`` plus the training's measured drift stands in for it, so a
training offset whose balance point is out of reach cannot wind the integrator up.

The long average is needed because the integrator follows more than the host's offset. The
interpolator's steps on the corner models range from 19.5 to 46.7 ps, so at 200 ppm the rate in
codes a word that holds the phase changes by up to a factor of two around a turn of the code
(625 words), and the lock point wanders slowly where the detector has little slope. On the
ss_n40C_1v71 and tt_27C_1v80 models at 200 ppm, over about 48000 words of ``run``, the 64-word
average of the integrator lay up to 83 ppm from the host's offset, a 1024-word time constant up to
16 ppm and 2048 words up to 8 ppm.

``FREQ`` is registered after its choice between the two averages, and the step of the long
average is registered a word ahead of its update, so the average runs on the integrator of the
word before.

A host write to ``PI_CODE`` with ``force_pi`` set is a target. The code walks to it by one step
a word, the short way round, and upward for a half turn. Until ``force_pi`` is set the target
follows the code that the loop reaches on each edge, so the walk starts from the present code
even when the loop steps in the word of the write. While ``force_pi`` is set the fraction stays
cleared, so releasing it hands the loop the present code. ``clear`` never touches the loop.

Interpolator decoder
--------------------

Code c = 8q + f uses the inputs (I,Q), (IB,Q), (IB,QB) and (I,QB) for q = 0 to 3, and puts f
units (q even) or 8 - f units (q odd) on the odd input. The decoder follows the loop's code by
one step a word. A select may change only while its input carries no unit, that is at codes
0, 8, 16 and 24, so a step that leaves such a code toward a quadrant that needs the other select
first spends one word flipping it. The applied code therefore lags by at most one word at a
quadrant boundary. Both neighbours of the applied code, with their units and the select
flips they would need, are decoded beside the comparison with the loop's code, which then only
picks one of them. ``pi_sel_b`` and ``pi_therm_b`` come from their own flops and are left open
in ``sernap_rx``, which retimes ``pi_sel`` and ``pi_therm`` on ``ck0d`` and makes the complements
itself (``doc/clock_path.rst``, Code steps). The decoder changes one control a word, so the
controls may reach ``sernap_rx`` at any instant of the word.

Balance shift training
----------------------

The Mueller-Muller balance point is not the eye centre, and an offset added to the code would be
cancelled by the loop, so training moves the balance instead. It centres the lock on the eye's
contour at three quarters of its opening and finds n by bisection on the side to which the lock
leans.

Training first measures the frequency. The 64-word average of the integrator that acquisition
leaves can lie 90 ppm off (synthetic eyes, 0 ppm), and with the integrator held the lock then
leans away from its balance point by as much as the detector needs to make up the difference.
For the first 2048 words the loop holds its lock on the average and its proportional term, and
the mean proportional step over that window is kept as a drift. For the rest of training the
loop runs on the average plus the drift, and as training ends the integrator is loaded with
their sum. A window of 128 words gave drifts up to 770 LSB a word off, because the lock wanders
by a code or two.

Each pass then takes one candidate n. The loop and the LMS settle for 512 words at that n,
because a jump of n can move the lock by 0.4 UI and the detector pulls weakly where h-1 - h1 is
shallow. The votes and the LMS are then held, and the accumulator advances by the average plus
the drift. As the hold starts, the accumulator is moved to the mean of the middles of the codes
that the loop used over the last 256 settling words. The mean of the accumulator itself is not
used, because a lock that hovers at a code boundary spends most of its words in one code while
the accumulator's mean sits on the boundary, and the floor of that mean then held the lock a code
below the point the loop sampled at. Each word's middle is registered before it is summed, so
the window's last word is left out of the mean. A
bisection of both taps finds the vertical opening V at the lock, the highest level with no
d = 1 sample below it, each probe waiting 8 words and counting over 16 (two PRBS7 periods). With
both taps at 3V/4, the code is stepped one code further out from the lock each round, on the
early and on the late side in turn, and each side stops at the first code where a d = 1 sample
falls below 3V/4. The walk between probes moves one code a word. A step moves the code by exactly
one, and the advance that it skips is added in the following words, so a walk of 30 steps at
200 ppm does not leave the lock 1.5 codes behind. Taking the sides in turn, and the first side
alternating from pass to pass, keeps a drift of the lock from favouring either side. The two
reaches are counted in codes, up to 15 a side.

The late reach less the early reach is the lock's asymmetry. A larger n moves the lock later, so
a positive asymmetry raises the next candidate and a negative one lowers it, bisecting n between
-16 and 15. Training ends on a zero asymmetry, on an empty interval or after six passes, and n
takes the candidate of the smallest asymmetry, the one tried last on a tie, after a final 256
words of settling with L + δ and L - δ restored. A candidate whose phase votes over its last 32
settling words sum beyond ±24 is still slipping. It skips the probes and counts as leaning
toward zero, with the largest asymmetry. ``phase_fail`` is set when V of the chosen n is below 3
level codes, which is at least 10 mV at the slicer input for every level LSB of 4 mV and above.
The comparisons of both bisections and the walk's target are registered, so a walk out waits
one word before its first step and a return waits three words at the lock before the next
candidate is chosen.

The contour is taken on V and not on L, because an eye at the limit has an inner opening far
below L, and the sign of the asymmetry is monotonic in n only where h-1 - h1 rises with phase
through the centre. One step of n moves δ by L/64, about 4.7 mV on a 300 mV eye, so a balance
slope of 60 mV/UI keeps a step of n within about 0.08 UI. The reaches are counted in codes, and
the interpolator's steps are uneven (19.5 to 46.7 ps), so a wide contour spans steps of different
size on its two sides and its middle in codes is not its middle in time. The table gives the
middle of the contour less the eye centre, in codes, on the noiseless model of each corner with
both slicers' sampling instants (models of the clean-clone CI of f866c47). The contour is taken at
3V/4, where it spans about six codes around the lock and the steps are closer to even. The level
3V/4 is rounded to the nearest code, (3V + 2) / 4 with the remainder dropped, because an eye at
the 60 mV limit opens only about 7 codes, and V/2 + V/4 with each remainder dropped puts its
contour at 4 codes, close to V/2.

==============  ======  ======
corner          V/2     3V/4
==============  ======  ======
tt_27C_1v80     -1.07   -0.53
ff_n40C_1v89    -0.65   -0.06
ss_n40C_1v71    -0.27   -0.27
ss_105C_1v71    -0.69   -0.37
==============  ======  ======

The model carries the measured code-to-phase table, so its centre error includes these steps.

PRBS7 checker
-------------

In ``sync`` the checker seeds a PRBS7 generator (x^7 + x^6 + 1) from the last seven bits of the
received word and predicts the next words. Four words in a row without a difference make it
synchronised, and a difference reseeds it. In ``run`` it compares every word against its own
generator and counts words in ``WORDS`` and differing bits in ``ERRORS``. The differences of a
word are registered, counted in the next word and added in the one after, so the counters lag
the compared word by two words.

Idle and wake
-------------

Setting ``idle`` in ``run`` lowers ``ck_en``, which stops both slicer clocks, and sets ``pd``,
which switches the CTLE off with its drain switches. Bias, VCM, level DAC, clock path and logic
keep running, and every trained code is kept: L, n, the trims and ``FREQ`` stay, and the code
moves only with the held frequency. The latches hold their last decisions and the deserialiser
keeps delivering them, so from ``ck_en`` falling until 8 words after it rises the detector votes,
the level LMS and the checker's counters are frozen, and the accumulator advances by ``FREQ``
alone.

``idle`` is taken once the long average has run 8192 words (66 us, four time constants) in
``run``, because it starts from the 64-word average that acquisition left. An ``idle`` set
earlier waits. As idle starts, the integrator is loaded with ``FREQ``.

Clearing ``idle`` wakes the lane. Words are counted from the one in which ``ck_en`` rises.

=========  ====================================================================================
words      action
=========  ====================================================================================
0          ``ck_en`` high and ``pd`` low in the same word
0 to 7     votes, LMS and checker frozen, accumulator advances by ``FREQ``
8 to 23    votes and LMS run, proportional gain raised to 1.5 times, checker seeds
           from the received data; 8 voting words
24 on      ``sync`` until four words agree, then ``run``
0 to 63    integrator paused, the loop runs on ``FREQ`` plus the proportional term
0 to 255   long average of ``FREQ`` not updated
=========  ====================================================================================

Raised by half at kp = 3, a vote moves the phase by 3/16 code, so two votes in every second
word over the 9-word latency are 1.69 steps, below the 2-step bound. A doubled gain would be 2.25
steps. The raised-gain window is counted in
words, 16 of them, which hold 8 voting words. The pause keeps the phase left by the idle out of the
integrator. Taken out through it at the reset gains, the 4 codes that 12.5 ppm leaves after
10 us would move it by up to 2048 LSB (122 ppm) for a while, and the average is held longer
still so that what remains does not reach ``FREQ``.

One ``FREQ`` LSB is 0.06 ppm. A held error of 12.5 ppm moves the sampling point by 0.25 UI
(4 codes) in 10 us, and the wake must take the loop back from there. On an open eye the checker
is synchronised 13 words after ``ck_en`` rises: 8 frozen words, one seed word and four agreeing
words.

Verification
------------

The ``logic`` bench runs the RTL in Icarus with cocotb closed around the bit-by-bit link model
(``model/link.py``) and prints ``failures``, ``cases``, ``listed_misses``,
``unreachable_calibration_flagged`` and ``reset_unknown_outputs``. Each case builds its eye with ``LinkParameters.synthetic`` at 4 mV a
level code, 2.5 mV a trim code and 1 mV rms slicer noise, with the pulse peak 2.5 UI after the
bit. The open eye has a 300 mV main cursor, h-1 = 0.05 h0 and h1 = -0.10 h0, like the typical
corner. The eye at the limit has h0 = 200 mV, h-1 = 0.35 h0, h1 = 0.45 h0 and h2 = 0.05 h0,
which the model measures as 60 mV and 0.451 UI. The long-tail eye has h0 = 150 mV, h-1 = 0.25 h0,
h1 = 0.30 h0 and h2 = 0.25 h0 (60 mV, 0.455 UI). Their cubic kernel spans ±2 UI, so h-1 - h1
rises about 330 mV/UI through the centre of the open eye. The narrow-lobe eye has the corners'
pulse with the CTLE matched to the channel: a main lobe of 300 mV that ends 0.8 UI from its peak,
h-1 = 0.02 h0, h1 = -0.10 h0, h2 = 0.03 h0 and flat cursor windows tilted so that h-1 - h1
rises 10 mV/UI (510 mV, 0.963 UI). The band-limited eye is that pulse through two real poles at
2.5 GHz, as the CTLE with its band limit gives it, started 0.3 UI earlier (64 mV/UI, 468 mV,
0.961 UI). The acquisition cases start 64 words after reset
without calibration, and the bring-up case runs the whole sequence with the full settle time.
The idle and wake cases start from run after 8300 words, with the CTLE restart at 8 ns and the
first slicer-clock edge 2 ns after ``ck_en`` rises, the limits of those rows. The harness reads
the checker's state through the hierarchy and takes its position in the PRBS7 period less 16
bits a word as its alignment, so a checker that synchronises again on a slipped bit is caught.
The phase error is the model's sampling instant less its eye centre, averaged over 512 words
that begin 512 words after the sequencer reaches ``run``. A case fails on any check, and the
harness also fails it on an illegal interpolator pattern or a code step larger than one a word.
A case that the design is known to miss is listed with its reason and the checks that it
misses. It runs and prints its misses, and it counts in ``listed_misses`` and not in
``failures`` as long as exactly the named checks fail. Any other failing check, a named check
that passes and a listed case that passes each count as a failure, so a case leaves the list
once the design meets it.

==========================  =========================================================  ==========
case                        checks                                                     cases
==========================  =========================================================  ==========
acquisition, +200 ppm       16 start phases 1/16 UI apart: run reached, locked, no      16
                            flag, phase within 0.1 UI, checker error-free
acquisition, -200 ppm       the same                                                   16
bring-up with calibration   125 us of ``vcm_fast``, slicer offsets of 12, -20, 30 and   1
                            -45 mV calibrated with 2% of the data leaking, then as
                            above
unreachable calibration     a 100 mV offset on de sets ``cal_fail`` for de alone        1
level at its end code       h0 of 400 mV against a 254 mV level range sets              1
                            ``level_at_end``
``PI_CODE`` walk            c to c + 16 in steps of one a word, ``clear`` keeps the     1
                            code, release relocks
open eye, 0 ppm             trained phase within 0.1 UI                                1
eye at the limit, +200 ppm  trained phase within 0.1 UI, no ``phase_fail``             1
long-tail eye at the limit  the same on a second eye at the limit, h2 = 0.25 h0            1
idle, held one above L      10 us of idle at +200 ppm after calibration, latches        1
                            holding d = 1 above the level: L frozen from ``ck_en``
                            falling to rising, ``LEVEL``, n and trims kept, ``FREQ``
                            held, counters frozen, code advanced by ``FREQ``, wake as
                            below
idle, held one below L      the same at -200 ppm with d = 1 below the level              1
wake, open eye              two idles of 10 us at +200 ppm with the host 12.5 ppm        1
                            either side of ``FREQ`` during the hold: checker
                            synchronised within 32 words of ``ck_en`` rising on the
                            alignment it had before idle, no error in 256 words
narrow-lobe eye             training at 0, +200 and -200 ppm and the wake as above,     4
                            listed misses: the trained phase of the three trainings,
                            resynchronisation and slip of the wake's first idle
band-limited eye            training at 0, +200 and -200 ppm and the wake as above      4
reset                       ``clk125`` stopped in reset, outputs known, code 0          1
==========================  =========================================================  ==========

The ``flow`` bench takes the logic through the stock OpenROAD flow on sky130hd
(``flow/config.mk``), repairing setup at ss_100C_1v60 and hold at ff_n40C_1v95, and times the
routed design at those two corners with their worst and best RC and a 5% early and late derate
(``flow/sernap_logic.sdc``, ``flow/timing.tcl``). It prints both slacks at both corners, the
route violations, the ``clk125`` period, the cell and flop counts, and ``logic_power_mw``, the
report_power of the routed logic at tt_025C_1v80 with nominal RC and every signal net at an
activity of 0.1 of ``clk125`` with duty 0.5, as well as its own wall and CPU time.

The bench's figures, and those of the flow and the model, are in the generated tables of
``doc/datasheet_tables.rst``, each with the run that made it.

The wake row runs ``model.wake.wake_words`` on the link model of each corner. It takes the CTLE
restart from the ``ctle_pd`` deck and the first slicer-clock edge after ``ck_en`` rises from the
``clock_gate`` deck cut to one enable toggle, plus one ``ck0`` period for the phase of the toggle,
both at the same corner. It then brings the logic up with calibration at +200 and at -200 ppm and
idles it 16 times, for 156 to 1250 words (1.25 to 10 us) with the host 12.5 ppm either side of
``FREQ`` during the hold, each idle from a settled loop and each wake checked over 256 words.
``wake_words`` is the worst wake. A slip, a checker that never resynchronises, and an idle that
starts with the checker still counting errors after a slip in the wake before count as the 256
words.

The unit tests (``tests/test_logic_units.py``) check each block against known answers: every
code of the decoder against ``pi_controls`` in ``bench/stimulus.py``, the detector against a
reference over random words, loop steps, integrator and forced walk, the raised gain, the ends
of the 64-word average and the load of the integrator from ``FREQ``, the training's drift
estimate and its one-code steps, level taps and their dither every second word with the change
flag, the blanked word and the vote that closes it, the training on a fake eye whose contour and
lock are known (a centred eye, an eye whose contour middle is not its peak, openings of 3 to 7
codes with their rounded contour levels, and a shut eye that sets ``phase_fail``), calibration
with and without a flat count, the checker's counts, the sequencer's steps, time-outs, idle and
wake, and the register map.
