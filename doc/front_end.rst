Front end
=========

The front end terminates the pads and equalises the received signal for the four slicers. It
is made of three leaf cells, ``rx_term``, ``rx_bias`` and ``ctle_stage``, joined in
``spice/front_end.spice`` with two instances of the CTLE stage in series. The size of every
device and the reason for it are given beside the device in its schematic.

The CTLE is matched to the channel rather than set for a peaking target. Its low-frequency gain
is set by the ratio of load to degeneration, both of ``res_generic_po``, and its tail current
comes from a replica of the loads, so that the tail current times the load resistance is a fixed
fraction of vdd. The main cursor and the first post-cursor at the slicer inputs then stay inside
their limits at every corner without a trim. A MIM capacitor on each stage output limits the band,
so that the pulse's main lobe is wide enough for the baud-rate phase detector.

Termination
-----------

Each pad is terminated by 50 ohm of ``res_generic_po`` to the centre tap. The kit model of this
resistor has no contact heads, so the head resistance is passed through the model's series
parameter ``r`` (``2*sw_rcp1`` divided by the licons across the width) and the body is shortened
so that each leg is 50 ohm in total at the typical corner. The parameter follows the process
corner because it is written in terms of ``sw_rcp1``. Note that the poly sheet, the heads and the
temperature coefficient together move the differential termination from 74 ohm to 133 ohm over
the corners.

The centre tap is held at 2/3 of vdd by three equal ``res_high_po`` units of 3.3 kohm and is
decoupled by 3.6 pF of MIM capacitance. While ``vcm_fast`` is asserted, a second divider is
connected to the tap. Its upper leg is a 40 ohm poly resistor (W = 10 um) behind an 8 ohm PMOS
switch, and its lower leg an 80 ohm poly resistor of half the width behind a 16 ohm NMOS switch.
Because the lower resistor has the same length and half the width, both its body and its heads
are twice those of the upper one, so the ratio of the fast divider matches the slow one at every
corner and the tap does not step when ``vcm_fast`` is released. The Thevenin resistance is
32 ohm, and the divider draws about 12 mA at the typical corner while it is connected.

The board capacitors charge in common mode through the transmitter, the termination legs and
this divider in series. The time constant is 10.5 us at the typical corner and at most 14.5 us,
so the settle step of the logic must last at least 73 us.

Bias
----

The 20 uA reference current enters a diode-connected ``nfet_01v8`` (W = 2 um, L = 1 um). A PMOS
mirror copies it into ``vbn_pi``, a diode of W = 2 um, L = 1 um decoupled by 0.8 pF so that
clock kickback from the interpolator is held off the mirror. Only gates may be connected to
``vbn_pi``. The same mirror gives the 80 uA tail of the replica amplifier.

The CTLE tail current is set by a replica loop. A PMOS (M6) drives a string of 16 units
identical to the CTLE loads (W = 3 um, L = 16.72 um, with heads) to ground. An amplifier with a
PMOS input pair compares the top of the string with 2/7 of vdd, taken from seven ``res_high_po``
units, and drives the gate of M6. A copy of M6 four times wider feeds the diode on
``vbn_ctle`` (W = 60 um, L = 0.5 um), and each CTLE tail is twice that diode, so

    I_tail x R_load = 8 x (2/7) x vdd / 16 = vdd / 7

whatever the sheet resistance, heads and temperature. The table below gives the measured load
drop, which holds within 3% of its ratio to vdd. The dominant pole of the loop is on the gate
of M6 (0.2 pF of MIM to vdd). ``vbn_ctle`` is decoupled by 2 pF, and the diode carries four
times the replica current to keep its impedance low, so the charge that the tails inject when
they restart after power-down is removed well within one word.

.. list-table:: Bias at each corner (schematic, operating point of the front end)
   :header-rows: 1

   * - corner
     - replica current
     - tail current
     - load drop
     - load drop over vdd
   * - tt_27C_1v80
     - 104 uA
     - 796 uA
     - 0.247 V
     - 0.137
   * - ss_105C_1v71
     - 76 uA
     - 583 uA
     - 0.235 V
     - 0.137
   * - ss_n40C_1v71
     - 86 uA
     - 640 uA
     - 0.227 V
     - 0.133
   * - ff_n40C_1v89
     - 141 uA
     - 1088 uA
     - 0.259 V
     - 0.137

