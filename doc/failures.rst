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
  The board capacitors charged in common mode through the transmitter, the termination legs and
  the 2 x 400 ohm fast divider in series, 250 ohm in all, so the time constant was 43 us and not
  25 us. The divider is now 32 ohm Thevenin (40 ohm poly and a 480 um PMOS above, 80 ohm poly of
  half the width and a 60 um NMOS below, so the ratio holds over corners) and the worst time
  constant is 14.5 us at ss_105C_1v71.

CTLE over-equalised
  h1 at the eye centre was -0.13 to -0.33 h0, because the boost sat above the channel and the
  Rs Cs zero moves about 30% with the resistor and capacitor corners. Rs of 370 ohm and Cs of
  0.8 pF put the most over- and under-equalised corners equally far from the limit, and
  \|h1/h0\| is at most 0.108.

h0 spread over corners
  The tail was a fixed mirror of ``iref``, so h0 spanned 212 to 530 mV. A replica loop now holds
  tail current times load resistance at vdd/7 (a PMOS into 16 load-identical poly units, held at
  2/7 vdd by an amplifier), and h0 spans 210 to 336 mV.

Slow restart at ss_n40C_1v71
  The 8 um tail-gate switches lost their drive at the slow cold corner (source near 0.85 V, with
  body effect) and the 160 uA bias diode recovered slowly, so the CTLE took 15.4 ns to restart.
  40 um switches and a four-times copy into the tail diode give 3.0 ns.

Output common mode high with the lower tail current
  The lower tail current lifted the output common mode to vdd - 0.30 V. A shared resistor of six
  load units brings it to vdd - 0.36 V.

False operating point under KLU
  With KLU, gmin stepping can report a completed operating point that is false (about 0.37 A of
  supply current, the board capacitors uncharged) with no error message. It was met with both an
  ideal and a transistor amplifier in the replica loop and with the first-cut front end too, at
  ss_n40C_1v71 and ff_n40C_1v89. A ``.nodeset`` reduced it but did not remove it, so the pulse
  bench starts from rest with the board capacitors charged and checks that the slicer-input
  common mode has settled before the pattern starts. The pulse bench now finds its operating
  point with the default solver like every other transient (see Clock start at ss_n40C_1v71),
  and the front end's ``.nodeset`` is removed.

Bias decoupling too slow for the pulse bench
  A 5 pF bias decoupling capacitor charged by 125 uA had not settled when the pattern started
  after 80 ns at the slow corners. It is 2 pF, and the pattern starts at 150 ns.

Flat Mueller-Muller balance at the eye centre
  With the CTLE matched to the channel, the pulse's main lobe ended within one UI of its peak,
  so h-1, h0 and h1 were flat near the eye centre and the balance h-1 - h1 changed by only
  -11.0 to +23.9 mV/UI there (``pulse``, schematic, at the four corners before the band
  limit). The phase detector then had no lock point near the centre, and the slicer offsets and
  the CK180 skew decided where the loop sat. A MIM capacitor on each stage output now adds two real poles, and the slope is
  74.9 to 187.5 mV/UI at the four corners.

Band limit short at ff_n40C_1v89
  The first band limit, 11 um MIM squares (216 fF at the low capacitor corner), gave
  56.7 mV/UI at ff_n40C_1v89 against 60 mV/UI (``pulse``, schematic), because the poles sit
  highest there and h-1 stays near zero until the sampling point passes the eye centre.
  11.5 um squares give 74.9 mV/UI with h1/h0 = 0.136. 12 um squares gave 75.3 mV/UI but
  h1/h0 = 0.144, too close to its 0.15 limit.

Slicers and level DAC
---------------------

Trim step spread over corners
  The plain input pair with a 1 um tail gave a trim step of 1.71 mV at ss_n40C_1v71 and 3.08 mV
  at ff_n40C_1v89 (a factor of 1.8) with the input common mode at vdd - 0.35 V, because the step
  follows the integration current over the pair's gm. A tail-limited pair gave a factor of 1.48
  but broke the level range. Split tails with a degeneration resistor across each pair's
  sources give 2.10 to 3.29 mV.

Level range with a common reference
  At full scale the aux gates sit 0.5 V apart, and the plain aux pair steered its whole current:
  400 and 450 mV of aux input gave thresholds of 461 and 626 mV at ss_n40C_1v71. An aux pair 1.5
  times wider on a larger tail ran away above 300 mV at every corner. Degenerating both pairs
  keeps the level gain at 1.11 to 1.21.

Slicer memory at large levels
  At ss_n40C_1v71 with level code 127 the slicer alternated on a constant input 28 mV above its
  threshold, because after precharge the tail nodes left the integration nodes 45 to 52 mV below
  vdd and 8 mV apart. A 1 um PMOS equaliser between the integration nodes brings them within 2 mV
  and the decisions hold.

Level search window of the DAC deck
  A bisection window of 0.8 to 1.25 times the DAC output clipped at a level gain of 1.5 and
  returned the window edge, the same for both taps. The window is now 0.5 to 2.5 times the DAC
  output, +-30 mV.

Cross-talk between the level taps (open)
  A code change that toggles many select lines kicks the whole string in common mode, and
  ``lvl_ref`` moves by up to 116 mV at tt_27C_1v80. The held tap sees 37 to 44 mV at one or two
  sampling instants. Smaller output capacitors, a lower-impedance string and balanced select
  buffers did not reduce it, and the mechanism is inferred from the common-mode swing.

Trim step at a crossed corner (open)
  At ff, 27 C, 1.8 V with high resistors and capacitors the trim step is 3.51 mV against 3.5 mV.
  A 4.3 um fixed load gives 3.40 mV there but 2.01 mV at ss_n40C_1v71, too close to its limit.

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

Slicer clock high time short and code-dependent
  The high time of ``ck0`` followed the early, uninterpolated fall of ``mix``: 405 to 442 ps at
  tt_27C_1v80 and 350 to 402 ps at ff_n40C_1v89 over the 32 codes, below 450 ps. An NMOS in each
  chain now holds ``mid`` low until the other chain's ``mid`` falls, so each slicer clock falls on
  the other slice's interpolated edge. The high time is 501 to 514 ps at every code and corner.

Set-reset first stage too slow
  A NOR latch of ``mix`` and the other chain's ``mid`` gave high times of 534 to 557 ps and
  delayed the code-0 edge at tt_27C_1v80 by 93 ps, because the series PMOS and wide gates slowed
  ``mid`` on the unfiltered rail. The ratioed hold NMOS replaced it.

Clock start at ss_n40C_1v71
  The first lane gave no ``ck0`` edge for 9 ns after the bench clocks started, and its phase then
  walked 112 ps. The cause was the lane's operating point, not the clock path. Under KLU, gmin
  stepping settled on a false point of the whole receiver (307 mA from vdd, ``vddpi`` at
  0.65 V, the CTLE bias at 0.23 V) without a message, and the transient spent its first 30 ns
  recovering from it. The default solver finds the true point (3.2 mA, ``vddpi`` at 1.709 V).
  Every lane and pulse run now finds its operating point with the default solver first and
  hands it to the KLU transient as nodesets, and a run whose starting supply current differs
  from that point fails. At ss_n40C_1v71 with code 13 the first ``ck0`` edge now follows the
  first bench-clock edge by 1.99 ns and the phase stays within 1.6 ps of its final value from
  the first edge. Alone, the clock path keeps a margin of about two on its tail current (a phase
  walk of 42 ps appears at 10 uA of ``iref``, no clock at 8 uA), so the slew stages are
  unchanged.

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
  ``ck180`` is high. ``ck_en`` is now retimed into ``ck_en0`` on ``ck0d`` and ``ck_en180`` on
  ``ck180d``, each through a latch transparent only while its NAND's clock input is low. Sixteen
  toggles over a ``ck0`` period gave no pulse under 476 ps.

Slow enable latches
  0.84 um pass devices and a 2/1 um output moved the enables 245 to 293 ps after the clock edge at
  ss_105C_1v71. Doubled sizes give 157 to 197 ps.

Edge cut off at the end of a run
  ``clock_gate`` counted a rising edge cut off by the end of the run as a runt at ff_n40C_1v89.
  The run now ends with both slicer clocks stopped.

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

Load window lost with the kit flops as drawn
  The divider was three kit static flops (``dfrtp_1``, ``dfrbp_1``) with a kit ``nand2b_1``
  decode, and every bench appended the kit's own netlists of these cells, which carry no junction
  areas and no internal capacitance. Simulated as extracted from the kit's layouts, the flops
  switched about 560 to 600 ps after their ``ck0b`` edge at ss_n40C_1v71 and ``load_next_b`` fell
  836 ps after it, so the 0.42 um hold latch, open from the falling edge, had about 160 ps to drive
  the 2 um gates of the window NAND. ``load_next`` peaked at 0.90 V, ``window`` never rose and the
  bus stayed at all ones (``bench/deser.sp``: 14 words wrong in 14 at both slow corners). The
  ``word`` toggle through ``and2b_1`` and ``xor2_1`` also missed its edge there
  (``bench/divider.sp``: 8 misaligned releases in 8), and the lane lost 126 bits in 256 and 34 in
  64 after idle at both slow corners. At tt_27C_1v80 the bus was right, but ``load_next`` peaked
  at 1.58 V. The deser deck now prints the load margin (row ``deser_load_margin``, at least
  200 ps), which was -1000 ps at tt_27C_1v80 and both slow corners and 104 ps at ff_n40C_1v89, and
  the benches simulate the kit cells extracted by ``layout/kit_cells.tcl``. The three divider flops
  are now clocked NAND masters with clocked-inverter slaves, which take ``run`` as a synchronous
  clear and switch 80 to 200 ps after the edge at ss_n40C_1v71, the decode is a drawn NAND and the
  hold latch is 2/1 um. With only the synchronous clear, the flop outputs floated at about 1.0 V in
  the lane's operating point with ``rst_n`` low and the clocks at rest, and the transient at
  ff_n40C_1v89 started from another operating point (-380 mA of ``vdd`` against -5.8 mA), so the
  lane bench stopped (clean-clone CI of ff8f434). Each flop now has two clear devices on ``run``,
  which hold the divider at 00 at either clock phase. The lane at ff_n40C_1v89 still started from
  the false point (-382 mA), because the extracted cells' generated net names end in ``#``, which
  the lane leaves out of its nodesets, so KLU's gmin stepping failed on them. The netlist step now
  renames those nets, and a transient on that operating point then started at -5.75 mA. The load
  margin is 293 to 366 ps at the four corners (clean-clone CI of 33521ae) and 296 to 367 ps at six crossed corners, with no
  word error or misaligned release, and the lane carried 256 bits and 64 bits after idle without
  error at tt_27C_1v80 and both slow corners (``signoff sim`` runs, one corner each).
  The renaming left ``bench/clock_gate.sp`` setting its held enable on ``a_891_413#`` of the
  extracted enable flop, which ngspice rejected, so ``clock_gate`` and the model bench's wake-clock
  run stopped in the clean-clone CI of bcf8de7. The deck now names ``a_891_413_net``.

