Real-number model
=================

model/photorx_model.sv describes the receiver with the few equations below. Every parameter is fitted
from transistor simulations at the corner that you run, through the same netlists and models as the
rest of the sign-off, so the model follows the circuit and never needs hand tuning.

Amplifiers
----------

Each amplifier (main and dummy) is an inner node X with a capacitance C and a nonlinear
conductance, followed by an output pole:

.. math::

   C \frac{dX}{dt} = I - g(V), \qquad \tau_o \frac{dV}{dt} = X - V

V is the amplifier's output (tia_out or ref_out). g is the inverse of the static compression curve
V = f(I), the level of tia_out against the photocurrent from a DC sweep of the whole receiver (-4 to
600 uA). The curve is stored as a table and g is piecewise linear, so the loop's time constant is C
times the local slope dV/dI of the curve. In the dark this is Zt C, and under strong light it
shrinks with the gain control, as the transistors' does.

In the dark the receiver's response is close to a pair of poles, and the phase at the -3 dB
frequency is -76 degrees (model_phase_bw_deg of the model bench at tt), not the -45 degrees of one
pole. The model matches Zt, the
-3 dB frequency and that phase with

.. math::

   \frac{V}{I} = \frac{Z_t}{1 + s Z_t C + s^2 Z_t C \tau_o}

so that C and tau_o both come from the small-signal run. The output pole makes tia_out undershoot
the dark level after a pulse of light, as the transistors do, and the larger overdrive speeds up the
comparator's fall. On the 500 uA record of the model bench at tt, with tia_out saved, the
transistors undershoot by 30 mV about 5.5 ns after the light goes off.

After strong light X falls no faster than fall_slew_v_per_s, because the transistors' output stage
sinks a limited current. Without the limit the model falls from 500 uA to the trip point in about
1 ns, where the transistors take about 3 ns on the same record. The rate is the steepest fall of tia_out over 0.5 ns after a 500 uA step of
20 ns with 1.25 ns edges, in the same receiver deck. Rising edges are not limited.

The inputs are:

=============  ==============================================================
Amplifier      Current
=============  ==============================================================
main           iph, plus itest while ten is high
dummy          dummy_offset_a + code x lsb_a + offset
=============  ==============================================================

lsb_a and dummy_offset_a come from the dummy's output at every code in the dark, referred to a
current through the main amplifier's curve and fitted with a straight line. offset is a port, so
that a testbench can place the input-referred offset of the pair wherever it needs.

Comparator and buffer
---------------------

The comparator compares d = tia_out - ref_out with two trip points, trip_rise_v while it is low and
trip_fall_v while it is high. Their difference is the hysteresis and their mean is the offset. Once
the input is past the trip point ahead, the overdrive x(t) drives a regenerating state y from zero:

.. math::

   \tau \frac{dy}{dt} = y + x(t)

and the decision flips when y reaches the knee V_k. For a step of overdrive x this gives

.. math::

   t_d = t_0 + \tau \ln\left(1 + \frac{V_k}{x}\right)

which fits the transistors' delay from 5 to 400 mV within about 0.1 ns at tt, where a charge model
(t_0 + Q / x) was off by 0.6 ns. y is cleared whenever the input falls back inside the hysteresis,
so a growing overdrive takes longer than a step of its final value. dout follows the decision after
the fixed part of the comparator's delay and the buffer's own delay for that edge.

Parameters
----------

The bench writes model.params in its run folder, one name and value a line in SI units, followed
by the curve as ``curve I V`` lines. Lines starting with # are comments.