CTLE stage
----------

Each stage is an NMOS pair (W = 60 um, L = 0.15 um) with split tails (W = 120 um, L = 0.5 um).
The two sources are joined by Rs = 370 ohm of ``res_generic_po`` in parallel with Cs = 0.8 pF of
MIM capacitance. The loads are 305 ohm poly resistors that meet at one node. Six load units in
parallel feed that node from the drain switch, so the output common mode sits a further third
of the load drop below vdd and tracks the swing. The pair is crossed so that the stage does not
invert, and ``outp`` rises when ``inp`` rises.

The low-frequency gain of a stage is close to 0 dB, because the loads are near Rs/2 and the
pair transconductance is degenerated by Rs. The boost above the zero is set by gm Rs, and both
the zero (Rs Cs) and the output pole move with the resistor and capacitor corners, so the
peaking at 1 GHz spans 2.3 dB to 3.7 dB per stage over the corners with the band limit below.
Cs and Rs are chosen so that the worst over-equalised corner (ss_105C_1v71) and the worst
under-equalised corner (ff_n40C_1v89) sit at about the same distance from the limit on the first
post-cursor.

The first stage takes the pads at the centre-tap voltage of 1.2 V. With 0.5 V of differential
input held after a long run, the lowest tail drain stays 0.20 V above ground at the slow cold
corner, twice the tail's saturation voltage of 0.10 V, so the tail is not clipped. It still loses
7% of its current against the other tail there, and the stage gain compresses by 13.5% at most.
The second stage takes the first stage's output at 1.45 V at the typical corner and has ample
headroom.

Band limit
~~~~~~~~~~

Each stage output is loaded by a ``cap_mim_m3_1`` capacitor to vss (11.5 um square, 273 fF at
the typical capacitor corner), which with the 305 ohm load and the wiring and gate loads forms
one real pole a stage. Without it the main lobe of the pulse at the slicer inputs ended within
one UI of its peak, so h-1, h0 and h1 hardly moved near the eye centre. The Mueller-Muller
balance h-1 - h1 then changed by only -11.0 to +23.9 mV/UI there (``pulse``, schematic, at the
four corners without the capacitors), and no balance shift of the logic had a lock point near
the centre. The two poles stretch the lobe past one UI on both sides of the peak.

The poles are set by poly and MIM, so they move with the resistor and capacitor corners: their
RC is about 0.76 of typical at ff_n40C_1v89 and 1.32 at ss_105C_1v71. The capacitors are
therefore sized at ff_n40C_1v89, where the poles are highest and the balance slope is least
(237 fF there). The size trades that slope against h1, which the band limit pushes positive at
the same corner. On the ``pulse`` bench at ff_n40C_1v89 (schematic), 11 um squares gave
56.7 mV/UI with h1/h0 = 0.134, 11.5 um squares give 74.9 mV/UI with 0.136, and 12 um squares
gave 75.3 mV/UI with 0.144. Cs is not raised to win back the peaking, because more boost
narrows the lobe again.

Note that the balance at ff_n40C_1v89 is curved, because h-1 stays near zero until the sampling
point passes the eye centre. Read from the waveforms of the same run, the least-squares slope
over +-0.1 UI is 58.6 mV/UI about a point 0.04 UI before the centre and 100.1 mV/UI about a
point 0.04 UI after it, so the figure at that corner depends on where the eye centre is found.

Calibration pair
~~~~~~~~~~~~~~~~

A second pair with both gates on ``calin`` drains into the same loads and has its own tail of
twice the signal tail. When ``cal`` is asserted, the gates of the signal tails are pulled to vss
and the calibration tail is connected to ``vbn_ctle``. The loads still carry the same current, so
the next stage sees zero differential at its normal common mode while the host keeps sending.
In the first stage ``calin`` is the centre tap. In the second stage ``cal`` and ``calin`` are
tied to vss. The tail gate switches are 40 um wide, because 8 um switches lose their drive at
the slow cold corner and slowed the tail gates after power-down to a time constant of several
nanoseconds.