Logic
-----

These were met on the bit-by-bit model with the logic in Icarus, closed by cocotb.

Integrator wound up during training
  While n was scanned with the integrator running, an out-of-reach balance point let the loop
  slip, the integrator ran to its 16-bit limit, and the loop spun at half a code a word without
  relocking (8004 bit errors in 1049 words, open eye, +200 ppm). The integrator is held during
  training, with its 64-word average standing in for it, and it is limited to about 305 ppm.

Phase walked off during margin probes
  Votes were held for a whole bisection (about 500 words) while the accumulator advanced by the
  live integrator, whose dither reached 30% of the 200 ppm value. Probes now advance by the
  64-word average, and most offsets need two probes instead of seven.

Acquisition ran away on a one-sided detector
  On a link with h1 of about -0.33 h0 the detector votes late over most of the UI. From a start
  phase of 0.6 UI the integrator wound up and the loop never locked. With the integrator limited
  to about 305 ppm, both start phases locked within 577 words.

Calibration on a flat count
  With 2% of the data leaking through the calibration pair, the ones count stays near half over
  about +-5 mV, and the code nearest to half was picked at random in that run (3.0 mV left on a
  12 mV offset). The trim is now the middle of the codes whose count lies between a quarter and
  three quarters of the total (0.5 mV left).

Noise-free slicers never near half
  A count that jumps from 512 to 0 leaves every code 256 away from half, so the first code of the
  sweep was kept. A change of side between two codes now marks the crossing, and the nearer code
  of the pair is kept.

Training trusted a slipping offset
  The loop slipped at n = -8, and a count taken during the slip steered the choice to n = 12,
  0.15 UI late. An offset whose votes over its last 32 settling words sum beyond +-24 now counts
  as failed.

Trained phase early on the open eye
  Keeping the single best n put the sampling point 0.09 to 0.19 UI early, because the vertical
  margin of this eye peaks 0.09 UI early of its horizontal centre. A second pass over n = -15 to
  15 at 1/16 below the best margin, with probes started from the mean phase, keeps the middle of
  the widest passing run and gives 0.037 to 0.092 UI early.

Dead zone of the sign-sign detector
  A 0,1,1 vote sees h0 + h-1 - h1 +- h2, so the samples of each vote pattern split 2 h2 apart
  around their tap, and the sign votes have no slope wherever \|h-1 - h1 - d\| < h2. On an eye
  at the 60 mV and 0.45 UI limit with h2 = 0.25 h0 this covered most of the UI. The loop wandered
  in the dead zone as its frequency error pushed it, and training ended 0.19 UI late with 72 bit
  errors in 1049 words. Slip detection in training changed nothing. Filtering the votes on a
  fourth bit (1,0,1,1 and 0,1,1,0) centred this eye at -0.046 UI but moved the other eye at the
  limit to n = -15 and -0.246 UI, and was taken back. A triangular dither of +-0.36 L over 64
  words, common to both taps, now gives the detector a slope, and because it is common the
  balance point stays at h-1 - h1 = d. The detector has less gain near lock with the dither, so
  the reset kp is 4 instead of 5 (with 5 the open-eye cases reached -0.114 UI). The long-tail eye
  trains to +0.083 UI. Letting the integrator run during training's settling windows was also
  tried and gave 17 failed cases from wind-up.

Held frequency followed the interpolator's steps
  On the corner models at 200 ppm the integrator averaged over 64 words lay up to 83 ppm from the
  host's offset, because the interpolator steps range from 19.5 to 46.7 ps and the lock point
  wanders. In run, ``FREQ`` is now an average with a 2048-word time constant (1024 words gave
  16 ppm), which held within 5.87 ppm over 128 wakes on the four corner models. Idle is entered
  only once that average has run 8192 words.

Slower run integrator moved the trained point
  With the run integrator's shift raised by 3, the second training at tt_27C_1v80 ended with
  three checker errors and the centre error grew from 0.321 to 0.380 UI. The shift is unchanged,
  and the long average does the filtering instead.

Wake recovery spoiled the next held frequency
  After a wake the integrator moved by up to 2048 LSB while the loop pulled the idle drift back,
  and the next idle held up to 64 ppm of error (17 ppm after a slip). The integrator now pauses
  for 64 words and the average for 256 words after ``ck_en`` rises.

Code walk started one step back
  A ``PI_CODE`` walk could first step back one code, because its target lagged the loop by one
  word. The walk now starts from the loop's next code.

Wake slips toward the near eye edge (open)
  On the four corner models 2 to 6 of 32 wakes miss the 32-word limit, so ``wake_words`` reads
  the 256-word window. Every miss that is not carried over from the previous case drifted 0.11
  to 0.29 UI toward the nearer eye edge from a sampling point that was already 0.17 to 0.38 UI
  off the eye centre when ``ck_en`` fell, so the loop settled on the neighbouring bit. Three
  attempts: the 64-word average without a pause (held error up to 64 ppm, slips); a slower run
  integrator with the pause (held error 9.7 ppm, all 32 ss_105C_1v71 wakes within 13 words, but
  tt_27C_1v80 training regressed); the long average with the pause (held error 5.87 ppm, misses
  as above). The row needs the trained point within about 0.2 UI of the eye centre, which is the
  open centre error.

  With the contour training and the tap rule but the front end without its band limit, the
  tt_27C_1v80 model trained to +0.180, -0.108 and +0.137 UI and 31 of 32 wakes came within 13
  words, one slipping after a drift of -0.280 UI (model bench, logic of 2bdd676). With the CTLE
  band limit merged, the same corner trained to -0.069, -0.065 and +0.034 UI and every wake came
  within 13 words (model bench, merge bb25ff2). At ff_n40C_1v89 the trainings landed at -0.037,
  +0.060 and -0.021 UI and every wake came within 13 words (model bench, merge bb25ff2). The slow
  corners and the transistor lane were not run with this logic, so the row stays open.

Training and wake on a narrow lobe (listed misses)
  The synthetic eyes of the logic cases came from a cubic kernel spanning +-2 UI, whose h-1 - h1
  rises about 330 mV/UI through the eye centre, so every case passed while every corner model
  missed. Four cases now run on an eye with the corners' shape (main lobe ending 0.8 UI from its
  peak, h-1 - h1 rising 10 mV/UI, 510 mV and 0.963 UI). With the vertical-margin training the
  trained point lay +0.256 UI (0 ppm), +0.296 UI (+200 ppm) and +0.258 UI (-200 ppm) off the
  centre at n = 11, 13 and 11, and the first of two 10 us idles of the wake case slipped a bit
  and counted 115 errors (logic bench, model). The margin of this eye is flat over the centre,
  and one step of n moves the lock by about 0.5 UI, so no n is near the centre. The four cases
  stay in as listed misses. Four more run on the same pulse through two real poles at 2.5 GHz
  (64 mV/UI, 468 mV and 0.961 UI), the shape of the CTLE with its band limit, and these must
  pass.

  With the contour training of a3f6fe2 the 0 ppm training on this eye passed at -0.038 UI with
  n = 8, although it was listed. With the contour rounded to the nearest code (c8f3b09) it lands
  at +0.252 UI with n = 11, and the +200 and -200 ppm trainings at +0.229 and +0.206 UI. The first
  idle of the wake case slips a bit and never resynchronises, and the second wakes in 13 words
  (logic bench, model). All four cases stay listed, each now with the checks that it misses.

Centre error seen at one training only
  The model's centre figure was the worst trained code of the three trainings, and no row held it,
  while the +200 ppm training at ss_105C_1v71 held a code 0.115 UI off its model's centre with the
  mean of its last 512 words 0.087 UI off (clean-clone CI of f207a0d). The contour then took V/2 +
  V/4 with each remainder dropped, which gives 4 codes for V = 7. The contour is now rounded to
  the nearest code, and the row ``model_centre_error`` holds the worst mean sampling point of the
  three trainings (at most 0.1 UI at every corner). The worst mean points were 0.064, 0.018, 0.023
  and 0.030 UI and the worst trained codes 0.058, 0.049, 0.027 and 0.061 UI at tt_27C_1v80,
  ss_105C_1v71, ss_n40C_1v71 and ff_n40C_1v89 (model bench, one corner a run, 3202ec4). The +200
  ppm training at ss_105C_1v71 now lands at -0.018 UI with its code 0.049 UI off, with n = -1 in
  all three trainings. That eye opens tens of codes (its level is about 72), where the rounding
  moves the contour by at most one code, so the gain at this corner is not a measured bias of the
  old rounding.

Tap changes spoiled the votes
  The common dither moved both taps every word, and a level code change kicks the other tap by
  37 to 44 mV for one or two sampling instants and settles a one-code step in about 5 ns of the
  8 ns word, while neither the model nor the logic knew of it. The model now applies the kick and
  the settling in the word after a change, and the logic blanks the error decisions of that word.
  With the taps loaded only on every second word and kp, ki lowered to 3 and 4 for the halved
  vote rate, the 43 earlier cases passed again (logic bench, model).

Band-limited eye outside the eye window
  The poles delay the pulse peak by about 0.3 UI, and with the start of the narrow-lobe pulse the
  late edge of the band-limited eye fell outside the model's eye window, which then measured
  0.778 UI and put the eye centre 0.14 UI early of the middle of the half-height contour. The
  vertical-margin training read +0.205 to +0.221 UI against that centre (n = 8 and 9), and the
  first contour trainings +0.136 to +0.326 UI. The band-limited pulse now starts 0.3 UI earlier,
  which gives 0.961 UI and a centre within 0.005 UI of the contour's middle.

