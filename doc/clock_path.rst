Clock path
==========

The clock path turns the four 1 GHz bench clocks into the slicer clocks ``ck0`` and ``ck180`` and
the deserialiser clocks ``ck0d`` and ``ck180d``, with a phase set by a 5-bit code. It is made of
three leaf cells, ``pi_slice``, ``clk_chain`` and ``clk_couple``, joined in
``spice/clock_path.spice``. Slice A mixes I and Q and gives ``ck0``. Slice B takes the inverted
clocks on the same controls, so its output is ``ck0`` delayed by 500 ps. The size of every device
and the reason for it are given beside the device in its schematic.

Interpolator slice
------------------

Each slice has an even input, chosen from I and IB by ``pi_sel[0]``, and an odd input, chosen from
Q and QB by ``pi_sel[1]``. Both muxes are transmission gates driven by the select and its
complement. Each input then drives a current-starved inverter. Its pull-down is a switch in series
with an NMOS tail (W = 10 um, L = 0.3 um) whose gate is ``vbn_pi``, so the output falls as a
ramp of about 140 ps (80 to 20%) while the rise is fast. Because the tail current is fixed by the
bias, the ramp takes longer when the supply rises, which partly cancels the falling delay of the
inverters that follow.

The two ramps feed eight unit cells. Each unit is a transmission-gate 2:1 mux and an inverter
whose output joins the summing node ``mix``. Unit k takes the odd ramp when ``pi_therm[k]`` is
asserted and the even ramp otherwise. The rising edge of ``mix`` follows the falling ramps, and it
is this edge that sets the phase of the slicer clocks. The falling edge of ``mix`` follows the
fast rising ramps and is not interpolated, so the high time of ``ck0`` varies with the code
(405 ps to 442 ps at the typical corner).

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
included, moves one unit.

Buffer chain
------------

Each ``clk_chain`` runs on ``vddclk``. One inverter on ``mix`` drives two branches. The slicer
branch is a NAND with ``ck_en``, which holds the slicer clock high while ``ck_en`` is low. The
deserialiser branch is an inverter. Both outputs therefore pass an even number of inversions from
the bench clock. Each branch carries a 20 fF wire estimate (``cwire*``).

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
``ck_en``                                   in      slicer clock enable, retimed in the
                                                    deserialiser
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
``clk_chain``   ``mix ck_en ck ckd vddclk vss``
``clk_couple``  ``mix_a mix_b vddclk vddpi vss``
==============  ===========================================================================

Device count
------------

=========================  =========  =====
part                       per cell   total
=========================  =========  =====
``pi_slice`` x2            62         124
``clk_chain`` x2           8          16
``clk_couple``             6          6
clock path                            146
=========================  =========  =====

No two devices share all their terminals, so netgen's merge of parallel devices leaves the count
unchanged. The ``cwire*`` estimates are not devices.

Results
-------

The ``pi`` testbench (``bench/pi.sp``) drives the clock path from the bench clocks through 50 ohm
with 50 ps edges, biases ``vbn_pi`` from a diode-connected ``nfet_01v8`` (W = 2 um, L = 1 um) at
20 uA and steps the code up from 0 to 31 and across the wrap to 0, then down across the wrap to
31 and on to 0, 4 ns a code. The
slicer and deserialiser clock pins are 30 fF and 60 fF capacitors on each output. A step is the
move of the ``ck0`` rising edge (50% of vddclk) from code c to c + 1, taken on both legs of the
sweep.

The typical row comes from ``signoff sim`` on the schematic. The other corners were run with the
same deck and the corner's model header outside the sign-off tool.

===============  ============  ============  ============  ==========  ============  ===========
corner           step min, ps  step max, ps  code 0, ps    skew, ps    vddclk, mA    vddpi drop,
                                                                                     mV
===============  ============  ============  ============  ==========  ============  ===========
tt_27C_1v80      19.4          36.7          450           0.2         1.05          21.0
ss_n40C_1v71     22.3          36.7          555           0.3         0.91          17.4
ss_105C_1v71     17.3          38.3          541           0.1         0.95          21.8
ff_n40C_1v89     23.5          34.3          403           0.2         1.16          20.2
===============  ============  ============  ============  ==========  ============  ===========

The phase rises monotonically over all 32 codes and the wrap at every corner, and the smallest
step is always the first of a quadrant. Skew is the largest
deviation of ``ck180`` from ``ck0`` plus 500 ps, which is zero by symmetry on the schematic.

The filter alone, with a 0.42 mA load, attenuates a ``vddclk`` ripple at 243 MHz by 12.8 dB at the
typical corner, 13.5 dB and 14.5 dB at the two slow corners and 11.2 dB at the fast corner.

Not yet done
------------

The slicer and deserialiser clock loads are capacitors until those cells are connected. The
``pi`` deck does not print the device count, because ngspice offers no way to count instances
inside a deck. The supply-induced jitter and the drawn layout are not yet simulated.
