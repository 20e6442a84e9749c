Design review
=============

The plan was reviewed before any design work, and a second review of the plan followed.
Each finding below held when it was worked through by hand. The table gives the failing
case, its severity, the fix taken into the design, and the run or test that covers it. A
cover named as pending is listed in ``signoff/pending`` until its part is built.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The operating point charges the 100 nF board capacitors to the first bit, so the pads
       sit at 0 V and -1.0 V and every bit of one polarity rides on the threshold.
     - serious
     - The bench transmitter stays at zero differential through the operating point and the
       first 5 ns.
     - ``lane`` fails when the long-run pad levels are asymmetric by more than 5%
       (``lane.pad_asymmetry_pct``)
   * - R2
     - Power-up while the host sends: the board capacitors charge through the 10 kohm VCM
       divider with a 2 ms time constant, and acquisition times out.
     - minor
     - ``vcm_fast`` adds a divider during settling (32 ohm Thevenin, at most 14.5 us), and
       the settle step lasts 125 us.
     - ``ctle_term`` row ``fast_charge`` at every corner; ``logic`` case
       ``bring_up_calibration`` runs the whole 125 us settle step
   * - R3
     - Offset calibration while the host sends PRBS7: a shorting switch at stage 1 leaks 25
       to 40% of the data, so the ones count is flat and the trim is wrong by 13 to 20 mV.
     - serious
     - Stage 1 has a calibration pair with its gates at VCM, and ``cal`` steers the tail
       current to it.
     - ``cal`` bench: feedthrough peak and mean with PRBS7 at the pads, row
       ``cal_data_feedthrough`` (mean within 1 mV of the quiet run) at every corner;
       ``logic`` case ``bring_up_calibration`` with 2% feedthrough
   * - R4
     - The stage-1 offset lay outside the trim loop.
     - minor
     - The calibration pair shares the stage-1 loads, so load and stage-2 offsets are
       trimmed and only the pair's own offset remains.
     - pending: model and lane offset budget
   * - R5
     - Supply-induced jitter at ss, -40 C, 1.71 V: a 600 to 800 ps clock path at 1.5 to
       2%/10 mV gives 42 to 56 ps pp against 30 ps.
     - serious
     - Interpolator core on the filtered ``vddpi`` rail, current-starved slew stages whose
       delay rises with supply, two inverting stages after the summing node, even count.
     - ``psij`` bench, ``jitter`` and ``ripple`` rows at both slow corners, on the extracted
       clock path
   * - R6
     - The one-input-per-stage jitter model cannot describe the mixer, where eight units
       driven 250 ps apart fight on one node, and misses about 30% of the jitter.
     - serious
     - Mixer modelled as k and 8 - k Thevenin sources switching at their own times, gates
       as resistors, ramp-input thresholds from DC sweeps, worst code compared.
     - ``psij_model`` row at both slow corners (``model/psij.py`` against the ``psij`` bench)
   * - R7
     - Mueller-Muller lock lies 0.19 to 0.34 UI from the eye centre, so with a 0.45 UI eye
       the sampling point can leave the eye.
     - serious
     - ``PHASE_OFFSET`` is trained after lock (see S1 and S2 for the training itself).
     - ``lane`` at every corner with codes trained on the model, row ``centre_error``
       (pending: missed at every corner); ``logic`` acquisition and training cases
   * - R8
     - The level DAC range of 300 mV lay below the main cursor (0.34 to 0.56 V), so the
       phase detector went blind.
     - serious
     - CTLE gain keeps h0 within 150 to 400 mV, the DAC spans at least 500 mV with an LSB of
       at most 8 mV, and a status bit flags an end code.
     - ``pulse`` rows on h0, ``level_dac`` rows, ``lane.level_headroom``; ``logic`` case
       ``level_at_end``
   * - R9
     - Idle: the SR latches hold stale decisions that the running deserialiser delivers, so
       the level runs to a rail, the detector votes on frozen bytes and the checker counts
       stale words.
     - serious
     - From ``ck_en`` falling until 8 words after it rises, votes, level LMS and checker are
       frozen, and the accumulator advances by the held frequency.
     - pending: cocotb idle case and wake row
   * - R10
     - A 5.10 accumulator dithers by 16 LSB of 3.8 ppm, leaving about 20 steps after 10 us
       of idle.
     - serious
     - At least 14 fraction bits, and the held frequency is the integrator averaged over
       64 words.
     - pending: wake row
   * - R11
     - Reset deadlock: ``clk125`` comes from the interpolator, whose controls are logic
       flops, and a reset that holds the divider stops ``clk125``.
     - serious
     - ``rst_n`` is a chip input resetting every logic flop asynchronously and the
       interpolator to code 0; the divider is released through two flops on the ungated
       CK0; ``clk125`` is ``clk250`` divided by two.
     - ``divider`` deck with swept release instants, row ``divider_release``; ``logic``
       reset test with ``clk125`` stopped, row ``reset_unknown``
   * - R12
     - A write of ``PI_CODE`` or the release of ``force_pi`` flips the clock by up to 180
       degrees, so the divider counts a runt and the word framing moves.
     - serious
     - Writes and releases set a target that the code walks to at one step per word.
     - ``logic`` case ``pi_code_walk``
   * - R13
     - A parallel register clocked by the divider output loads inside the setup window of
       the shift registers, and the bus changes just after the ``clk250`` edge.
     - serious
     - The parallel register runs on the deserialiser-branch CK0 with a one-in-four load
       enable, two CK0 cycles from the ``clk250`` edge, so the bus is centred on it.
     - ``deser`` deck (setup and hold margins) and ``lane`` errors at every corner; pending:
       flow slack
   * - R14
     - One-hot quadrant selects need 24 more devices than the budget allows.
     - minor
     - Ports ``pi_sel[1:0]`` and complements, each select moving only at zero weight.
     - ``pi`` bench over all codes and the wrap
   * - R15
     - The clock-path count left out the deserialiser branches.
     - minor
     - A budget of 146 devices after the parallel merge, printed by the bench.
     - ``clock_path_devices`` row, counted by the ``psij`` bench from the netlist it simulates
   * - R16
     - About 6 words of loop latency at one step per word overshoot by about 5 steps.
     - minor
     - Loop gain times latency below 2 steps.
     - ``logic`` acquisition cases at +200 and -200 ppm; pending: wake row
   * - R17
     - Stage-1 clipping after long runs is not linear, so a linear model eye is optimistic;
       CI time was understated; the trim step window was too narrow across corners.
     - minor
     - Stage 1 sized for +-0.5 V transitions, the model also fitted to a transient PRBS run,
       faults aimed at short benches, trim step 2 to 3.5 mV with at least +-60 mV range.
     - lane rows ``model_eye_height_agreement`` and ``model_eye_width_agreement``,
       ``trim_step`` and trim range rows at every corner, ``slicer_offset`` on 30 samples