Contour training walked off its lock
  The first contour training held the lock on the 64-word average of the integrator plus the
  mean proportional step of the last 128 settling words. On the logic bench 13 open-eye
  acquisition cases trained -0.101 to -0.198 UI off and the three band-limited trainings -0.171
  to -0.327 UI (logic bench, model). The traces showed three causes. The 128-word mean was up to
  770 LSB a word off, because the lock wanders by a code or two, so the frequency is now measured
  once over 2048 words. With the integrator held, the lock leaned off its balance point by as
  much as the proportional term had to make up, so the measured drift now also runs the loop
  while it settles. Each exact one-code step of the walk skipped that word's advance, 0.05 code
  at 200 ppm, so a walk of about 30 steps left the lock 1.5 codes late, and the skipped advance
  is now paid in the following words. With these the 43 earlier cases and the three
  band-limited trainings passed.

Lock still moving when the contour was taken
  With 256 settling words, a jump of n from -1 to 7 on the band-limited eye left the lock 0.22 UI
  short of where it settled, and the lock positions of n = 8, 9 and 11 came out in the wrong
  order. One wake case then trained to +0.126 UI, and its first 10 us idle woke after 88 words
  with 26 errors (logic bench, model). Settling 512 words and centring the hold on the mean of
  the last 256 brought the same training to +0.016 UI, and every case passed.

Logic flow
----------

These were met in the stock OpenROAD flow on sky130hd, routed and timed at ss_100C_1v60 and
ff_n40C_1v95 with a 5% derate.

Word clock missed at the slow corner
  Setup slack was -17.64 ns at ss_100C_1v60, so ``clk125`` would need about 26 ns, and -0.086 ns
  at ff_n40C_1v95. The detector sums its 16 votes as a chain of conditional +-1 steps, about 16
  full adders in series, and the loop, the level products, the calibration distances and the
  checker's error count have long single-cycle arithmetic as well. Synthesis options do not
  help (-19.3 ns at the floorplan as configured, -15.7 ns with the adder map off, -20.3 ns
  without ``-noabc``). A balanced vote tree alone still misses by about 3 ns, because the loop's
  step runs through a variable shift, a 29-bit add, a clamp and a 21-bit add in one word.
  The logic is now pipelined. The detector registers four partial sums and then their totals,
  the loop registers its proportional step and both addends of the phase before one carry-save
  row and one adder, and the level products, the calibration's comparisons, the checker's count
  and the training's comparisons are registered. The loop latency rose from 7 to 9 words, so
  the wake's raised gain fell from 2 to 1.5 times the run gain. After global routing the
  integrator missed by 0.04 ns, where its limit was compared on two more sums, and it is now
  compared on six bits of its own sum. With that logic the flow bench (``python3 -m
  bench.flow``, one run outside CI, routed logic) gave setup slack +0.149 ns at ss_100C_1v60 and
  +1.892 ns at ff_n40C_1v95, hold slack +0.287 ns and +0.139 ns, 0 route and 0 antenna
  violations, 10635 cells with 1524 flops, and 23.9 mW at tt_025C_1v80.

Detailed routing on reused access points
  Global routing and detailed routing each computed the pin access of the whole design, about
  6.5 CPU minutes each. Detailed routing with ``-no_pin_access`` gave the same first pass as
  the stock arguments (4421 violations both ways on one routed design) and converged, but the
  antenna repair that follows inserts diodes without access points, and the second routing pass
  then aborted in ``GuideProcessor::coverPins``. Incremental global routing around that repair
  did not give the diodes access points either. Once ``pin_access`` has run in a session,
  however, every diode that ``repair_antennas`` places later in that session gets its access
  points, also after a routing pass. Pin access now runs once, ahead of detailed routing
  (``flow/pin_access.tcl``), and global routing takes its pin positions from the pin shapes
  (``flow/global_route.tcl``). Every routing pass, including those after an antenna repair
  (``flow/antenna_repair.tcl``), runs with ``-no_pin_access``.

Hold centring sum on the word clock
  The hold's mean over the middles of the codes in use was first added in the same word as the
  dither it replaced, as the dither, a half code less the accumulator's fraction, and the running
  sum: a three-operand add into a 37-bit register. The routed logic then missed setup by
  3.21 ns at ss_100C_1v60 on ``loop.dither`` to ``loop.dither_sum`` (clean-clone CI of e813912,
  whose other rows held). The word's middle is now registered before the sum, which leaves the
  window's last word out of the mean. The flow bench then gave +0.310 and +1.856 ns of setup and
  +0.311 and +0.142 ns of hold at ss_100C_1v60 and ff_n40C_1v95, 0 route violations and 12.5
  CPU minutes (one run outside CI, with the CI run sharing the machine), and the trainings on the
  four corners' models of that CI kept their codes.

Antenna violations after detailed routing
  Detailed routing left 1 to 4 nets over the antenna limit in every run of the table below,
  after global routing had repaired every net it found. Detailed routing connects the pins of a
  net in another order than global routing, so a gate can hang on a metal piece that reaches no
  diode or driver through the layers below it. The three nets of run 2 (side area on met1, met2
  and met3) were at 0.08, 0.14 and 0.78 of the limit in a fresh global route of the same
  design, so no margin at global routing would have caught them. A 20 % margin there, with
  jumpers (run 1) or with diodes only (run 2), left as many nets as the stock repair (runs 3
  to 8). Jumpers are not inserted after detailed routing (``repair_antennas -jumper_only``
  found 3 violations and repaired none). Runs 1 to 4 needed a second repair pass. Repeated
  outside the flow on the routed design of run 2, the reroute after the first repair pushed
  another pin of the reset net ``decoder.rst_n`` from 0.63 to 1.12 of its limit. A 50 %
  margin on the repair after detailed routing (run 3, 70 diodes) still left one net for a
  second pass, so the stock repair is kept. Runs 5 to 8 needed one pass, which now costs about
  70 CPU seconds, because pin access is not repeated.

Flow run time
  The flow took 35 minutes wall and 59 CPU minutes on 2 cores, against 6 CPU minutes planned,
  because repair ran to its end on a design 18 ns short and added 2640 buffers, and pin access
  ran three times. With the clock relaxed to 32 ns it still took 27 minutes. With the pipelined
  logic the bench took 57.5 CPU minutes (run 0 below), against 20 CPU minutes planned. Pin
  access ran three times at about 6.5 CPU minutes each (in global routing, in detailed routing
  and after the antenna repair). The detailed router started from 4360 violations, most of them
  met1 shorts (2221), and each of its first four passes and its stubborn-tile pass cost about
  5 CPU minutes. A core at 40 % with a placement density of 0.60 started from as many
  violations (4840) as 35 % and 0.45.

  The bench now takes 11.4 to 13.0 CPU minutes and under 8 minutes wall (runs 6 and 8, the
  same files and the same routed design). Pin access runs once, with two access points a pin
  instead of three. Global routing leaves half of met1 free, because met1 carries the rails and
  the landing of every pin. Detailed placement keeps one free site on each side of a cell,
  which halved pin access (96 s to 46 s) and shortened the routing passes (373 s to 303 s).
  The detailed router now starts from 3094 violations and reaches none in five passes. The tools run with jemalloc,
  which took a quarter off pin access in a test on the global route of run 0 (240 s to 179 s
  on one thread), and with sleeping OpenMP threads. One access point a pin stopped pin access
  (DRT-0085, no valid access pattern for a ``sky130_fd_sc_hd__fa_2``), and two free sites a
  side (run 7) cost as much as one, so neither is kept. The runs were made one after another,
  outside CI, each with the flow bench at one corner. The machine was shared during run 1 (load
  average about 16) and nearly idle from run 4 on. Runs 6 and 8 did the same work in 684 and
  780 CPU seconds, so CPU time varies by about 15 % even on an idle machine, and it will be
  higher in CI, where other benches share the cores.

  ===  ===================================================  =====  =====  ======  ======  ======  ======
  run  change from the run above                            CPU    wall   setup   setup   hold    hold
                                                            (min)  (min)  ss      ff      ss      ff
  ===  ===================================================  =====  =====  ======  ======  ======  ======
  0    stock flow (6d6109a)                                 57.5   31.4   +0.149  +1.892  +0.287  +0.139
  1    jemalloc, half of met1 left free, detailed routing   26.9   15.2   +0.274  +1.899  +0.280  +0.123
       on the access points of global routing, antenna
       margin of 20 % at global routing
  2    two access points a pin, diodes only at global       17.7   10.5   +0.270  +1.899  +0.273  +0.121
       routing (84bbbd2)
  3    stock repair at global routing, 50 % margin after    18.1   10.4   +0.263  +1.899  +0.267  +0.115
       detailed routing
  4    stock repair after detailed routing, pin access      16.9   9.8    +0.290  +1.899  +0.273  +0.125
       before its first pass (9fae395)
  5    pin access once, ahead of detailed routing           13.6   8.2    +0.268  +1.899  +0.281  +0.122
       (b9d3ae9)
  6    one free site on each side of a cell (17eaf63)       11.4   7.0    +0.286  +1.900  +0.278  +0.115
  7    two free sites on each side                          11.8   7.2    +0.260  +1.896  +0.293  +0.122
  8    one free site again, comments only                   13.0   7.9    +0.286  +1.900  +0.278  +0.115
  ===  ===================================================  =====  =====  ======  ======  ======  ======

  Slacks are in ns at ss_100C_1v60 (ss) and ff_n40C_1v95 (ff) with the 5 % derate. Every run
  ended with 0 route and 0 antenna violations and 1524 flops. Run 8 has 10647 logic cells and
  23.90 mW at tt_025C_1v80. CPU time by stage, in seconds, as the stage logs and the bench
  print it:

  ========================  =====  =====
  stage                     run 0  run 8
  ========================  =====  =====
  synthesis                 38     21
  floorplan                 18     13
  placement                 109    78
  clock tree                35     21
  global routing            494    56
  detailed routing          2664   519
  fill and final report     46     33
  timing and bench          46     38
  whole bench               3451   780
  ========================  =====  =====

  In run 8, detailed routing spent 56 s in pin access, 349 s in its five passes and 71 s in one
  antenna repair pass. In run 0 it spent 363 s in pin access, 1623 s in eight passes, 440 s in
  pin access again after the repair and 168 s in the reroute.

Supply-induced jitter
---------------------

These were met on the schematic clock path with the ``psij`` bench and the analytic model.

Time step of the jitter run
  With a largest step of 4 ps the jitter at ss_n40C_1v71 (code 0) read 13.14 ps, against
  11.98 ps at 2 ps and 11.43 ps at 1 ps. The bench uses 2 ps, where halving the step moves the
  figure by 0.55 ps.