Power-down
~~~~~~~~~~

When ``pd`` is asserted, the PMOS switch opens the drain path of both pairs. The tail gates
stay biased. The tails pull the sources and outputs low while the bias line keeps its voltage.
On release, the outputs recover through the loads within the time given below.

Operating point
~~~~~~~~~~~~~~~

Under KLU, gmin stepping can stop on a false operating point of the loaded front end, with the
replica loop or the centre tap far from its value, and ngspice does not report it as an error.
The front end therefore carries no ``.nodeset`` of its own. Every transient that holds it, the
``pulse`` bench included, finds its operating point with the default solver first and hands it
to the KLU transient as nodesets (``bench/stimulus.py``), and fails if the transient starts at
another supply current. The ``pulse`` bench starts its pattern 25 ns into the run and checks
that the slicer-input common mode moves by less than 2 mV in the 20 ns before it. The CTLE decks
use the default solver throughout.
Without the band limit, the shared operating point moved h0 by at most 2.2 mV and h1/h0 by at
most 0.004 against the start from rest (``pulse``, schematic, at the four corners).

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports, in order
   * - ``front_end``
     - inp inn outp outn iref vbn_pi pd cal vcm_fast vdd vss
   * - ``rx_term``
     - inp inn vcm vcm_fast vdd vss
   * - ``rx_bias``
     - iref vbn_ctle vbn_pi vdd vss
   * - ``ctle_stage``
     - inp inn outp outn calin vbn pd cal vdd vss

.. list-table::
   :header-rows: 1

   * - port of ``front_end``
     - meaning
   * - ``inp``, ``inn``
     - pads, after the channel's own pad capacitance
   * - ``outp``, ``outn``
     - equalised output to the four slicer inputs
   * - ``iref``
     - 20 uA reference current into the slice
   * - ``vbn_pi``
     - bias gate voltage for the interpolator's starved stages
   * - ``pd``
     - 1 opens the CTLE drain switches
   * - ``cal``
     - 1 steers the first stage's tail current to the calibration pair
   * - ``vcm_fast``
     - 1 connects the 32 ohm divider to the centre tap

Results
-------

Every figure below is from the schematic netlists, run through ``signoff sim`` one bench and one
corner at a time with the band limit in place and the ``pulse`` bench on the shared operating
point. The ``ctle`` and ``ctle_pd`` decks load stage 2 with 100 fF per side, and the ``pulse``
bench loads it with four ``slicer`` cells clocked from 50 ohm bench clocks. Peaking is the gain
at 1 GHz over the gain at 1 MHz, which lies far above the corner of the board capacitors.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - row (bench)
     - limit
     - tt_27C_1v80
     - ss_105C_1v71
     - ss_n40C_1v71
     - ff_n40C_1v89
   * - ``pulse_h0_min``, ``pulse_h0_max`` (``pulse``)
     - 150 to 400 mV
     - 215.6 mV
     - 252.1 mV
     - 265.2 mV
     - 199.0 mV
   * - ``pulse_h1_ratio`` (``pulse``)
     - at most 0.15
     - 0.065
     - 0.060
     - 0.026
     - 0.136
   * - ``balance_slope`` (``pulse``)
     - at least 60 mV/UI
     - 107.2 mV/UI
     - 187.5 mV/UI
     - 146.9 mV/UI
     - 74.9 mV/UI
   * - ``ctle_restart`` (``ctle_pd``)
     - at most 8 ns
     - 2.28 ns
     - 3.42 ns
     - 3.32 ns
     - 1.42 ns
   * - ``fast_charge`` (``ctle_term``)
     - at most 25 us
     - 10.5 us
     - 14.5 us
     - 12.6 us
     - 7.1 us
   * - ``cal_data_feedthrough`` (``cal``)
     - at most 1 mV
     - 0.020 mV
     - 0.014 mV
     - 0.011 mV
     - 0.045 mV

