Channel
=======

The channel stands for the board trace and package between the host transmitter and the
receiver pads. It is made of two uncoupled 50 ohm legs, which form a 100 ohm differential
line. Each leg is described by RLGC values with skin and dielectric loss, and the netlist that
ngspice simulates is a ladder fitted to those values. Both are written by ``model/channel.py``.

Line
----

The series impedance of a leg is Rdc + Rs sqrt(f) (1 + j) + j 2 pi f L, where the imaginary part
of the skin term is the internal inductance that belongs to a skin resistance rising as sqrt(f).
This keeps the analytic model causal. The shunt admittance is 2 pi f C (tan delta + j). The
values are totals over the length of one leg.

============================  ======================
quantity                      value
============================  ======================
characteristic impedance      50 ohm
delay                         1.0 ns
L                             50 nH
C                             20 pF
Rdc                           5 ohm
Rs                            6.105 mohm/sqrt(Hz)
tan delta                     0.02
============================  ======================

Between 100 ohm differential terminations the line alone loses 14.1 dB at 1 GHz. The value is
set 0.1 dB above the specification's 14 dB so that the fitted ladder does not fall below it.
The loss tangent is that of a common FR-4 board. Rs is larger than the copper of a 1 ns trace
would give, because the whole loss is placed within 1 ns of delay to keep the lane run short.

The full channel (``.subckt channel txp txn padp padn``) adds 200 fF from each transmitter pin to
ground, a 100 nF series board capacitor in each leg and 200 fF from each receiver pad to ground.

Ladder
------

Each leg (``.subckt line a b``) is a chain of 24 sections. The L and most of the C are carried
by lossless ngspice T lines, half a section long at the two ends and one section long between
sections. Each section holds a series branch of Rdc/24 and six parallel R-L pairs for the skin
loss, and a shunt of three series R-C branches for the dielectric loss. The T lines are given
``rel=10``, without which ngspice places breakpoints at every reflection between them and a
lane-length run takes minutes instead of seconds.

A single T line followed by one loss ladder cannot follow this line. Its loss is large against
2 pi f L over 1 ns, so the line's own impedance departs from 50 ohm and its group delay exceeds
1 ns by 160 ps at 1 GHz and by 370 ps at 100 MHz. A T line followed by a ladder of the same R and
G without L and C was 1.7 dB off at 1 GHz. The loss is therefore spread over the sections.

The fit is made in three steps by ``python3 -m model.channel --fit``, which prints the values to
commit:

1. The R-L pairs are fitted to Rs sqrt(f) (1 + j) from 3 MHz to 20 GHz and the R-C branches to
   the conductance from 100 MHz to 20 GHz.
2. The T lines carry C less the capacitance that the R-C branches add at 1 GHz (18.93 pF).
3. Each branch is then scaled, with its corner frequency held, so that the S21 of the whole
   ladder matches the analytic S21 in magnitude and phase from 10 MHz to 4 GHz, with the point
   at 1 GHz weighted ten times.

A test checks that the committed values are those that the fit returns.

Checks
------

``python3 -m model.channel --out build/channel`` writes ``channel.spice`` and ``line.spice``,
runs the checks below in ngspice and exits with a non-zero status when one of them fails or
cannot run. Each leg is simulated between 50 ohm terminations, which gives the same S21 as the
differential line between 100 ohm. The pads are excluded.

=============================  =====================================  ===========  ========
check                          rule                                   result       status
=============================  =====================================  ===========  ========
loss at 1 GHz (.ac)            14.0 dB +- 0.2 dB                      14.120 dB    pass
magnitude, 10 MHz to 4 GHz     within 0.5 dB of the analytic S21      0.292 dB     pass
pulse peak                     within 3% of the analytic peak         -0.21%       pass
pulse peak time                within 10 ps                           3.0 ps       pass
pulse shape                    every point within 3% of the peak      2.12%        pass
=============================  =====================================  ===========  ========

The pulse is 1 V at the source, 500 ps wide with 20 ps edges, and the transient runs for 20 ns.
The analytic response is the inverse FFT of the source spectrum times S21, on a 1 ps grid of
2^18 points. Its peak is 195 mV. Most of the shape difference lies on the rising edge, where the
analytic response shows a precursor of a few millivolts. The precursor comes from the constant
loss tangent, which is not causal, so the ladder cannot reproduce it.

``model.channel.write(folder)`` and ``model.channel.loss_db(folder)`` give the lane bench the
netlist and its loss at 1 GHz, which the bench prints as ``channel_loss_db``.

.. figure:: channel_loss.png

   S21 of one leg and its response to the 500 ps pulse, analytic and ngspice, made by
   ``python3 -m model.channel --plot doc/channel_loss.png``.