Model sweeps too slow
  All the model's dc sweeps sat in one deck with ``rx_bias``, so each of about 50,000 sweep
  points solved the bias loop again, and at ss_105C_1v71 the deck was still running after three
  minutes. Each sweep is now a deck of its own with ``vbn_pi`` held by a source, and one
  prediction takes about 55 CPU seconds.

Stage transfer flagged as not monotonic
  Near the rails the dc solution steps back by 1 to 3 uV at ss_105C_1v71, which failed a check
  with a 1 uV tolerance. The tolerance is now 1e-4 of the largest value.

Model step run not settled
  ``vddpi`` takes about 20 ns to settle through its filter, so at ff_n40C_1v89 the ``ck0`` edge
  of the model's load run still moved by 10 ps over cycles 6 to 9. The run now lasts 30.5 ns and
  is timed over cycles 24 to 27, where the edge moves by less than 1 ps.

False operating point in the model step run
  With the deserialiser on ``ck0d`` and ``ck180d``, the operating point at ff_n40C_1v89 put
  ``vddpi`` at 0.85 V and ``vbn_pi`` at 0.911 V instead of 1.889 V and 0.851 V, without a
  message, and the slew-stage bias taken from it was wrong. The rail and bias are now averaged
  over the timed cycles of the transient, and 35 fF capacitors stand in for the deserialiser's
  clock pins, as in the ``pi`` deck.

Clock path layout
-----------------

These were met on the drawn clock path (``layout/clock_path.tcl``), extracted with capacitance.

No clock from the first extracted clock path
  Channels of one track per net at 0.6 um pitch and mixer units 10.2 um wide put about 30 fF on
  each ramp and 70 fF on each summing node, against 5 fF estimates. At tt_27C_1v80 the ramps swung
  between 0.58 and 1.68 V and ``mix`` between 0 and 0.36 V, so ``ck0`` never toggled (the ``pi``
  deck of ``clock_path.toml``). Shared unit diffusion, empty tracks beside the interpolating
  nodes, tracks over the devices and the arrays beside the buffers brought the ramps to 16 to 20
  fF and ``mix`` to 29 to 30 fF, and the clock runs.

Capacitor strap shorted to a unit node
  The ``vddpi`` strap of the filter capacitor rose in met3 under the fourth unit of slice B and
  touched that unit's riser, so LVS found the unit node on ``vddpi``. Both straps now rise at the
  left end of the block, where no riser uses met3.

Folded tail carried less current
  Five 2 um fingers carried 187 uA against 221 uA for the schematic's single 10 um device
  (tt_27C_1v80, ``vbn_pi`` at 0.87 V, drain at 0.5 V), because the kit's models are binned by
  finger width. Every transistor is now drawn as one finger, as in the schematics.

Layout script not safe on a second run
  A second run of the script loaded the ``.mag`` cells that the first had left and drew over them,
  so LVS found ``cki`` shorted to ``ckq``. The script now deletes its own ``.mag`` files first.

Interpolator steps on the extracted clock path
  On the extracted netlist (the ``pi`` deck of ``clock_path.toml``) the steps were 6.3 to 69.5 ps
  at tt_27C_1v80, -36.5 to 79.0 ps at ss_105C_1v71, 3.4 to 73.7 ps at ss_n40C_1v71 and -48.0 to
  101.4 ps at ff_n40C_1v89, against 17 to 39 ps on the schematic. The starved falling ramps were
  sized for 5 fF estimates and were too slow for the drawn loads, so the steps bunched at the
  start of each quadrant and the phase ran backwards at ff (code 7 after code 8). At ff_n40C_1v89,
  with every wire capacitance removed the steps were 21.2 to 53.4 ps, with every coupling
  capacitor moved to ground they still failed (-9.9 to 97.6 ps), and a tail of W = 15 um and 20 um
  gave 17.1 to 50.6 ps and 23.4 to 49.5 ps. A second cause was 4.5 fF between the two ramps of a
  slice, whose met2 tracks ran 1.2 um apart: when a quadrant select flips, the idle ramp kicks the
  active one and widens the step at the boundary. Three layout attempts (track pitch, compaction,
  one finger a device) brought the clock to life but not the steps. A supply track between the two
  ramps (1.8 fF left) with the tail doubled to two 10 um fingers gave 19.4 to 43.4 ps at
  tt_27C_1v80 and 23.6 to 44.3 ps at ff_n40C_1v89, but 13.8 to 59.2 ps at ss_105C_1v71, where the
  steps grew from 16 to 32 ps across each quadrant, and lost a ``ck0`` pulse at ss_n40C_1v71 (next
  entry).

  Fix: the slew stages and the mixer pull-down were sized against the extracted netlist, whose
  device widths were edited in place and run through the ``pi`` deck at all four corners before
  anything was drawn again. The switch under the tail went from 1 to 3 um and the reset PMOS from
  2 to 4 um, which adds drive and a fixed drain load to each ramp, the tail stays two 10 um
  fingers, and the unit pull-down went from 0.42 to 0.63 um. With the supply tracks between the
  ramps kept, the redrawn and extracted clock path gave 23.3 to 45.7 ps at tt_27C_1v80, 19.5 to
  39.4 ps at ss_105C_1v71, 19.7 to 43.2 ps at ss_n40C_1v71 and 25.1 to 46.7 ps at ff_n40C_1v89
  (``clock_path.toml``, clean-clone CI run of 4960d48, with the 20 fF route estimates). The switch
  or the reset PMOS widened alone still lost the clock at ss_n40C_1v71.

Lost slicer-clock pulse with a faster ramp
  ``ck0`` falls at the later of two edges, the fall of its own slice's ``mix``, which is not
  interpolated, and the rise of the other slice's ``mix``. With the doubled tail, the other
  slice's rise came ahead of the own fall at some codes at ss_n40C_1v71, which gave a high time of
  660 ps and a low time of 340 ps on the schematic and a lost edge on the extracted netlist. A
  reset PMOS of W = 3 um restored the low time (494 ps) but cut the smallest step to 12.0 ps and
  did not save the extracted netlist.

  Fix: the wider reset PMOS and unit pull-down bring the fall of ``mix`` earlier, and the first
  stage of each buffer chain has a 4 um PMOS (was 3 um) against its 1.5 um NMOS, which raises its
  threshold and shortens the ``mix`` pulse that it passes on. The hold device grew with it, to 4
  um, so that it still outweighs the PMOS. On the extracted netlist the slicer clocks are high for
  466 to 523 ps and low for at least 476 ps at every code and corner (same run), and in the
  clean-step waveforms of the jitter model the own fall of ``mix`` comes 44 to 174 ps ahead of the
  other slice's rise (``doc/clock_path.rst``, Open points).

Filter capacitor behind a thin track
  Extracted with resistance (``make filter_rc`` at tt_27C_1v80 on the layout of 8ff0034), the
  ``vddpi`` filter attenuated a 243 MHz ripple on ``vddclk`` by 5.30 dB at the worst mixer unit and
  9.93 dB at the capacitor, against 12.88 dB on the capacitance-only extraction that every bench
  simulates. The units' PMOS sources sat on the upper ``vddpi`` track, which met the lower track
  only at the right end of the block, and the capacitor reached the lower track only at the left
  end, so 107 to 157 ohm of 0.3 um met2 lay between a unit and the capacitor.

  Fix: a met3 ``vddpi`` bus 4 um high between the lower channel and the capacitor, a 2.5 um riser
  from both tracks to the bus in every mixer unit, a 4 um strap from the resistor's lower head and
  a tie every 12 um from the capacitor's gate bars. The largest resistance from a unit to the
  capacitor fell to 0.79 ohm, but the attenuation at the units rose only to 7.41 dB (next entry).

Filter capacitor's ground return
  With the ``vddpi`` straps alone (0564d06) the resistance-extracted filter gave 7.41 dB at the
  units and 7.53 dB at the capacitor. The capacitor's source bars reached ``vss`` at the left end
  only, through the lower ``vss`` track, which met the upper track and the ``vss`` port only at
  the right end of the block, about 125 ohm in the capacitor's return. With every ``vss`` piece of
  that netlist joined into one node the capacitor's gates read 23.6 dB.

  Fix: a 1.7 um met3 riser between the two ``vss`` tracks in every mixer unit, a met4 strap from
  each riser over the bus, and a met4 plane over the capacitor that meets its source bars every
  12 um between the ``vddpi`` ties. ``make filter_rc`` at tt_27C_1v80 on e44bfec gives 17.40 dB at
  the worst unit and 17.93 dB at the capacitor (12.95 dB capacitance only), because the ``vddclk``
  track and the resistor's contact heads add to the filter resistor there.

Early mix fall against the other slice's rise
  The ``mix_fall_lead`` row (at least 30 ps) compares each slice's non-interpolated fall of
  ``mix`` with the other slice's rise at every code. The first version of the measurement took the
  ``ck180`` edge before ``ck0`` and printed -970.9 ps at ss_105C_1v71. Measured on the ``mix``
  rise before the ``ck180`` edge that follows ``ck0``, the layout of 8ff0034 gave 11.7 ps over
  codes 0 to 3 at ss_105C_1v71 (ngspice on the ``pi`` deck's extracted netlist, outside the
  sign-off tool), where ``mix_b`` fell 12 ps ahead of the rise of ``mix_a`` and ``mix_a`` 40 ps
  ahead of the rise of ``mix_b``. The review's 44 ps was the second of these only. Slice B lies
  about 16 ps late at these codes (the ``ck180`` skew), which shortens one lead and lengthens the
  other, and the two ``mix`` nodes are high for about 472 to 475 ps of the 500 ps half period.

  Attempts at ss_105C_1v71. The first row is ``signoff sim`` of the ``pi`` deck, and the others
  have widths edited in the extracted netlist and ran the same deck in ngspice outside the
  sign-off tool, over all codes or over codes 0 to 3 only:

  ============================================  =========  ================  ===============
  change                                        codes      lead, ps          steps, ps
  ============================================  =========  ================  ===============
  none, layout of 0564d06                       all 32     5.1               19.6 to 40.4
  unit pull-down 0.63 to 0.84 um (0564d06)      all 32     26.6              20.7 to 41.5
  none, layout of e44bfec                       0 to 3     2.9               32.9 to 36.0
  coupling inverters L = 1 to 2 um (e44bfec)    0 to 3     4.6               32.6 to 36.0
  ramp reset PMOS 4 to 6 um (e44bfec)           0 to 3     88.0              26.7 to 37.2
  reset PMOS 6 um, pull-down 0.84 um (e44bfec)  0 to 3     110.0             33.5 to 40.3
  ============================================  =========  ================  ===============

  A wider ramp reset brings the early fall of ``mix`` forward and is the likely fix, but it moves
  the ramps' load, and with it every step, so it waits for a run of the ``pi`` deck over all codes
  and the ``clock_gate`` and ``psij`` benches at every corner. The row stays in
  ``signoff/pending`` with the drawn figures.