Review of the first lane
------------------------

The first lane on schematics was reviewed in the same way, with its measured figures as input.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - The CTLE over-equalises. At the eye centre h1 is -0.13 to -0.33 h0 with h-1 near
       zero, so the plain Mueller-Muller balance (h-1 = h1) lies on the pulse's rising edge,
       0.42 to 0.51 UI before the eye centre at every corner. The lane passed only because
       its code was not chosen by the loop.
     - serious
     - Peaking matched to the channel, with \|h1\| at most 0.15 h0 at the eye centre at
       every corner, so the balance shift d = n L/64 (up to 0.23 L) reaches the centre.
     - ``pulse`` rows ``pulse_h1_ratio``; the lane prints ``mm_offset_ui``; ``centre_error``
       row of the lane at every corner
   * - R19
     - h0 spans 212 to 530 mV over the corners, and the level DAC reaches only 445 and
       454 mV at the slow corners, below h0 there. Every d = 1 sample reads above the
       level, L sits at its end code and the detector is blind. Six bits cannot hold both
       a 500 mV full scale and an 8 mV step.
     - serious
     - Seven-bit DAC with a full scale of at least 1.25 h0 at the same corner. h0 is held by
       the ratio of load to degeneration and a replica bias of the CTLE tail.
     - ``pulse_h0_min`` and ``pulse_h0_max`` (150 to 400 mV), ``level_full_scale``,
       ``level_lsb`` and the lane's ``level_headroom`` at every corner
   * - R20
     - One shared level alternated between L + d and L - d every word settles with a 2 to
       3.6 ns time constant, so only 0.3 to 0.5 of d acts and the model trains a code that
       the circuit does not hold.
     - serious
     - One string with two tap selectors. The even error slicer sits at L + d and casts the
       0,1,1 votes, the odd one at L - d casts the 1,1,0 votes, and both levels are static
       in run.
     - ``logic`` training cases with the phase read long after training; model agreement
       rows of the lane
   * - R21
     - d counted in DAC steps moves the balance by a fraction of the pulse that differs by
       a factor of two between ss_n40C and ff, so no step gives both reach and resolution.
     - serious
     - d = n L/64, scaled by the adapted level in the logic.
     - training on the model at all four corners (``model`` and ``lane`` benches)
   * - R22
     - Training by zero counts at a fixed 20 mV: in an open eye the run of zero counts is
       cut off by the scan's reach and its centre lies 0.07 to 0.21 UI off, and at the
       60 mV limit only one to five steps remain. A frozen accumulator drifts 0.2 UI in 64
       words at 200 ppm.
     - serious
     - Vertical-margin scan: for each n the highest level with no d = 1 sample below it is
       found by bisection, the largest margin wins, and ``phase_fail`` is set below 10 mV.
       The accumulator keeps advancing by the integrator while the votes are frozen.
     - ``logic`` cases on an open eye and on an eye at the 60 mV and 0.45 UI limit;
       ``centre_error`` at every corner
   * - R23
     - The kit's poly spread explains only part of the h0 spread. With tail current times
       load held, h0 would still span about 258 to 433 mV.
     - minor
     - Mid-band gain set by the ratio of load to degeneration, both of the same poly.
     - ``pulse_h0_min`` and ``pulse_h0_max`` at every corner
   * - R24
     - One retiming flop on the slicer-clock enable: the kit flop's clock to output is about
       610 ps at ss_n40C and 540 ps at ss_105C while the NAND's clock input is low for about
       450 ps, so the first slicer-clock low phase shrinks to 340 to 410 ps.
     - serious
     - ``ck_en`` is retimed into one enable for each slicer-clock branch, each passed
       through a latch transparent only while its own NAND's clock input is low.
     - ``clock_gate`` deck, narrowest pulse on CK0 and CK180 at every corner
   * - R25
     - At ss_n40C_1v71 ``ck0`` gives no edge for 9 ns after the bench clocks start and its
       phase then walks 112 ps in 25 ns.
     - serious
     - The cause was a false operating point of the lane deck under KLU, not the clock path
       (``doc/failures.rst``). Every transistor run now takes its operating point from the
       default solver. The slicer clocks must start within two periods and settle within 5 ps
       in 10 ns at every corner.
     - ``clock_gate`` deck, start rows at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - ``PHASE_OFFSET`` is added inside the CDR loop. The data and error slicers share
       clocks, so after training the phase detector sees the offset phase and the loop
       walks the accumulator back until the sampling point is at the Mueller-Muller lock
       again, 0.2 to 0.3 UI from the eye centre.
     - serious
     - The offset moves the detector's balance point instead of the code. R20 to R22 now
       carry it: two static taps, the even error slicer at L + d casting the 0,1,1 votes and
       the odd one at L - d casting the 1,1,0 votes, with d = n L/64 trained by a
       vertical-margin scan.
     - ``logic`` acquisition and training cases with the phase read 512 words after the
       sequencer reaches run; ``lane`` row ``centre_error`` (pending)
   * - S2
     - Phase training at 3/4 of the locked level finds no zero count in an eye that meets
       the 60 mV limit, because the weakest ones (+30 mV) lie below a level of at least
       112 mV at every offset.
     - serious
     - R22 now carries it: a vertical-margin scan in place of the fixed 20 mV level first
       chosen, with ``phase_fail`` below 10 mV.
     - ``logic`` cases ``train_limit_eye`` and ``train_limit_eye_long_tail`` at the 60 mV and
       0.45 UI limit
   * - S3
     - A held frequency error of 25 ppm over 10 us of idle (20,000 UI) leaves 0.5 UI, or
       8 interpolator steps, not 4, near the detector's unstable balance point, so the loop
       can settle on the neighbouring bit and the host's words slip by one bit.
     - serious
     - The held frequency error is limited to 12.5 ppm (4 steps), and the wake bench applies
       it with both signs and checks that no bit has slipped.
     - pending: wake row with both signs and a slip check