.. list-table:: Pulse response at the slicer inputs (``pulse``)
   :header-rows: 1

   * - figure
     - tt_27C_1v80
     - ss_105C_1v71
     - ss_n40C_1v71
     - ff_n40C_1v89
   * - main cursor h0
     - 215.6 mV
     - 252.1 mV
     - 265.2 mV
     - 199.0 mV
   * - first pre-cursor h-1
     - 3.6 mV
     - 8.3 mV
     - 5.1 mV
     - 2.5 mV
   * - first post-cursor h1
     - 14.1 mV
     - 15.0 mV
     - 6.9 mV
     - 27.1 mV
   * - h1 / h0
     - 0.065
     - 0.060
     - 0.026
     - 0.136
   * - balance slope at the eye centre
     - 107.2 mV/UI
     - 187.5 mV/UI
     - 146.9 mV/UI
     - 74.9 mV/UI
   * - plain Mueller-Muller balance from the eye centre
     - 0.085 UI
     - 0.036 UI
     - 0.013 UI
     - 0.174 UI
   * - eye centre after the bit starts at the transmitter
     - 1680 ps
     - 1750 ps
     - 1714 ps
     - 1640 ps

The cursors are taken at the peak-distortion centre of the eye and one UI either side, in the
symbol convention of the error slicers (half the response to one +1 bit against a run of -1
bits). The balance slope is the least-squares slope of h-1 - h1 against the sampling phase over
+-0.1 UI of the eye centre, and it is positive where the balance rises with a later phase. The
balance offset is negative where the balance lies before the centre.

The lane prints the same slope for its own transistor pulse (``balance_slope_mv_per_ui``) and
for the model's pulse through its limiters (``model_balance_slope_mv_per_ui``). Built once
outside CI from the model bench's front-end block runs alone (``.ac`` and DC sweeps, schematic),
the model's pulse gives 118.1, 216.1, 148.0 and 78.8 mV/UI in the order of the table above, and
h1/h0 of 0.052, 0.001, -0.001 and 0.142.

.. list-table:: Block figures
   :header-rows: 1

   * - figure (deck)
     - tt_27C_1v80
     - ss_105C_1v71
     - ss_n40C_1v71
     - ff_n40C_1v89
   * - peaking of stage 1 and stage 2 at 1 GHz (``ctle``)
     - 3.1, 2.9 dB
     - 3.2, 3.0 dB
     - 3.7, 3.5 dB
     - 2.6, 2.3 dB
   * - low-frequency gain, pads to output (``ctle``)
     - -1.6 dB
     - -1.9 dB
     - -0.9 dB
     - 0.4 dB
   * - gain at 1 GHz, pads to output (``ctle``)
     - 4.5 dB
     - 4.4 dB
     - 6.2 dB
     - 5.2 dB
   * - highest gain, pads to output, and its frequency (``ctle``)
     - 4.6 dB, 1.20 GHz
     - 4.7 dB, 0.79 GHz
     - 6.2 dB, 1.00 GHz
     - 6.9 dB, 1.91 GHz
   * - output common mode (``ctle``)
     - 1.441 V
     - 1.371 V
     - 1.381 V
     - 1.509 V
   * - supply current, front end (``ctle``)
     - 3.93 mA
     - 2.91 mA
     - 3.16 mA
     - 5.31 mA
   * - stage 1 compression at 0.5 V differential (``ctle_linear``)
     - 9.3%
     - 11.0%
     - 13.5%
     - 11.9%
   * - lowest tail drain voltage at 0.5 V differential (``ctle_linear``)
     - 0.30 V
     - 0.27 V
     - 0.20 V
     - 0.34 V
   * - differential termination (``ctle_term``)
     - 100.0 ohm
     - 133.3 ohm
     - 117.1 ohm
     - 73.7 ohm
   * - centre tap over vdd, slow and fast divider (``ctle_term``)
     - 0.667, 0.671
     - 0.667, 0.676
     - 0.667, 0.664
     - 0.667, 0.656
   * - pad common-mode error 125 us after power-up (``ctle_term``)
     - 0.4 mV
     - 1.8 mV
     - 0.9 mV
     - 0.1 mV
   * - supply current in power-down (``ctle_pd``)
     - 0.80 mA
     - 0.63 mA
     - 0.66 mA
     - 1.03 mA
   * - data rejection with ``cal`` at 1 GHz (``ctle_cal``)
     - 27.5 dB
     - 19.3 dB
     - 19.3 dB
     - 31.8 dB
   * - output common-mode shift with ``cal`` (``ctle_cal``)
     - 0.14 mV
     - 0.17 mV
     - 0.25 mV
     - 0.00 mV