First slicer-clock pulse after a start from rest at ss_n40C_1v71
  On the strapped layout (e44bfec) the ``clock_gate`` bench at ss_n40C_1v71 gave a narrowest
  pulse of 437.3 ps against the 450 ps row (``signoff sim signoff/sernap.toml clock_gate``,
  extracted). It is the first high time of ``ck180`` after the start from rest. The clean-clone CI
  run of f75774d had 455 ps there. The met3 ``vddpi`` and ``vss`` risers of each mixer unit crossed
  the ramp tracks and added 3 to 4 fF to each ramp (23.0 to 28.3 fF against 19.6 to 25.9 fF) and
  0.8 fF to each unit node (3.14 against 2.30 fF), which all load the active ramp at code 0.

  Attempts. Capacitances are sums over the capacitance-only extraction (``signoff extract`` with
  ``parasitics = "c"``). The pulse column is the ``clock_gate`` deck with the extracted clock path
  run in ngspice to 9 ns outside the sign-off tool, which gives the same first pulse as the full
  deck (437.3 ps on e44bfec, 455.2 ps on the layout of 4960d48), except where marked. The filter
  columns are ``make filter_rc`` at tt_27C_1v80.

  =================================================  ============  ==========  =========  ========  ======
  layout                                             ramps, fF     unit node,  pulse, ps  filter,   strap,
                                                     (even, odd)   fF                     dB        ohm
  =================================================  ============  ==========  =========  ========  ======
  no risers (4960d48)                                19.7, 25.9    2.30        455.2      5.30      157
  met3 risers (e44bfec)                              23.1, 28.3    3.14        437.3      17.40     0.79
  met4 risers, via3 pads 0.28 um high                21.0, 27.4    2.63        not run    7.47      73.6
  met4 risers, full width                            20.9, 27.2    2.63        not run    21.48     1.61
  supply tracks moved below the ramps                25.3, 28.4    3.23        not run    not run   not run
  met4 necks of 0.5 um from -0.5 um, full pads       20.7, 27.2    2.62        450.8 (1)  not run   not run
  as above, upper pads 1.0 um long                   20.5, 26.8    2.53        451.2      not run   not run
  necks from -2.5 um, vss neck at the cell edge      20.4, 26.6    2.43        452.7      21.28     5.82
  drawn: 1.0 um ``vddpi`` neck, full ``vddpi`` pad   20.6, 26.9    2.46        452.2      21.28     1.69
  =================================================  ============  ==========  =========  ========  ======

  (1) ``signoff sim signoff/sernap.toml clock_gate --corner ss_n40C_1v71`` on that layout, not
  committed.

  A via3 under 0.32 um is written to GDS without a cut, so the met4 risers with 0.28 um via pads
  left the upper tracks unjoined. The met4 ``vss`` straps of e44bfec had 0.3 um via3 pads and
  reached nothing either, so its 17.40 dB came from the met3 ``vss`` risers alone. Moving both
  supply tracks below the ramps lengthened every ramp stub and put the ``vddpi`` riser beside the
  even ramp, which was worse. Magic adds fringe from a met2 edge to any met3 or met4 within 8 um,
  so the width of a neck matters little and the pads and wide parts near the ramps matter most.

  Fix: each riser crosses the ramps as a met4 neck that widens only below the device row. The
  ``vddpi`` riser is met3 from the bus to the lower ``vddpi`` track and met4 above it, with a
  1.0 um neck from 2.5 um below the row to the upper track. The ``vss`` riser is met4 from the
  capacitor's plane to both ``vss`` tracks, with a 0.5 um neck and a 1.0 um via pad on the upper
  track. Every via3 pad is at least 0.32 um high. On the drawn layout (02e2b19) the row gives
  452.2 ps at ss_n40C_1v71 and 472.8 ps at ss_105C_1v71 (``signoff sim
  signoff/sernap.toml clock_gate``, extracted), and ``make filter_rc`` gives 21.28 dB at the
  worst unit (tt_27C_1v80) with every unit within 1.69 ohm of the capacitor.

Reference current below 0.9 times nominal
  ``make iref_sweep`` first ran at 16, 20 and 24 uA. At 16 uA the ``pi`` deck lost two clock edges
  at ss_n40C_1v71 and gave steps of -7.3 to 71.4 ps at ff_n40C_1v89, where the phase ran
  backwards at a quadrant boundary (e44bfec, extracted). The sweep also stopped at that first
  point, because ``signoff sim`` exits with 1 when a row misses, and the sweep took that for a
  failed run. It now judges every point from the figures that the deck echoed and fails only on a
  run that wrote no log, and its points are 18, 20 and 22 uA, which all held at both corners, so
  the datasheet states ±10%.

Code steps cut a slicer-clock pulse at the slow corners
  With the controls driven straight into the extracted clock path, a falling code step that
  landed within about 100 ps after a rising edge of either slicer clock cut the next high phase
  of the other clock to 356 ps (codes 5 to 4, 24 ps after ``ck0``) and 373 ps (codes 21 to 20,
  7 ps after ``ck180``) at ss_n40C_1v71. Both slicers on the cut clock kept their previous
  decision, 4 wrong in 1068 over eight instants 125 ps apart. At ss_105C_1v71 the step 72 ps after
  ``ck180`` at codes 21 to 20 cut ``ck0`` to 438 ps and cost 2 decisions (``pi_step`` with
  ``--direct``). The waveforms at ss_n40C_1v71 showed the moved unit leaving the falling odd ramp
  of slice B for the even ramp just before that ramp resets, so ``mix_b`` rose 38 ps late and
  only to 1.44 V. The first stage of chain B, whose threshold is high, let ``mid_b`` fall 17 ps
  late, ``ck180`` rose 41 ps late, and the edge of ``ck0`` that ends its high phase came a step
  early. The logic's controls change at a delay after ``clk125`` that no bench tied to the clock
  path, so on the chip they could land at any instant. The same steps with 200 ps control edges
  gave 14 wrong or lost decisions and a 245 ps pulse, so slow controls are no fix.

  Attempts, all at ss_n40C_1v71 with the controls retimed on ``ck0d`` (``signoff sim
  signoff/sernap.toml pi_step`` in its first form, which stepped up and back down at each of
  four offsets, extracted):

  ========================================================  ===========  =========  ==========
  retime                                                    controls     wrong or   narrowest
                                                            move after   lost       pulse, ps
                                                            ``ck0``, ps
  ========================================================  ===========  =========  ==========
  two flop ranks behind a ``clkbuf_4``, ``buf_2`` drivers   54 to 103    74         361
  both ranks on ``ck0d``, ``clkbuf_2`` drivers              803 to 876   14         337
  second rank on a ``clkbuf_2``, ``clkinv_2`` drivers       24 to 114    0          399
  both ranks on ``ck0d``, ``clkinv_2`` drivers              803 to 895   0          426
  ========================================================  ===========  =========  ==========

  The first attempt's ``clkbuf_4`` took 257 ps and its drivers 290 to 380 ps, which put the step
  just after a ``ck0`` edge. In the second a rail lagged its complement by 238 ps, because the
  flop's ``q`` is weaker than its ``q_n`` and a ``clkbuf_2`` rises slower than it falls, and for
  that time both transmission gates of the moved unit were half on. Without drivers the lag was
  330 ps. The third was clean but left 399 ps, 26 ps above the cut that failed.

  Fix: ``pi_retime`` in ``sernap_rx``, two flop ranks on ``ck0d`` and an equal inverter on each
  rail, which moves the controls 105 to 265 ps before a ``ck0`` edge at the slow corners. At the
  four corners ``pi_step`` counted no wrong or lost decision and a narrowest pulse of 425 to
  456 ps (``doc/clock_path.rst``, Code steps). The row ``pi_step_decisions`` holds it at both slow
  corners, and the ``pi_retime_rails`` fault takes the rails straight from the flop (16 wrong or
  lost at ss_n40C_1v71).

Model
-----

These were met while fitting the bit-by-bit model to the block runs.

Limiter shape
  A tanh limiter fitted over +-0.6 V gave a 1.5 V limit, because stage 1 is linear to 0.5 V and
  then clips hard at 0.64 V. A soft clip with a fitted sharpness over +-1.2 V follows the DC
  sweep within 4.8 mV.

Stage 2 taken as linear
  With only stage 1 limited, the model read 46 mV rms from the transistor transient at
  ss_n40C_1v71 (peaks of 500 mV against 404 mV). Stage 2 limits at its own output (473 mV),
  and its own DC sweep and limiter bring the difference to 27.5 mV.

DC sweep with the slicers attached
  The sweep took 145 s because the latches needed gmin stepping at every point. It now sweeps
  the front end alone.

Data slicer offset taken from an error slicer
  At level code 0 the error slicers show -6 to -15 mV of offset from kickback on their own tap,
  while the data slicer shows about 0.1 mV. The data slicer is now bisected on its own.

Deck title read as a failure
  The word "error" in the title of ``model_levels.sp`` tripped the log scan of the lane. The
  title was reworded.

Error-rate bit alignment
  The estimate compared each sample with the wrong bit index. This happened to agree on the
  corner parameters but read 0.3 decades off on a synthetic pulse. It is fixed and covered by a
  test.

Interpolator deck cost
  With four slicer loads the ``pi`` deck took 3.5 CPU minutes. The model runs its rising sweep
  only.

Level table cost
  The lane cost 13.2 to 17.3 CPU minutes a corner in the signoff run, against 12. Timed alone at
  ff_n40C_1v89 (12.97 CPU minutes), the model's level table took 199 s: 128 operating points of
  the whole slicer bank, one for each level code, and 39 bisection runs that each read the
  third clock edge. The dac output now comes from a dc sweep of the level DAC alone (its slicer
  gates draw no dc current), each bisection run stops after the second edge, and the lane trains
  the first of the three runs only, because the model bench judges all three. The same corner
  then cost 11.07 CPU minutes (level table 142 s, transistor lane 269 s, interpolator table
  102 s, pulse response 69 s). The trained codes, the eye and the model agreement did not
  change.

