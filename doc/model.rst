Bit-by-bit model
================

The model (``model/link.py``) follows the lane one bit at a time from the bench transmitter to
the four slicer decisions. It is built at each corner from block simulations made in the same
run (``model/blocks.py``), and the logic is trained on it in Icarus through cocotb. The
``model`` and ``lane`` benches are one script, ``bench/lane.py``.

Signal path
-----------

The transmitter sends the host's PRBS7 as symbols a_k of +1 and -1, so the noiseless slicer input
at a time t (in UI, bit k starting at t = k) is::

    x(t) = f2( g * f1( sum_k a_k p(t - k) ) )

where p is the response of the channel and the first CTLE stage to one symbol, f1 is the limiting
of the first stage, g is the linear response of the second stage and its slicer load (a
convolution) and f2 is the limiting of the second stage. Because the pattern repeats every 127
bits, x(t) is computed once over one period on a grid of 1/64 UI and read by linear
interpolation. Positive ``pi_code`` steps move the sampling instant later.

The linear parts come from one ngspice ``.ac`` run of the transmitter's 2 x 50 ohm, the channel
netlist (``model/channel.py``), the front end and the slicer bank, on a linear grid of 127 UI
period up to 16 GHz. The transfer to the first stage's output (``xfront.midp``, ``xfront.midn``)
gives p, and the ratio of the slicer input to it gives g. The lowest bin stands in for dc,
because the board capacitors block dc. The transfers are tapered by a raised cosine from 12 to
16 GHz to avoid ringing from the cut.

Each stage's limiting is fitted to a dc sweep as::

    f(v) = v / (1 + |v / L|^s)^(1/s)

with the limit L and the sharpness s found by least squares. The first stage is swept in the
front end alone (without the slicers, whose latches need gmin stepping at every point) over pad
inputs of +-1.2 V. The second stage is swept alone over +-1.2 V at its input, about the first
stage's output common mode, because the first stage limits before the second does. Both limits
act on the stage outputs, since a stage's output swing is bounded by its tail current at any
frequency. A model with the first limit alone read 46 mV rms high against the transient at
ss_n40C_1v71 (27.5 mV with both).

The ``lane`` bench checks the model on its own transistor run, from the end of settling to the
last bit sent. The rms and peak differences at the slicer inputs are printed as
``model_check_rms_mv`` and ``model_check_peak_mv``, and the time by which the transistors lag the
model at the best fit as ``model_check_lag_ui``. The fit is only reported. The model is never
corrected by it.

Slicers
-------

A data slicer decides 1 when x + w is above its offset plus trim times the trim step, and an
error slicer when x + w is above the level of its tap plus its offset plus its trim. A positive
trim raises the threshold. The noise w is Gaussian, with the front end's noise common to the
slicers of one instant and the slicer noise drawn for each decision. With ``cal`` asserted the
slicers see x scaled by the calibration feedthrough, with ``pd`` asserted they see zero, and
with ``ck_en`` low every slicer repeats its last decision.

In the first word after a change of ``level_e`` or ``level_o`` the changed tap moves from its old
level to the new one with a time constant of 2.2 ns (a one-code step settles in about 5 ns of
the 8 ns word), and the first two samples of the other tap's slicer see a kick of 44 mV in the
direction of the change, the largest that the level DAC deck shows when many select lines
toggle (37 to 44 mV). Both figures are parameters of the model (``tap_time_constant_ns``,
``tap_kick_mv``), not fits of the corner.

Sampling instants
-----------------

The even slicers sample at::

    t = n + theta(c) - phi + ppm * 1e-6 * n

for sample n (even), where theta(c) is the code's instant from the ``pi`` deck's table, phi is
the start phase and the last term is the drift. The odd slicers sample on CK180, one UI later
plus the skew of CK180 against CK0 at the same code, which the ``pi`` deck measures (−3 to +28 ps
at ss_n40C_1v71 and +2 to +14 ps at ff_n40C_1v89 on the extracted clock path).
theta(c) is the ``pi`` deck's phase of CK0 after the ``cki`` crossing, plus the bench clock's
delay and half its edge, plus the slicer's aperture delay, less the transmitter's start, so a
code lands on the same instant in the model and on the transistor lane. The table repeats every
32 codes (2 UI), and a move from code 31 to 0 continues the phase. Every edge of one CK0 period
shares its jitter draw with the following CK180 edge.

Controls take effect one word after they are passed, and decisions are delivered two words after
they are made, from the pad-to-word latency of the transistor lane (23 UI).

Parameters
----------

=======================  =================================  ================================
parameter                source                              notes
=======================  =================================  ================================
p, g                     ``model_ac`` (``.ac``)              channel and front end, cal off
L, s of stage 1          ``model_dc`` (``.dc``)              front end, pads +-1.2 V
L, s of stage 2          ``model_dc2`` (``.dc``)             stage 2 alone, +-1.2 V
cal feedthrough          ``model_ac_cal`` (``.ac``)          peak ratio of the pulses
theta(c)                 ``pi`` deck, ``slicer_aperture``    ``phase_c0`` to ``phase_c31``
dac output               ``model_dac`` (``.dc``)             both taps, all 128 codes
levels                   ``model_levels`` deck               even tap, three bisected codes
slicer offsets           ``model_levels`` deck               thresholds at code 0, trim 0
trim step                ``model_levels`` deck               even error slicer, trim +31
slicer noise             ``slicer_noise`` deck               rms, input-referred
front-end noise          ``model_noise`` (``.noise``)        1 MHz to 20 GHz, at the slicers
random jitter            assumed                             1 ps rms, Gaussian
deterministic jitter     ``model/psij.py``                   50 mVpp at 243 MHz, codes 4, 0
=======================  =================================  ================================