Review of the trained lane
--------------------------

The trained lane, the drawn clock path and the logic's flow were reviewed against a clean-clone
CI run, with the transistor pulse responses at the slicer inputs read from the lane's own runs at
every corner, the logic timed at ss_100C_1v60 and the clock path extracted once with resistance.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R26
     - With the CTLE matched to the channel the main lobe of the pulse ends about 0.8 UI from
       its peak, so h-1, h0 and h1 are flat over +-0.2 UI of the eye centre. The balance
       h-1 - h1 then rises by -7.4 to +19.9 mV/UI there, no n has a lock point near the
       centre, and the slicer offsets and the CK180 skew decide where the loop sits.
     - serious
     - Two real poles at the CTLE, one on each stage's output from its loads and MIM
       capacitors, sized at ff_n40C_1v89 because they track the poly and MIM corners. The
       degeneration capacitance is not raised.
     - ``pulse`` row ``balance_slope`` (at least 60 mV/UI) and the h0 and h1 rows at every
       corner, the crossed corner in ``doc/front_end.rst``, ``centre_error`` and ``wake``
   * - R27
     - The vertical margin is flat within 2 mV over 0.35 UI of these eyes, so a
       vertical-margin scan cannot choose n.
     - serious
     - Training centres the lock on the eye's contour at three quarters of its opening. At
       each candidate lock the opening V is found by bisection, the code is stepped out on
       both sides to 3V/4 in alternating order, and n is bisected on the sign of the
       asymmetry.
     - ``logic`` training cases, ``centre_error`` at every corner
   * - R28
     - The logic bench's synthetic eyes come from a kernel whose balance rises about
       330 mV/UI at the centre, so every case passed while every corner model failed.
     - serious
     - Training and wake cases on a narrow-lobe eye with the corners' flat balance, kept as
       listed misses where they fail, beside cases on an eye with the band-limited slope.
     - ``logic`` bench
   * - R29
     - The routed logic misses setup by 18.65 ns at ss_100C_1v60, because the detector adds
       its votes as a serial chain and the loop's step path runs through several wide adds in
       one word.
     - serious
     - Adder trees and a loop pipelined over four words, with every sum off the loop
       registered.
     - ``flow`` rows ``setup_slack_slow`` and ``setup_slack_fast``; logic bench and ``model``
       wake rows, because the pipelined loop is not cycle-exact
   * - R30
     - The vddpi filter capacitor hung behind about 76 ohm of thin met2, so the filter gave
       5.3 dB at 243 MHz at the interpolator instead of the 12.8 dB that the
       capacitance-only extraction shows.
     - serious
     - Resistor, capacitor and vddpi joined on wide straps, under 2 ohm from any unit to the
       capacitor.
     - ``make filter_rc`` (resistance and capacitance extracted, recorded in
       ``doc/clock_path.rst``), ``psij`` rows
   * - R31
     - A tap change kicks the other tap by 37 to 44 mV for one or two sampling instants and a
       one-code step settles in about 5 ns, while the common dither moved both taps every
       word.
     - serious
     - The error decisions of the word after a tap change are not used for votes or level
       LMS, in the logic and in the model.
     - ``logic`` cases, the tap sequence on the level DAC deck in ``doc/slicer.rst``,
       ``centre_error``
   * - R32
     - The lane and model benches share a stored model under ``build/``, and a clean-clone
       CI took 699 CPU minutes and 106.7 minutes wall on 8 cores.
     - serious
     - Each bench builds its own model in its own run folder, and the decks are made cheaper
       by simulating less (level DAC searches, ``clock_gate``, ``cal``, ``pi``, ``psij``). The
       flow runs pin access once, on two access points a pin, with a free site beside every
       cell and half of met1 left to the detailed router.
     - clean-clone CI from an empty build folder, with its CPU in the README (37.0 minutes
       and 263.2 CPU minutes for f207a0d); pending (``lane_cpu``)
   * - R33
     - The non-interpolated fall of one slice led the other slice's rise by only 44 ps at
       ss_105C_1v71, measured at two codes.
     - minor
     - The ``pi`` deck measures the least lead over all 32 codes.
     - ``mix_fall_lead`` row of ``signoff/clock_path.toml`` at every corner (pending at the
       slow corners)
   * - R34
     - The interpolator steps hold for a tail current of 0.8 to 1.3 times nominal, which an
       untrimmed reference can reach.
     - minor
     - The datasheet states the ``iref`` tolerance, and a sweep at the slow cold and fast
       corners records it.
     - ``make iref_sweep``, recorded in ``doc/clock_path.rst``
   * - R35
     - ``spice/front_end.spice`` carried a fixed ``.nodeset`` whose values do not follow the
       corner.
     - minor
     - The pulse bench takes its operating point as the other transistor runs do.
     - ``pulse`` rows at every corner