Trained phase far from the eye centre (open)
  On the models of the four corners the logic trains the sampling point 0.18 to 0.34 UI from
  the eye centre, and the transistor lane confirms each figure within 0.02 UI. The detector
  balances where the mean of the 0,1,1 samples less the mean of the 1,1,0 samples equals 2d,
  and the loop is stable only where that difference rises with phase. On the corner pulses it
  barely changes over +-0.1 UI around the centre (6.2, 7.0 and 5.8 level codes at -0.1, 0 and
  +0.1 UI at tt_27C_1v80), peaks at the centre at tt_27C_1v80 and ss_n40C_1v71, and falls at
  ff_n40C_1v89, while one step of n moves 2d by about two codes. The synthetic eyes of the
  logic cases rise by about 34 codes over the same span, so every logic case passes. With n
  forced, the nearest mean phases were -0.03 UI (ss_105C_1v71, n = 9) and -0.13 UI
  (ss_n40C_1v71, n = 9), and at tt_27C_1v80 (n = 3) and ff_n40C_1v89 (n = -7) the phase wandered
  over about 0.6 UI. The vertical margin is no better guide, because these open eyes lose only
  6.2 to 28.1 mV of height over +-0.2 UI against a level step of 4.5 to 6.2 mV. Three changes to
  the training were tried on the corner models at +-200 ppm from three start phases: a margin
  contour at 3/4 of the best (worst 0.32 UI), at 1/2 of the best (worst 0.28 UI) and n in steps
  of 1 (worst 0.36 UI, and training near its time-out). None came within 0.1 UI, and the
  training is unchanged. The remedy lies in the pulse at the slicers (peaking that gives
  h-1 - h1 a slope through the centre at every corner) or in the detector, which is an
  architecture change.

  With the drawn clock path in the lane, whose phase table moved (code 0 at 571 against 455 ps at
  tt_27C_1v80), the same training landed 0.323, 0.085, 0.179 and 0.213 UI from the centre (tt,
  ss_105C, ss_n40C, ff_n40C), against 0.072, 0.248, 0.277 and 0.353 UI before, with the model's
  run within 0.014 UI of each. The point moves with small changes, as a flat balance predicts.

  The training now centres the lock on the eye's half-height contour and bisects n on the side
  to which the lock leans. With the CTLE band limit merged it trains the tt_27C_1v80 and
  ff_n40C_1v89 models within 0.069 and 0.060 UI of the model eye centre (model bench, merge
  bb25ff2). The lane has not been rerun with it.

Bench code
----------

Two deck runners
  The lane's model stage read each block deck through a runner of its own, a copy of the
  project's ``run_deck`` with a check that every shortening substitution still matches, while the
  original stayed unused. ``run_deck`` now carries that check and the lane uses it.

Planted logic fault no longer applied
  The detector's blank of the vote that closes the previous word was rewritten as
  ``!(bit_index < 0 && blank_15)`` when the votes moved to partial sums, and the
  ``logic_odd_vote_sign`` patch still carried the old line as context, so ``git apply --check``
  refused it. Its context now follows the detector, and on a copy of this tree the logic bench
  with the patch applied misses "checker counts words without errors" in 13 of the 16
  ``acquire_p200`` cases.

Retime start-up counted as a code step
  In the clean-clone CI of 5f12f1c the ``pi_settle`` bench stopped at ff_n40C_1v89 with "the moving
  unit's control changed 3 times for 2 steps". The retime register's latches start near
  mid-rail there (1.11 V against a 0.945 V threshold), and the control crossed half of vddclk at
  0.085 ns as they resolved, then once at each step. Fix: changes before the first measured window
  are left out, a change inside a window still fails, and both rails must stand apart by half of
  vddclk at the end of each window. The same run's waveforms then gave 30.92 ps up and 31.04 ps
  down, and ``signoff sim`` at that corner 30.95 ps.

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
  after the pattern starts. The slow start was later traced to a false operating point under
  KLU (see Clock start at ss_n40C_1v71).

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

Model bench over its time limit on the CI machine
  CI of the extracted clock path failed on the CI machine after 84 minutes, where the same
  commit had passed here in 28 to 63 minutes. The part of its log that was printed shows the
  spec check failed and the model fault ``ctle_degeneration_cap`` found ``model_eye_width``
  failing without the fault too. It does not show the row's figure. Here under load the model
  bench took 14.4 to 15.2 minutes a corner against its 20-minute limit and the lane 19.5 to 23.9
  against 30, because the extracted clock path slowed the interpolator and jitter runs inside
  both, so a slower machine meets the limits first. The lane and model runs of a corner now
  share one model build through a store keyed by every input, so the second waits for the first
  instead of repeating about 11 CPU minutes, and the limits are set to about twice the wall
  time seen here under load (lane 60, model 45, level_dac 40, psij 60 minutes). In the next
  clean-clone CI here the lane took 30.4 to 38.7 minutes, because its transient now carries the
  idle and it waits for the shared model build, and psij 29.6, so their limits are now 100 and 90
  minutes.

Lane CPU above 12 minutes (open)
  At tt_27C_1v80 (one-corner runs, machine shared with other runs) the lane cost 29.6 CPU
  minutes: 18.6 for the transistor transient and its operating point, 10.1 for the block runs of
  its model (level bisection 3.7, interpolator table 3.4, jitter model 1.0), 0.4 for the pulse
  response, 0.3 for training and 0.2 for the bench's Python. The model store that shared the
  block runs with the model bench is gone, because benches share no results, so each lane pays
  for its own model. These cuts were made, and none changed a row's verdict:

  - The lane's model left out the jitter model and both noise runs (about 1.2 CPU minutes),
    because its transistor run has a clean supply and silent devices. Training then ended at the
    same code and trims with levels 45/53 instead of 46/56. With the pipelined loop, training on
    that noiseless model landed one code early, and the transistor centre error was 0.108 UI at
    tt_27C_1v80 and ss_105C_1v71 against 0.1 (clean-clone CI of adf2f5f, stopped after the
    lanes), while the model bench's first training on the full model ended at code 30 and 28
    with model centre errors of 0.058 and 0.004 UI. The lane again trains on the full model.
  - The level bisection runs with a 10 ps largest step instead of the 5 ps print step, with the
    same thresholds (224 s before, 141 s in a run where unchanged decks ran 1.1 to 1.6 times
    slower under load). A 20 ps step took 78 s but moved the odd tap's threshold by one
    bisection step (0.23 mV), and training on that model ended one code away (centre error
    0.058 UI instead of 0.007), so it was not taken.
  - The lane settles 20 ns instead of 30 ns and sends 300 bits instead of 320, which keeps
    130 ns of compared words (264 bits) and saves 10 ns of the transient. The eye did not
    change beyond 0.1 mV. A 10 ns settle lost 10 mV of eye height to the start-up.

  Two more were tried and not taken. A 50 ps largest step in a 30 ns copy of the lane deck cut
  the CPU a nanosecond from 3.35 to 3.07 s, but moved the slicer clock crossings (0.11 V at half
  swing) and the slicer input by up to 3 mV. Vectorised decisions in the model's word loop took
  it from 182 to 148 us a word, under 1 s of a 16 s training run.

  The transient alone stays above 12 minutes. The whole receiver has 1761 transistors and
  11227 equations, and the four bench clocks and the transmitter set a breakpoint every 50 to
  200 ps, so ngspice takes a time point every 13 ps with about four iterations each, about 3 CPU
  seconds a nanosecond. The rows fix about 358 ns (20 ns of settling, 130 ns of compared words,
  the 100 ns idle and 12 words after it), which is about 18 CPU minutes at this rate. The after
  run measured 31.8 CPU minutes, under a heavier load than the run before. At the load of the
  first run the cuts come to about 3.5 CPU minutes, so about 26 minutes a corner. In the
  clean-clone CI of f207a0d the lane cost 22.9 to 26.4 CPU minutes a corner.

Last code step left unjudged
  ``pi_step`` of 6c8e34e stopped 4 ns after the logic's last step and judged slots up to 1 ns
  before that, but ``pi_retime`` moves the clock path's controls 2 to 3 ns after the logic. The
  pulses that follow the last step of each pair, a falling one, were never judged, and the
  figures of that commit cover three of the four steps. The run now goes on 3 ns longer, and the
  bench fails when a step reaches the clock path less than two periods before the end of the
  judged window. At ss_n40C_1v71 it then judged 346 decisions against 298, none wrong or lost,
  with a narrowest pulse of 425.0 ps against 425.1 ps.

