Slicers and level DAC
=====================

The slicer bank (``spice/slicer_bank.spice``) holds four identical ``slicer`` cells and one
``level_dac``. The even data and error slicers are clocked by ``ck0`` and the odd ones by
``ck180``. Every slicer decides on the rising edge of its clock and holds the decision on ``q``
until its next decision has regenerated. The data slicers have both aux inputs tied to
``lvl_ref``, so their threshold is zero. The error slicers take ``lvl`` on ``auxp`` and ``lvl_ref``
on ``auxn``, so that ``ee`` and ``eo`` are 1 when (inp - inn) is above the level.

Slicer
------

The slicer is a StrongARM latch. The input pair and an auxiliary pair of the same size drive the
integration nodes ``xn`` and ``xp`` with opposite signs, and each pair has its own clocked tail.
The decision is therefore sign((inp - inn) - k (auxp - auxn)). When both pairs sit at the same
common mode and (inp - inn) equals (auxp - auxn), the two pairs carry mirrored currents, so k is 1
at the threshold even though each pair is far from linear at a few hundred mV. The level DAC
keeps ``lvl`` and ``lvl_ref`` centred on the common mode of the CTLE output for this reason.

The input pair, the aux pair and the cross-coupled NMOS are ``nfet_01v8_lvt``. All other devices
are ``nfet_01v8`` and ``pfet_01v8``. Both integration nodes are precharged by 2 um PMOS devices,
because a weaker precharge left a residue of the previous decision on the loaded nodes and the
slicer then alternated around its threshold. The NAND SR latch has the input device at the
bottom of each NMOS stack, so the load on ``outp`` and ``outn`` does not depend on the held state.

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
(W = 5 um, L = 0.5 um) and a bank of 31 unit MOS capacitors (W = 0.42 um, L = 0.15 um) in binary
groups, with the gates on the node and the source and drain on a control line. A unit is
inverted and adds its gate capacitance when its control line is low, and is off when the line
is high. A positive code loads ``xn`` and moves the threshold up, a negative code loads ``xp``.
Each control line is driven by a NAND of the magnitude bit and the sign (or its complement), so
``trim[4:0]`` = 0 leaves both banks off whatever the sign.

The control lines must be stiff in the high state. Each unit couples the falling integration
node into its control line, and a NAND holds its output high through one or two PMOS depending
on the sign. With minimum PMOS devices this gave a threshold step of 13 mV between codes +0 and
-0. The PMOS devices are 2 um wide and scale with the upper bits, which brings the difference
to below 1 mV.

The least unit is the smallest MOS gate that the PDK allows, about 0.5 fF, and 0.5 fF moved the
threshold by 44 mV on the bare integration node. The fixed load and the smaller tail
(W = 1 um) bring the step to 2.6 mV at the cost of clock-to-output delay.

Level DAC
---------

The DAC is a resistor string of 126 ``res_generic_po`` units (W = 1 um, L = 1.33 um) between a
``res_generic_po`` top resistor and a ``res_high_po`` bottom resistor, carrying 59 uA. Each unit
drops half a level step. ``lvl`` is taken from the upper half of the string through a binary
tree of PMOS switches, at 63 + code units above the centre tap, and ``lvl_ref`` from the lower
half through a second tree, at 63 - code units. At code 0 both trees select the centre tap, so
the level is exactly zero, and the common mode stays at the centre tap (1.443 V) for every code.
The string is monotonic by construction. The switches are 4 um PMOS devices, six in series, and
each output has a 7 um x 7 um MIM capacitor against slicer kickback. The DAC is always on.

=======================  =========  ==========================================================
port                     direction  function
=======================  =========  ==========================================================
``level[5:0]``           in         level code, binary
``lvl``                  out        upper output, to ``auxp`` of the error slicers
``lvl_ref``              out        lower output, to every other aux input
``vdd``, ``vss``         supply     1.8 V and ground
=======================  =========  ==========================================================

The taps are ratios of the supply, so the level scales with vdd. At 1.71 V the full scale is
expected to fall to about 476 mV, below the 500 mV that the level loop needs. This has not been
simulated yet.

Kickback from the slicers offsets the level as seen at the sampling instant. The two error
slicers load ``lvl`` and all four load ``lvl_ref``, so the offset does not cancel. It is constant
for a given code and is removed by the error slicer calibration at level code 0.

Figures
-------

All figures are from the schematic netlists at tt_27C_1v80, with junction areas and the
``cwire`` estimates. The inputs are driven through 350 ohm per side at 1.45 V common mode, the
clocks through 50 ohm with 50 ps edges, and each ``q`` is loaded by an inverter standing for the
retiming flop. In ``slicer_aperture`` the aux inputs sit at the DAC's centre tap (1.443 V at
1.80 V, a fixed fraction of ``vdd``) through 1 kohm, which keeps the deck short enough for the
lane bench to run it at every corner.

==========================  ==========  =================  ================================
figure                      value       deck               condition
==========================  ==========  =================  ================================
``trim_step_mv``            2.56 mV     slicer_trim        mean over codes -31 to +31
``trim_range_pos_mv``       79.5 mV     slicer_trim        code +31 against code 0
``trim_range_neg_mv``       79.2 mV     slicer_trim        code -31 against code 0
``aperture_ps``             70 ps       slicer_aperture    5 mV step, after clock 50%
``clk_to_q_ps``             338 ps      slicer_aperture    10 mV, slower output edge
``sensitivity_mv``          0.35 mV     slicer_aperture    two like bits after an unlike one
``clk_cap_ff``              10.5 fF     slicer_aperture    charge of one rising clock edge
``input_cap_ff``            2.9 fF      slicer_aperture    per side, clock high or low
``level_lsb_mv``            7.95 mV     level_dac          largest step, at the slicer input
``level_full_scale_mv``     500.8 mV    level_dac          error threshold, code 63 against 0
``level_settle_ns``         10.4 ns     level_dac          to half a step, both directions
``level_kickback_mv``       -4.6 mV     level_dac          level at the sampling instant, code 0
==========================  ==========  =================  ================================

The trim ranges and the level full scale are found by bisection of a DC input, one decision per
run. The decision of the third clock edge is read, because the first decision after the
operating point landed about 10 mV higher at full trim. The level settling is read from the
level sampled at each ``ck0`` sampling instant with all four slicers running, since the
kickback ripple between decisions exceeds half a step. One slicer draws 167 uA from vdd at
1 GHz with alternating decisions, and the DAC draws 59 uA.

The sensitivity is the least input that is decided correctly at two clock edges in a row after a
decision of the other sign, with both signs. A systematic offset, or a memory that repeats or
flips the last decision, therefore counts against it. Run through ``signoff sim`` on the
schematic, it is 0.42 mV at ss_105C_1v71, 0.98 mV at ss_n40C_1v71 and 0.91 mV at ff_n40C_1v89.