Calibration feedthrough run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/cal.py`` runs the front end and the slicer bank behind the channel with ``cal``
asserted, in one transient. The pads stay at rest from 15 ns to 23 ns, eight whole clock periods
of slicer kickback, which give the peak and mean without data (``quiet_peak_mv``,
``quiet_mean_mv``). PRBS7 starts at 23 ns, and after a 10 ns settle one whole period of 127 UI
gives ``feedthrough_peak_mv`` and ``feedthrough_mean_mv``. ``mean_shift_mv`` is the difference of
the two means. Until this change a second run with the transmitter at rest stood for the run
without data and was averaged over the same 127 UI as the data.

One run of each version (``signoff sim signoff/sernap.toml cal --corner C``, schematic, CPU as
the user time of the command on a shared machine with a load of 8 to 10 on 8 cores):

=============  ==========  ==========  ==============================================
corner         CPU before  CPU after   figures before and after, mV
=============  ==========  ==========  ==============================================
tt_27C_1v80    215 s       156 s       ``mean_shift_mv`` 0.020, 0.019;
                                       ``quiet_peak_mv`` 0.424, 0.413;
                                       ``quiet_mean_mv`` 0.007, 0.006;
                                       ``feedthrough_peak_mv`` 4.45, 4.43;
                                       ``feedthrough_mean_mv`` 0.026, 0.025
ss_n40C_1v71   231 s       161 s       ``mean_shift_mv`` 0.011, 0.020;
                                       ``quiet_peak_mv`` 0.548, 0.392;
                                       ``quiet_mean_mv`` -0.010, -0.017;
                                       ``feedthrough_peak_mv`` 5.840, 5.843;
                                       ``feedthrough_mean_mv`` 0.001, 0.003
=============  ==========  ==========  ==============================================

The quiet peak at ss_n40C_1v71 is lower because the eight periods at rest miss a larger
excursion that the 127 UI of the earlier run without data caught. The mean shift is 0.02 mV or
less at both corners, against the 1 mV limit. The earlier version ran its two transients in
parallel, so its wall time was about that of one run.

Crossed corners
~~~~~~~~~~~~~~~

The decks were also run once, outside CI, at corners that the specification's ranges allow but
the configuration does not list, through a copy of the configuration with these corners added.
Slow and cold at low supply is the listed ss_n40C_1v71 corner itself. All rows held, but h0 and
h1/h0 at ff, 105 C, 1.71 V with low resistors and capacitors sit at their limits (150.2 mV
against 150 mV and 0.149 against 0.15), because the band limit lowers h0 and raises h1 most
where the devices are fast and the poles high.

.. list-table:: Crossed corners (schematic)
   :header-rows: 1

   * - figure
     - ff, 105 C, 1.71 V, res and cap low
     - ss, 27 C, 1.80 V, res and cap low
     - ff, 27 C, 1.80 V, res and cap high
   * - h0 (``pulse``)
     - 150.2 mV
     - 168.6 mV
     - 274.6 mV
   * - h1 / h0 (``pulse``)
     - 0.149
     - 0.129
     - 0.043
   * - balance slope at the eye centre (``pulse``)
     - 72.6 mV/UI
     - 77.3 mV/UI
     - 162.8 mV/UI
   * - data feedthrough with ``cal``, mean shift (``cal``)
     - 0.014 mV
     - 0.001 mV
     - 0.039 mV
   * - restart after power-down (``ctle_pd``)
     - 2.37 ns
     - 2.11 ns
     - 2.53 ns
   * - fast-charge time constant (``ctle_term``)
     - 8.7 us
     - 8.2 us
     - 13.1 us
   * - peaking of stage 1 at 1 GHz (``ctle``)
     - 2.3 dB
     - 2.5 dB
     - 3.6 dB
   * - differential termination (``ctle_term``)
     - 84.0 ohm
     - 78.4 ohm
     - 123.6 ohm

Device mismatch is not simulated, so the offset of the calibration pair and of the replica
amplifier is not in these figures.