CI over 45 minutes
  With ``pi_retime`` in ``sernap_rx`` the clean-clone ``.ci/run`` of fccabf8 took 45.4 minutes wall
  and 350 CPU minutes. Its 620 transistors, clocked every nanosecond, raised the lane from 20.9
  to 22.4 CPU minutes a corner (5411fd3) to 30.1 to 33.6, and ``pi_step`` with its fault cost
  about 64. ``pi_step`` then took one step an offset with a 20 ps largest time step (5.2 against
  13.6 CPU minutes at ss_n40C_1v71, figures within 1 ps), but the clean-clone CI of 6c8e34e took
  48.2 minutes and 369 CPU minutes, with lanes of 33.0 to 36.7 CPU minutes on a slower day. At
  8 cores 369 CPU minutes cannot finish in 45 minutes, so the lanes' cost must come down. The
  retime register costs the lane most because every flop switches every period. The
  clean-clone CI of 135b7d2, with the same design, took 42.1 minutes and 318 CPU minutes (lanes
  of 29.7 to 32.5 CPU minutes), within the bounds but above the aim of 30 minutes and 240, so
  the same tree lands 6 minutes either side of the bound from one run to the next.

  The clean-clone CI of e4224eb took 40.4 minutes and 303.5 CPU minutes. That of 37d68b8, which
  changes only ``pi_step``'s saved vectors and one row from it, took 53.5 minutes and 405.0 CPU
  minutes, over both bounds. Every bench ran 25 to 40% longer in it, the unchanged ``pi`` runs of
  ``clock_path.toml`` included (596 against 428 s), and the lanes cost 36.5 to 40.4 CPU minutes.
  That of 7429733, with documents changed only, took 49.1 minutes and 368.3 CPU minutes, with
  lanes of 33.0 to 36.7 CPU minutes, so it stays over the wall bound alone, as does that of
  eba9786 at 47.9 minutes and 361.4 CPU minutes (lanes of 31.5 to 35.1). Not mended. The
  lanes' cost stays the open item (``lane_cpu``, ``ci_time`` in ``signoff/pending``).

  The clean-clone CI of c09dc0c took 110.6 minutes and 799.9 CPU minutes, within the 120 minutes
  of CI by less than 10. Every bench that it shares with the run of eba9786 took about twice the
  CPU time, and the ``pi`` deck with ``pi_retime`` and ``rx_bias`` costs about three times its old
  run. Not mended.

  The CI of 94bcb46 on the project's CI machine did not finish within its 120 minutes: its
  ``clock_path.toml`` log ended after 5269 s of ``pi`` runs, against 3216 s in the clean-clone run
  of the same tree here, and ``sernap.toml`` had not ended. Each lane was its model's block runs
  followed by one transient of 358 ns, which took 47.2 CPU minutes at tt_27C_1v80 here beside two
  other runs (7.8 CPU seconds a nanosecond, 14156 equations, about four iterations a time point
  of 13 ps). The idle and wake now run in a second transient of 233 ns, from the same operating
  point, beside the measured run of 158 ns, and the jitter fit runs its two codes at once, each in
  a folder of its own. ``signoff sim`` of the lane at tt_27C_1v80, with four model workers, took
  33.2 minutes wall and 68.7 CPU minutes against 65.4 CPU minutes in that CI, every row met, the
  eye 0.1 mV lower and the idle supply, energy and latency unchanged. This shortens a lane's own
  length, not its work, so a run whose cores are all busy gains nothing from it. A clean-clone CI
  of that tree (7988020) was stopped after 67 minutes, when its shell was restarted: the lanes were
  in their transients and the four ``pi`` runs of ``clock_path.toml`` had not ended, against 54
  minutes for them in the run of 94bcb46, so four model workers gained nothing under that load and
  the builds are back at two. The clean-clone CI of 506f8d4, with two, still had its lanes in their
  model builds 29 minutes into sign-off, ``model_levels`` taking 23 minutes there against 7.5 on
  an idle machine. Tried and left out: ``rshunt=1e12`` in ``model_levels`` took its run
  from 447 to 281 s, because each of its 50 operating points needs gmin stepping, but moved two
  thresholds by one bisection step, and models that differ by one bisection step have trained
  0.05 UI apart (Pipelined loop trains one code early). In ``level_dac`` it showed no gain over the
  first 11 minutes of a run. Not mended: the lanes, the model builds and the ``pi`` runs of
  ``clock_path.toml`` still need about 750 CPU minutes, so the run cannot end in less than about 95
  minutes on 8 cores.


  The CI of f5e0496 on the CI machine, with the lane split in two transients, also did not finish
  within its 120 minutes: its ``clock_path.toml`` spec took 6149 s, and ``sernap.toml`` had not
  ended. On 2026-12-25 the same work cost about twice what the CIs of 2026-12-23 printed:
  ``signoff sim`` of the model bench at tt_27C_1v80 on an idle machine took 26.5 CPU minutes on
  this tree and 27.3 on the tree of f3d593f, whose clean-clone CI of eba9786 printed 12.0 to 13.1.
  Eight copies of one deck run at once took 13% more CPU each than one alone, and sixteen no more
  than eight, so the load of a CI run does not inflate its CPU total: the work itself needs about
  700 CPU minutes at that speed. The clean-clone CI of 2623de0, the same tree, took 107.9 minutes
  and 771.3 CPU minutes with exit 0 (lanes of 61.4 to 69.8 and model benches of 30.3 to 32.6 CPU
  minutes); its last 20 minutes ran the four ``level_dac`` runs and the faults on fewer than
  eight cores. The clean-clone CI of 46d8fcb, the same code, took 99.7 minutes and 725.0 CPU
  minutes with exit 0. Tried and left out, on the ``model_levels`` deck of the model
  build run alone in ngspice: ``noopiter``, which skips the direct Newton attempt before gmin
  stepping, gave the same thresholds at tt_27C_1v80 and ss_n40C_1v71 but no gain (368 against 335
  CPU seconds at ss_n40C_1v71, both beside other runs), because the gmin stepping itself costs
  the 1 to 2 s of each operating point; ``bypass=1`` moved the thresholds by up to 9.9 mV (the top
  code's at ss_n40C_1v71 at 577.94 against 587.86 mV), so it stays off there. In the first 20 ns of
  the lane's measured transient at tt_27C_1v80, a 40 ps limit on the time step in place of 20 ps
  cut the time points by 9% (1456 against 1545) and the CPU by 9%, because the truncation error at
  the clock edges sets the steps, and device evaluation takes 68% of the run; not taken. Of the
  2327 transistors of ``sernap_rx`` (counted in its netlist), the slicer bank has 936,
  ``pi_retime`` 620, ``deser`` 504, the extracted clock path 222 and the front end 45, so the
  retime register is about a quarter of the lane, half of the ``pi`` deck and a third of
  ``pi_step``. Not mended.

Odd samples placed without the CK180 skew
  The model placed every odd sample exactly one UI after the even one, while the extracted clock
  path puts CK180 −3 to +28 ps (ss_n40C_1v71) and +2 to +14 ps (ff_n40C_1v89) off CK0 plus
  500 ps, depending on the code. The ``pi`` deck now prints the skew at every code and the model
  adds it to the odd instants. At ss_n40C_1v71 (one-corner lane run, outside CI) training moved
  from code 2 to code 1, the transistor centre error from 0.179 to 0.256 UI, and the model's
  own centre error (0.260 UI) now matches the transistor one within 0.004 UI.

Level thresholds pinned at their bracket
  The ``model_levels`` deck bracketed each level threshold at 0.9 to 1.1 times the DAC output,
  but the slicer bank's gain on a level reaches 1.23 at ss_n40C_1v71 (``level_dac`` deck), so
  the search at code 127 ended at the top of its bracket, 516.3 mV against about 559 mV, and the
  model's top level was 43 mV low there. The bracket now runs from 0.95 to 1.4 times the DAC
  output with one more bisection step, and a search that never turns on one side prints no
  threshold, so the bench fails instead of carrying a pinned figure. That check then stopped the
  lane and model benches at ff_n40C_1v89 (clean-clone CI of c7608ed): the odd error slicer's
  threshold at code 0 lay below the −15 mV end of its ±15 mV bracket, so every earlier model at
  that corner carried −14.9 mV for it. The code-0 searches now span ±40 mV in 8 steps.

Pipelined loop trains one code early
  The loop was pipelined for the 125 MHz word clock: the detector's partial sums and totals in
  two words, the proportional step in a third, the accumulator as one carry-save row and one add
  in the fourth, the decoder in a fifth, so the loop latency became 9 words and the wake's
  raised gain 1.5 times the run gain. Every off-loop sum was registered. The routed logic then
  met setup by +0.149 ns at ss_100C_1v60 and +1.892 ns at ff_n40C_1v95, with hold +0.287 and
  +0.139 ns and 0 route violations (flow bench, one run outside CI, 57.5 CPU minutes, of which
  pin access, run three times, took about 20). The logic bench passed as before (51 cases, 0
  failures, 4 listed misses) and the model's wake stayed at 13 words. But the contour training
  on the lane's model at tt_27C_1v80 ended at code 29 or 30 where the unpipelined loop ends at
  31, and the model's own centre errors were 0.058 and 0.109 UI on two models that differ only in
  the bisection step of the slicer offsets. In the transistor lane code 29 gave 0.108 UI against
  the 0.1 UI row at tt_27C_1v80 (clean-clone CI of adf2f5f, stopped after the lanes), and the
  clean-clone CI of a05f31b trained code 29 again there before it was stopped.

  Three causes were found on the tt_27C_1v80 model of that CI, with the training traced word by
  word. First, the hold started from the floor of the accumulator's mean over the tracked window.
  A lock that hovers at a code boundary spends most words in one code while that mean sits on the
  boundary, so the held code was a code below the one sampled most (mean code 30.8, held 30, in
  the unpipelined loop) or above it, and which one depended on the loop's latency. The held point
  is now the mean of the middles of the codes used. Second, the contour at V/2 spans about nine
  codes, and the interpolator's steps on its late side are larger, so its middle in codes lay 0.27
  to 1.07 codes early of the eye centre at the four corners (noiseless models). At 3V/4 it lies
  0.06 to 0.53 codes early. Third, the loop dithers by a code or more in ``run``, so the code of
  the last word was a random draw: at ss_n40C_1v71 the last word held code 24 where the mean of
  the last 512 words gives 26. The lane and the model now take the code nearest that mean. With
  the three changes the pipelined loop trained the models of the clean-clone CI of f866c47 to
  -0.008, -0.021, +0.039 and -0.004 UI (tt, ff_n40C_1v89, ss_n40C_1v71, ss_105C_1v71, model,
  first training), where the unpipelined loop with last-word codes gave -0.008, -0.089, +0.039 and
  -0.056 UI, and the pipelined loop is back in the tree. In the clean-clone CI of f207a0d the
  lane's transistor centre errors were 0.000, 0.010, 0.047 and 0.000 UI (tt, ss_105C_1v71,
  ss_n40C_1v71, ff_n40C_1v89), with no bit error, and the flow met setup by +0.310 and
  +1.856 ns.

Steps into a quadrant boundary as the decoder applies them
  The ``pi`` deck set every code's selects from the code formula. The decoder reaches a boundary
  code (0, 8, 16, 24) with the old select of its empty input and flips it a word later, and the
  empty input's ramp reaches ``mix`` through the drawn wiring (2.2 fF to ``mix``, 3.6 fF to the
  units, 1.8 fF to the other ramp in each slice), so that word moved ``ck0`` by up to 17.5 ps
  at ss_n40C_1v71. With the deck walking the decoder's words (``bench/pi_walk.inc``) the
  smallest step was 6.5 ps at ss_n40C_1v71 and 15.3 ps at ss_105C_1v71 (extracted, 263d8c3).
  Static runs of each select state on the extracted netlist (outside CI) showed the cause
  beneath: with those couplings moved to ground the select flip moved ``ck0`` by 0.3 ps, but
  the step into code 24 fell to 0.5 ps and into code 8 to 2.8 ps. The coupled empty ramp had
  been carrying those steps, and the quadrant's phase curve itself is crowded at its end, where
  the last unit leaves a ramp that falls 250 ps early.

  Attempts. Each code in its own quadrant's selects, the select moving in the word of the
  unit that empties or first loads its input: steps of 18.9 ps or more, but ``pi_step`` counted
  4 wrong decisions at codes 7 to 8 and 8 at codes 15 to 16 at ss_n40C_1v71, with a 147 ps
  ``ck180`` pulse; the select-only word alone gave none. A unit PMOS of 1.26 um: smallest steps
  15.5 to 20.6 ps at the four corners, but ``mix_fall_lead`` fell to 4.2 ps at tt_27C_1v80,
  where the row was met. A 6 um ramp reset PMOS with it raised the lead to 66 ps but gave a
  -1.6 ps step at ss_n40C_1v71. A 1.47 um PMOS cut the low time to 449 ps at ss_n40C_1v71. A
  chain input PMOS of 3 um cut the low time to 435 ps.

  Fix: unit PMOS 1.05 um and NMOS 0.84 um (from 0.84 and 0.63), and the chain's input NMOS 2 um
  (from 1.5), so that a unit whose ramp fell early weighs more in the ``mix`` edge. The drawn
  and extracted clock path gave smallest steps of 23.2, 18.4, 10.8 and 23.1 ps at tt_27C_1v80,
  ss_105C_1v71, ss_n40C_1v71 and ff_n40C_1v89, and ``mix_fall_lead`` 34.4 and 89.6 ps at
  tt_27C_1v80 and ff_n40C_1v89 (one ``signoff sim`` a corner). The lead at the slow corners,
  already open, moved to 1.2 and -40.8 ps. The decoder is unchanged.