Faults found after sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Kit flops were simulated without junction areas or internal capacitance. Extracted, the
       divider left ``load_next`` no time at the slow corners, and the bus stayed all ones.
     - serious
     - Divider drawn in dynamic flops; kit cells simulated as extracted.
     - ``deser_load_margin`` row
   * - F2
     - At the slow corners a falling code step landing just after a slicer-clock edge cut the other
       clock's pulse to 356 ps, and its slicers kept their last decision.
     - serious
     - Controls retimed on ``ck0d`` in ``pi_retime``, equal rail drivers.
     - ``pi_step_decisions`` row
   * - F3
     - The decoder's boundary codes have two phases, because the empty input's ramp reaches
       ``mix``; entered with the old selects, the step was 6.5 ps at ss_n40C_1v71.
     - serious
     - Mixer units and chain input resized for linearity.
     - ``pi_boundary_step`` row
   * - F4
     - Whether acquisition locks depends on the level dither's phase when ``acquire`` is entered.
       With ``enable`` written at some words it ends on ``timeout`` over an open eye.
     - minor
     - Stated in the logic and the datasheet.
     - ``training_flags`` row
   * - F5
     - The ``pi`` deck read the step into code 24 at ss_n40C_1v71 about 1 ns after the controls
       moved; with ``vddpi`` settled it was 9.50 ps.
     - minor
     - Deck as in ``sernap_rx``; chain input NMOS 2.2 um, 10.16 ps settled.
     - ``pi_boundary_step`` and ``pi_settled_step`` rows