The level at a code is the dac output referred to the slicer input piecewise through the
thresholds bisected at codes 0, 64 and 127. The dac output comes from a dc sweep of the level DAC
alone, because the slicers' aux gates draw no dc current. Each bisection step reads the decision
on the second clock edge, which follows one decision on the same input. The error slicers'
offsets are their thresholds at code 0, which include the kickback on their own taps. The even data slicer's threshold is
bisected as well, and the odd data slicer is taken to match it. The trim step is the even error
slicer's threshold at trim +31 against trim 0, over 31. The ``.noise`` run uses the default
sparse solver, because KLU breaks ``.noise``.

The deterministic jitter is the peak-to-peak jitter of the slicer clocks that the analytic
supply-induced jitter model (``model/psij.py``, described in ``doc/clock_path.rst``) predicts at
the same corner for the specified ripple of 50 mVpp at 243 MHz on ``vddclk``, the worse of the
``psij`` bench's two codes (4 and 0), because the worse one changes with the corner. The lane's own supply is clean, so this figure is the one the
specification allows for, not the jitter of the simulated lane. It enters the model as a
dual Dirac at its peak-to-peak, which overstates a distribution that peaks at its ends only
slightly. The random jitter of 1 ps rms is assumed and not taken from any simulation, because
ngspice's devices are silent in transient. Both are printed by the benches (``rj_rms_ps``,
``dj_pp_ps``).

Eye and error rate
------------------

The model eye is the noiseless eye of x(t) over three periods, found by ``model/measure.py``'s
``eye`` as on the transistor lane. ``eye_height_mv`` is the largest height over the phase and
``eye_width_ui`` the widest open run at zero threshold. The eye centre is the middle of that run,
and ``phase_error_ui`` and ``eye_centre_code`` are measured from it.

The error-rate estimate is taken at the sampling instant of the trained code for each data
slicer, with its trained threshold. For each bit of one period the error probability is
Q(margin / sigma), averaged over a dual-Dirac jitter of +-dj/2 convolved with the Gaussian
random jitter, where sigma is the root sum square of the slicer and front-end noise.
``error_rate_exponent`` is -log10 of the worse slicer's rate, computed in the log domain so that
it does not underflow.

Benches
-------

Each of the two benches builds its own model from block runs in its own run folder, and nothing
is kept between runs or passed from one bench to the other. The block runs go to two workers,
longest first.

As ``model``, ``bench/lane.py`` runs every block deck of the parameter table, builds the model,
prints the model eye and trains the logic with ``model.train.train`` three times with fixed
seeds. The first training run starts at the transistor lane's own alignment with no frequency
offset, and the others run at +200 ppm and -200 ppm from other start phases. Every run must end
locked, with no calibration, level, phase or time-out flag and no checker error. The loop
dithers by a code or more about its lock in ``run``, so the code of the last word is one draw of
that dither. The trained code is the one nearest the mean sampling point of the last 512 words,
searched within eight codes of the last one, and both are printed. The largest distance of the
three mean sampling points from the model eye centre is printed as ``model_centre_error_ui``, and
the largest distance of a trained code's sampling instant from it as
``model_held_code_error_ui``. The bench then runs the wake cases and prints the error-rate
estimate.

As ``lane`` it runs the same decks and builds the same model, with its noise and jitter,
trains the first run alone on it, runs the ``pulse`` bench's single-bit response, and then the
corner's whole transistor deck with the trained code, levels and trims. Training on the model
without noise and jitter was tried and landed 0.104 to 0.109 UI from the centre at tt_27C_1v80
and ss_105C_1v71 with the pipelined loop (clean-clone CI of adf2f5f).
The transistor run settles for 20 ns after the transmitter starts, compares the words of the
next 130 ns (32 or 33 words) and then idles for the 100 ns of the idle row, followed by the 8
frozen and 4 compared words. The lane prints the model eye as ``model_eye_height_mv`` and
``model_eye_width_ui``, so that its eye rows see the transistor eye alone.

===================================  ===========================================================
figure                               definition
===================================  ===========================================================
``model.eye_height_mv``              model eye height at the data slicer inputs
``model.eye_width_ui``               model eye width at zero threshold
``model.error_rate_exponent``        -log10 of the estimated error rate, noise and jitter stated
``model.model_centre_error_ui``      largest distance of the three trainings' mean sampling
                                     points over their last 512 words from the model eye centre
``model.model_held_code_error_ui``   largest distance of the three trained codes from that centre
``lane.centre_error_ui``             trained sampling phase from the transistor eye centre
``lane.model_eye_height_error_pct``  model eye height error, in % of the transistor eye height
``lane.model_eye_width_error_ui``    model eye width error against the transistors
``lane.level_headroom``              level at code 127 over the ``pulse`` bench's h0
===================================  ===========================================================

The centre error is half the difference of the two margins from the sampling phase to the eye
edges.

Results
-------

The figures of every corner are in the datasheet's tables (``doc/datasheet_tables.rst``), which
``bench/datasheet.py`` generates from the sign-off outputs of one named run.