Planted rail fault no longer costs a decision
  After the mixer units were resized (e4224eb), the planted fault ``pi_retime_rails`` (control
  rails straight from the retime flop, 330 ps apart) cut a ``ck180`` pulse to 402.7 ps at
  ss_n40C_1v71 but cost no slicer decision at either slow corner (clean-clone CI of e4224eb), so
  the row it was aimed at, ``pi_step_decisions``, no longer caught it and the faults check failed.
  The row judged a consequence that the resized clock path now tolerates, not the property that
  ``pi_retime`` gives. Fix: ``pi_step`` now also prints the least time from the last rising edge of
  either slicer clock to a change of either rail of the moving unit (row
  ``pi_step_control_instant``, at least 100 ps at both slow corners), and the fault is aimed at it.
  In the clean-clone CI of 37d68b8 the fault's rails changed 2.5 ps (ss_105C_1v71) and 38.4 ps
  (ss_n40C_1v71) after a slicer-clock edge, against 156.7 and 210.0 ps without it.

Step into code 24 under the receiver's bias and drive
  The ``pi`` deck biased ``vbn_pi`` with a bare diode-connected ``nfet_01v8`` fed by an ideal
  20 uA and drove both rails of every control from ideal sources. ``sernap_rx`` takes ``vbn_pi``
  from ``rx_bias``, whose capacitor holds it against the clocks' kickback, and drives the controls
  from the ``clkinv_2`` of ``pi_retime``. In that deck the resized mixer left the step from code
  23 to code 24, reached with the selects of 23, at 10.8 ps at ss_n40C_1v71, against at least
  10 ps. Static runs of that state on the extracted clock path at ss_n40C_1v71 (outside CI, 5 ps
  time step) gave 10.09 ps with the receiver's bias and drive, 10.19 ps with ``deser`` on
  ``ck0d`` and ``ck180d``, 10.41 ps with ideal control sources, and 10.22 ps with a 10 ps step.
  The deck now biases and drives the clock path as ``sernap_rx`` does, and on the layout of
  f3d593f it gave 10.7 ps there, with ``mix_fall_lead`` at -15.2 ps (ss_n40C_1v71) and 6.6 ps
  (ss_105C_1v71) against -40.8 and 1.2 ps in the old deck. The deck's first form measured ``ck180``
  on the edge before ``ck0``, which can follow a control move, and missed a ``cki`` edge that lay
  on its fixed window's boundary at ss_105C_1v71 and ff_n40C_1v89. It now takes ``ck180`` after
  ``ck0``, seeks ``cki`` around the last phase and fails if a control rail moves while a word's
  edges are measured.

  Attempts, with widths edited in the extracted netlist and the deck run in ngspice outside the
  sign-off tool, except where marked. Static runs hold each code with the retime register and
  ``rx_bias``, 5 ps time step, at ss_n40C_1v71. Figures are at ss_n40C_1v71 unless a corner is
  named:

  =================================================  ==========  ==========  ==================
  change                                             static      ``pi``      other rows
                                                     step, ps    deck, ps
  =================================================  ==========  ==========  ==================
  none                                               10.09       10.7        low 460.9 ps
  chain input NMOS 2 to 2.5 um (``signoff sim`` on   11.73       11.9        ``ck180`` low
  the drawn layout)                                                          449.9 ps at code 24
  chain input NMOS 2 to 3 um                         12.43       not run
  chain input NMOS 2.5 um, ramp reset PMOS 4 to      not run     3.9         lead 62.8 ps,
  5 um                                                                       58.3 ps at
                                                                             ss_105C_1v71
  chain input NMOS 2 to 2.25 um (clean-clone CI of   not run     11.5        ``model_centre_error``
  0ce0a1d)                                                                   0.117 UI at
                                                                             tt_27C_1v80
  =================================================  ==========  ==========  ==================

  A lower threshold on ``mix`` gives the unit whose ramp falls early more weight, but it also
  holds ``mid`` down longer after the early fall of ``mix``. That cuts the low time of ``ck180``
  at code 24 on the falling leg at ss_n40C_1v71. The wider reset PMOS brings the early fall of
  ``mix`` forward and meets the lead row at both slow corners, but crowds the steps into a
  boundary again.

  The 2.25 um NMOS held every clock path row, with a least low time of 454.9 ps and
  ``mix_fall_lead`` at 7.3 and -15.2 ps at the slow corners, but it made every phase of the
  clock path about 8.5 ps later (model bench at tt_27C_1v80; the same deck run through
  ``pi_retime`` in ngspice, outside CI, agreed within 0.6 ps). The +200 ppm training from 0.3 UI then ended with its mean sampling
  point 0.117 UI from the model eye centre, against at most 0.1 UI, where the 2 um path gives
  0.029 UI. A shift of the whole table is a shift of the start phase, so the training's result
  depends on the start phase by that much at this corner. The NMOS stays at 2 um, the step into
  code 24 at ss_n40C_1v71 stays at 10.7 ps in the deck, and the reference current has less room.
  On the tree of c09dc0c that step is 8.8 ps at 18 uA and 11.6 ps at 22 uA (``signoff sim`` with
  ``--at iref``), so ``iref`` must lie between 20 and 22 uA (``iref_tolerance`` in
  ``signoff/pending``).

Settled step into code 24
  The ``pi`` deck reads each word on the first ``ck0`` edge from 3.5 ns into a 5 ns word, about
  1 ns after ``pi_retime`` moves the controls. A code change moves ``vddpi`` by a few mV, which
  settles over 10 to 20 ns, so the deck's 10.6 to 10.7 ps for the step from code 23 into code 24
  (with the selects of 23) at ss_n40C_1v71 was the difference of two unsettled phases. The
  ``pi_settle`` bench (row ``pi_settled_step``) holds code 23, code 24 with the selects of 23 and
  code 23 again for 60 ns each, through ``pi_retime`` and with the ``pi_step`` deck's loads, and
  takes each phase over the last 20 ns of its hold. On the layout of 77b7f4a it read 9.50 ps up
  and 9.59 ps down at ss_n40C_1v71, against at least 10 ps. The static runs of the entry above
  (10.09 ps) held each code from the operating point with other loads.

  Attempts at ss_n40C_1v71. The first three rows have the width edited in the extracted netlist
  of 77b7f4a and the ``pi_settle`` deck run in ngspice outside the sign-off tool; the others are
  ``signoff sim`` on the drawn and extracted layout (``pi_settle``, ``pi`` of
  ``clock_path.toml``, and ``model`` at all four corners):

  =========================  ==========  =========  ==========  ==========  ====================
  chain input NMOS           settled     ``pi``     low time,   lead, ps    ``model_centre_``
                             step, ps    step, ps   ps                      ``error``, UI
  =========================  ==========  =========  ==========  ==========  ====================
  2 um (77b7f4a, drawn)      9.50        10.6       460.8       -15.02      0.060 (CI)
  2.1 um (edited)            9.83        not run    not run     not run     not run
  2.2 um (edited)            10.22       not run    not run     not run     not run
  2.3 um (edited)            10.51       not run    not run     not run     not run
  2.2 um (drawn)             10.16       11.3       456.0       -15.17      0.047
  2.3 um (drawn)             10.57       11.6       453.8       -15.25      0.084
  =========================  ==========  =========  ==========  ==========  ====================

  Fix: the chain's input NMOS is drawn at 2.2 um. The 2.3 um device gave more step but less low
  time and a training 0.084 UI off its model's centre at tt_27C_1v80 (+200 ppm). With 2.2 um the
  lead at ss_105C_1v71 is 7.2 ps (7.4 ps before) and the ``clock_gate`` narrowest pulse at
  ss_n40C_1v71 464.3 ps. In the clean-clone CI of 7da98cf the row read 10.18 ps at 20 uA, 0.18 ps
  above its limit.
  In that run the narrowest ``ck0`` or ``ck180`` low pulse across a ``pi_step`` step at
  ss_n40C_1v71, which no row holds, was 436.7 ps (443.6 ps in the CI of 2623de0), and no decision
  was wrong or lost.

Retime register started metastable
  In the clean-clone CI of 0ce0a1d, ``pi_step`` stopped at ss_n40C_1v71 with no ``ck0`` edge in
  the run of codes 4 and 5. Its operating point held the slave latches of six ``xsecond`` flops
  of ``pi_retime`` at about 0.71 V, so both rails of those controls sat at ``vdd``, the mixer got
  no edge and ``ck0d`` never clocked the flops out of that state. A real latch leaves its
  balance point on noise within a few periods, but the transient keeps it. Fix: the deck sets
  both latches of both flops of every control to the first code with nodesets (the slave latch
  alone holds only while ``ck0d`` is low at the operating point), and fails with the rail voltages
  if the moving unit's rails start alike. In the clean-clone CI of c09dc0c, with the slave
  latches set, both slow corners counted no wrong or lost decision. The lane needs no such start.
  Its operating point holds ``ck0d`` near 1.0 V (ff_n40C_1v89), so every latch of the register
  sits near mid-rail, nodesets do not move it, and the register takes the code from the first
  clock edges (operating point of the lane's deck of that CI, run again with the nodesets outside
  CI). The ``pi`` deck starts its register from its own operating point, and it fails by name if
  a clock edge is missing or a rail moves.
