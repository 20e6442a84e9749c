Front end
=========

The front end terminates the pads and equalises the received signal for the four slicers. It
is made of three leaf cells, ``rx_term``, ``rx_bias`` and ``ctle_stage``, joined in
``spice/front_end.spice`` with two instances of the CTLE stage in series. The size of every
device and the reason for it are given beside the device in its schematic.

Termination
-----------

Each pad is terminated by 50 ohm of ``res_generic_po`` to the centre tap. The kit model of this
resistor has no contact heads, so the head resistance is passed through the model's series
parameter ``r`` (145 ohm per licon at typical, divided by the licons across the width) and the
body is shortened so that each leg is 50 ohm in total. The parameter follows the process corner
because it is written in terms of ``sw_rcp1``.

The centre tap is held at 2/3 of vdd by three equal ``res_high_po`` units of 3.3 kohm and is
decoupled by 3.6 pF of MIM capacitance. While ``vcm_fast`` is asserted, a second divider with
legs of 300 ohm and 600 ohm (switch included) is connected to the tap. Its Thevenin resistance
is 200 ohm, the same as two 400 ohm legs, and its ratio matches the slow divider, so the tap
does not step when it is released. Note that both board capacitors charge in common mode
through the transmitter, the termination legs and this divider in series, which gives a time
constant of 43 us.

Bias
----

The 20 uA reference current enters a diode-connected ``nfet_01v8`` (W = 2 um, L = 1 um). A
PMOS mirror copies it into two diodes:

- ``vbn_pi``, a diode of W = 2 um, L = 1 um carrying 20 uA, decoupled by 0.8 pF so that clock
  kickback from the interpolator is held off the mirror. Only gates may be connected to it.
- ``vbn_ctle``, a diode of W = 11.2 um, L = 0.5 um carrying 160 uA, which biases the CTLE tails.
  The current is high so that the charge that the tails inject when they restart after
  power-down is removed within a few nanoseconds. The mirror ratio is set slightly above the
  width ratio because the tails run at a lower drain voltage than the diode.

CTLE stage
----------

Each stage is an NMOS pair (W = 60 um, L = 0.15 um) with split tails of 1 mA. The two sources
are joined by Rs = 500 ohm of ``res_generic_po`` in parallel with Cs = 0.97 pF of MIM
capacitance, which places the zero near 330 MHz. The loads are 310 ohm poly resistors that meet
at one node, fed from vdd through a single PMOS switch of about 20 ohm. Because the switch
carries the current of both sides, it drops only common-mode voltage and the differential gain
depends on the poly loads alone. The pair is
crossed so that the stage does not invert, and ``outp`` rises when ``inp`` rises.

The first stage takes the pads at the centre-tap voltage of 1.2 V. Its wide input devices keep
the sources near 0.38 V, which leaves a tail in saturation when its input falls by 0.25 V. With the
degeneration the stage remains linear for 0.5 V of differential input. The second stage takes
the first stage's output at 1.44 V and has ample headroom.

Calibration pair
~~~~~~~~~~~~~~~~

A second pair with both gates on ``calin`` drains into the same loads and has its own 2 mA
tail. When ``cal`` is asserted, the gates of the signal tails are pulled to vss and the
calibration tail is connected to the bias. The loads still carry 1 mA each, so the next stage
sees zero differential at its normal common mode while the host keeps sending. In the first
stage ``calin`` is the centre tap. In the second stage ``cal`` and ``calin`` are tied to vss.

Power-down
~~~~~~~~~~

When ``pd`` is asserted, the PMOS switch opens the drain path of both pairs. The tail gates
stay biased. The tails pull the sources and outputs low while the bias line keeps its voltage. On release, the outputs recover through the loads within the time given below.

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
     - 1 connects the 200 ohm divider to the centre tap

Results
-------

The figures below are from the schematic at ``tt_27C_1v80``, with stage 2 loaded by 100 fF per
side in place of the slicers. Peaking is the gain at 1 GHz over the gain at 1 MHz, which lies
far above the corner of the board capacitors.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - deck
   * - peaking of stage 1 at 1 GHz
     - 7.5 dB
     - ``bench/ctle.sp``
   * - peaking of stage 2 at 1 GHz
     - 7.2 dB
     - ``bench/ctle.sp``
   * - low-frequency gain, pads to output
     - -3.7 dB
     - ``bench/ctle.sp``
   * - gain at 1 GHz, pads to output
     - 11.0 dB
     - ``bench/ctle.sp``
   * - largest gain, pads to output
     - 13.7 dB at 2.0 GHz
     - ``bench/ctle.sp``
   * - output common mode
     - 1.44 V
     - ``bench/ctle.sp``
   * - supply current, front end
     - 4.49 mA
     - ``bench/ctle.sp``
   * - stage 1 gain compression at 0.5 V differential
     - 2.2%
     - ``bench/ctle_linear.sp``
   * - lowest tail drain voltage at 0.5 V differential
     - 0.24 V
     - ``bench/ctle_linear.sp``
   * - centre tap
     - 1.200 V (0.667 of vdd)
     - ``bench/ctle_term.sp``
   * - differential termination
     - 100.0 ohm
     - ``bench/ctle_term.sp``
   * - common-mode time constant with ``vcm_fast``
     - 43 us
     - ``bench/ctle_term.sp``
   * - pad common-mode error 125 us after power-up
     - 79 mV
     - ``bench/ctle_term.sp``
   * - restart after power-down, to 2% of the final output
     - 3.7 ns
     - ``bench/ctle_pd.sp``
   * - supply current in power-down
     - 0.39 mA
     - ``bench/ctle_pd.sp``
   * - output with ``cal`` and 0.5 V held at the pads
     - below 1 uV
     - ``bench/ctle_cal.sp``
   * - output common-mode shift with ``cal``
     - -0.6 mV
     - ``bench/ctle_cal.sp``
   * - data rejection with ``cal`` at 1 GHz
     - 35 dB
     - ``bench/ctle_cal.sp``

The single-bit response is taken through the project channel with ``bench/ctle_pulse.sp``. The
bit is 1.0 V at a matched load (2.0 V open circuit) for 500 ps. Cursors are quoted in the symbol
convention used by the error slicers, which is half of the response to this bit, and are read
every 500 ps from the peak.

.. list-table::
   :header-rows: 1

   * - figure at the output
     - value
   * - main cursor h0
     - 266 mV
   * - first pre-cursor
     - 0 mV
   * - first and second post-cursors
     - -84 mV and -4 mV
   * - peak after the transmitter edge
     - 1445 ps
   * - main cursor at the pads
     - 192 mV

The response is over-equalised at its peak, where the first post-cursor is negative.

Device mismatch is not simulated, so the calibration pair's own offset is not in these figures.
None of the figures has been checked at the slow and fast corners.