==================  =============================================================================
Name                Meaning
==================  =============================================================================
capacitance_f       C, from Zt, the -3 dB bandwidth and the phase there in the dark (ac at code 20)
output_pole_s       tau_o, from the same three figures
fall_slew_v_per_s   steepest fall of X, from the 500 uA step
lsb_a               DAC step, referred to the main amplifier's input
dummy_offset_a      dummy input at code 0, referred the same way
trip_rise_v         d at which the comparator rises, from a ramp of 12.5 mV/us
trip_fall_v         d at which the comparator falls, from the same ramp
cmp_delay_rise_s    t_0 of the rising decision
cmp_tau_rise_s      tau of the rising decision
cmp_knee_rise_v     V_k of the rising decision
cmp_*_fall_*        the same for the falling decision
buffer_rise_s       outbuf delay from the comparator's output to dout, rising (0.5 pF load)
buffer_fall_s       the same, falling
curve               I in A and tia_out in V, rising in both
==================  =============================================================================

The comparator is driven as in the comparator bench: from the dark level of ref_out, through
250 Ohm and 20 fF on each input, biased from 10 uA. The delays are steps of 0.1 ns from 50 mV on the
other side of the hysteresis to 5, 10, 20, 50, 100 and 400 mV beyond the trip point.

Benches
-------

=============  ===========================================================================  ======================
Bench          What it runs                                                                  Rows
=============  ===========================================================================  ======================
model          the fit, then the 20 uA PRBS7 record and the first 40 bits at 500 uA on       model_tpd
               the model (Icarus) and on transistors (ngspice)
trim_model     the fit without the records, then photorx_trim around the model in Icarus    trim_model,
                                                                                             trim_model_fail,
                                                                                             model_hysteresis
model_records  the fit, then PRBS15 at 50 and 100 Mb/s, 5 and 500 uA, in Verilator          none
=============  ===========================================================================  ======================

Every figure that the model produces starts with ``model_``, and the transistor figures of the
model bench start with ``transistor_``. tpd_error_ns is the difference of the largest delays at
20 uA, and tphl_500u_error_ns that of the mean falling delays at 500 uA.

The trim_model bench places the offset so that the ideal code (the code whose model threshold, the
mean of both trip currents, is nearest 2.5 uA) is 1, 10, 20 and 30, and then one offset that would
need code -4 and one that would need code 35. code_error is the worst distance from the ideal over
the first four, and fail_missed counts the last two that did not end with trim_fail asserted. Note
that with the ideal code at 1 and 30 the search returns 0 and 31 with trim_fail asserted, as the
logic defines it, which gives the code_error of 1 at every corner (CI run of commit 3668198).

Run the PRBS15 records at every corner with ``make model_records``. Each corner characterises its
own parameters first.

Accuracy
--------

The model bench at tt (CI run of commit 3668198) gave these delays, in ns:

====================  ======  ===========
Record                Model   Transistors
====================  ======  ===========
20 uA, tPLH           4.40    4.09
20 uA, tPHL           5.50    5.22
500 uA, tPLH          3.36    3.30
500 uA, tPHL          5.92    5.52
500 uA, pwd           2.56    2.25
====================  ======  ===========

tpd_error_ns is 0.27 and tphl_500u_error_ns is 0.41. Both edges at 20 uA are about 0.3 ns late on the
model, because the output pole also slows the rise from the dark level.

The PRBS15 records on the model (model_records at the five corners, commit c5c93ad, the circuits of the
CI run of 15e4622) gave no errors. Their pulse-width distortion at 50 Mb/s, in ns, is:

=======  ======  ======
Corner   5 uA    500 uA
=======  ======  ======
tt       0.32    2.56
ss_cold  0.28    2.38
ss_hot   0.47    2.61
ff_cold  0.28    2.39
ff_hot   0.47    2.84
=======  ======  ======

At 100 Mb/s the 5 uA records are within 0.01 ns of these and the 500 uA records up to 0.26 ns higher
(ss_hot, ff_hot).

Limits of the model
-------------------

The amplifier has two poles and no bias nodes, so the slower tails of the transistors' settling
are missing. The dummy's input network and the DAC share the main amplifier's C,
output pole and slew rate. The model has no noise and no mismatch of its own beyond the offset port,
and the supply current is not modelled. The inner node is stepped forward every 10 ps, which stays
stable while C times the smallest slope of the curve (about 40 ps at tt) is well above the step.

The model counts time in picoseconds, because Verilator rounds every delay to the time unit.
