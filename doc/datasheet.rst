dalen-photorx datasheet
=======================

dalen-photorx is an optical receiver macro in IHP SG13G2. It recovers 50 Mb/s NRZ data from an integrated
photodiode for the opto-isolated digital inputs of an industrial I/O or fieldbus chip. It is built from sg13_lv
devices only, runs from 1.08 to 1.32 V over -40 to 125 C, and is trimmed once in production by its own search
logic (photorx_trim).

Block diagram
-------------

.. code-block:: text

                        RF 21k rppd, AGC PMOS across it
                       +-----/\/\/-----+
                       |               |
    iin  --+-----------+---[ tia ]-----+--- tia_out --+
           |            (main amplifier)              |   +----------+   +--------+
    itest -[tsw]-- ten                                +-->| cmp_hyst |-->| outbuf |--> dout
                                                      +-->|          |   +--------+    (0.5 pF)
    2 pF cmim + 100 Ohm rppd --+---[ tia ]------------+   +----------+
    idac5 sinks code x 0.125 uA (dummy amplifier)  ref_out
    iref 10 uA --> bias --> each amplifier's current and AGC gate bias, comparator, DAC

    photorx_trim: clk, rst_n, start, ten, cmp (= dout), fuse[4:0] --> dac[4:0], trim_code[4:0], trim_done, trim_fail

The main amplifier turns the photocurrent into a voltage. Its dummy copy is the same cell, fed by the 5-bit current
DAC, so ref_out is the level that a photocurrent equal to the DAC current would give. The comparator therefore
switches at a photocurrent equal to the DAC current, whatever the transimpedance. A subthreshold PMOS across the
feedback resistor gives 40 dB of input range. The comparator has about 11 mV of hysteresis, and the switching
threshold is the mean of its rising and falling trip points. Mismatch between the two amplifiers and the
comparator's offset are removed by the DAC code, which the trim logic finds at 27 C and 1.2 V and which is then
held in fuses.

Ports
-----

The analog front end (photorx_afe):

=============  ===========  ============================================================================
Port           Direction    Description
=============  ===========  ============================================================================
vdd, vss       supply       1.08 to 1.32 V, ground and substrate
iin            analog       Photodiode cathode. The photocurrent flows out of this pin into the diode.
itest          analog       Production test current, drawn out of the pin, reaches iin while ten is high
iref           analog       10 uA bias reference into the pin, about 0.5 V
ten            digital in   Trim mode, closes the test switch
dac[4:0]       digital in   DAC code, 0.125 uA per LSB (code 20 is 2.5 uA)
dout           digital out  High while light is received, drives 0.5 pF
=============  ===========  ============================================================================

The trim logic (photorx_trim):

==============  ==========  ============================================================================
Port            Direction   Description
==============  ==========  ============================================================================
clk             in          Search clock, 10 MHz at most
rst_n           in          Asynchronous assert, released on a clock edge
start           in          Starts one search when sampled high on a clock edge while ten is high
ten             in          Trim mode, shared with the front end
cmp             in          dout of the front end, synchronised by two flip-flops
fuse[4:0]       in          Fuse code for mission mode
dac[4:0]        out         Search code while ten is high, otherwise fuse
trim_code[4:0]  out         Result of the search, held for fuse programming
trim_done       out         The search has finished and trim_code is valid
trim_fail       out         A search ended at code 0 or 31, or the first result is below the second
==============  ==========  ============================================================================

Absolute maximum ratings
------------------------

The PDK gives no absolute maximum ratings for a macro. The limits below are those that the SG13G2 Process
Specification (Rev. 1.2) states for the thin-oxide devices from which every block is built. They have not been
checked on the macro by any stress simulation, so you must not design to them.

=====================================  =========  =========================================================
Parameter                              Limit      Source in the SG13G2 Process Specification
=====================================  =========  =========================================================
Gate-source voltage, NMOS and PMOS     1.65 V     Sections 2.1 and 2.2, condition of the device parameters
                                                  (V_GS at most 1.65 V at 125 C)
Drain-source breakdown, short NMOS     2.0 V min  Section 2.1, BVDSSN013
Temperature of the device models       -40 to     Section 1.2, range over which the temperature
                                       125 C      coefficients are extracted
=====================================  =========  =========================================================

Recommended operating conditions
--------------------------------

=====================================  ======  =======  ======  ======
Parameter                              Min     Typ      Max     Unit
=====================================  ======  =======  ======  ======
Supply voltage (vdd)                   1.08    1.2      1.32    V
Temperature                            -40     27       125     C
Bias reference current (iref)                  10               uA
Photocurrent, data                     5                500     uA
Data rate, NRZ                                          50      Mb/s
Load on dout                                            0.5     pF
Photodiode capacitance                         2                pF
Photodiode series resistance                   100              Ohm
Trim clock (clk)                                        10      MHz
Tester current on itest during trim            2.5              uA
=====================================  ======  =======  ======  ======

The process specification names the thin gate oxide for 1.2 V logic. The supply range of the macro lies within
10 % of that value.

Electrical characteristics
--------------------------

The table gives the least, typical and greatest value of each binding and project row over the five corners
(tt, ss_cold, ss_hot, ff_cold, ff_hot) and over the supply, temperature and sample points of the row. The typical
value is the worst one at the tt corner. The source column tells whether the figure comes from the receiver with
the extracted amplifier core and the other blocks as schematics ("extracted core"), from schematics alone, or from
the model.

.. include:: datasheet_table.rst

The table above is generated by ``python3 doc/datasheet_table.py RUN/spec > doc/datasheet_table.rst`` from
the CI run of commit 3668198 (``.ci/run`` in a fresh clone with an empty HOME). In that run the receiver's
benches simulate both amplifiers from the extracted core and the other blocks from their schematics with
estimated wire loads. Every binding and project row is met. The pulse-width distortion after strong light
is the closest to its limit (2.93 ns at 500 uA and ff_hot against 3 ns).

Production trim
---------------

The trim runs once, at 27 C and 1.2 V, before the fuses are blown. The tester must follow these steps:

1. Power the macro at 1.2 V with 10 uA into iref, and keep the photodiode dark.
2. Set ten high, then draw 2.5 uA out of itest.
3. Run clk at 10 MHz at most, and pulse rst_n low.
4. Set start high. A level held high starts one search only.
5. Wait for trim_done. It rises 160 clocks after the clock edge that samples start (16 us at 10 MHz).
6. Read trim_code[4:0] and trim_fail. A part with trim_fail high must be rejected.
7. Program trim_code into the fuses.
8. Set the tester current to zero, then set ten low. dac then follows fuse.

The search consists of two successive-approximation passes, MSB first. In the first pass every trial is preceded
by code 0, so the comparator starts high, and a bit is kept while dout stays high. This pass finds the largest code
at which the comparator stays high. In the second pass every trial is preceded by code 31 and a bit is kept where
dout goes high. Each preset and each trial lasts 8 clocks, and the decision is the synchronised dout at the last
clock of the trial. The result is the rounded mean of both passes, (first + second + 1) / 2 rounded down, which
centres the code in the comparator's hysteresis.

The trim_cosim bench runs this search on transistors at the tt corner with photorx_trim cosimulated in
Icarus through ngspice's d_cosim, then ramps the light at the codes around the result to find the ideal
code. The CI run of commit 3668198 gave these figures:

=====================================  ======
Figure                                 Value
=====================================  ======
First pass                             22
Second pass                            17
trim_code                              20
trim_fail                              0
Ideal code                             20
Code error                             0
Threshold at trim_code                 2.499 uA
=====================================  ======

Model
-----

photorx_model.sv is a real-number model of the receiver for system simulation in Icarus Verilog or
Verilator. Each amplifier is a nonlinear node X, C dX/dt = I - g(V), followed by an output pole,
tau_o dV/dt = X - V, where g is the inverse of the receiver's DC compression curve and X falls no faster
than the output stage can pull it down. The
dummy is driven by the DAC code and an offset port. The comparator has two trip points and a delay that
grows with the logarithm of 1 / overdrive at each edge, and the buffer adds its own rising and falling
delays. Every parameter is fitted from transistor simulations at the corner that you use, as described in
doc/model.rst.

The model bench compares the model with the extracted transistors at tt on the same records, the 127-bit PRBS7 record at 20 uA and its first 40 bits at 500 uA (CI run of commit 3668198):

==============================  =======  ===========
Figure, ns                      Model    Transistors
==============================  =======  ===========
20 uA, largest delay (tpd)      5.498    5.224
20 uA, tPLH                     4.397    4.089
20 uA, tPHL                     5.498    5.216
500 uA, tPLH                    3.364    3.298
500 uA, tPHL                    5.925    5.519
==============================  =======  ===========

The propagation delay of the model agrees with the extracted transistors within 0.27 ns at 20 uA
(the specification allows 1.5 ns), and the falling delay after 500 uA within 0.41 ns. Both edges at
20 uA come about 0.3 ns late on the model, because its output pole also slows the rise from the dark
level and its falling slew limit is fitted on a single 500 uA step.

The trim search around the model (trim_model bench, the same run) lands within one code of the ideal code
at every corner, for ideal codes of 1, 10, 20 and 30, and raises trim_fail for a part whose ideal code lies
beyond either end of the DAC. The one-code errors come from the cases with the ideal code at 1 and 30, where
the search returns 0 and 31 with trim_fail raised, so such a part is rejected.

=======  ==========  ===========  ===========  ================
Corner   Code error  Missed fail  LSB, nA      Hysteresis, mV
=======  ==========  ===========  ===========  ================
tt       1           0            124.92       11.20
ss_cold  1           0            117.98       10.25
ss_hot   1           0            120.27       11.80
ff_cold  1           0            129.70       11.38
ff_hot   1           0            127.69       12.69
=======  ==========  ===========  ===========  ================

The hysteresis is the comparator's, as the model fits it from a slow ramp. Its input followers keep the
input stage's tails in saturation over the amplifiers' whole dark-level range, so it holds at every corner.

PRBS15 records on the model at 50 and 100 Mb/s (``make model_records``, run on commit c5c93ad, the circuits of
the CI run of 15e4622) gave no bit errors at any corner. Their pulse-width distortion, in ns:

=======  ==========  ============  ===========  =============
Corner   5 uA, 50M   500 uA, 50M   5 uA, 100M   500 uA, 100M
=======  ==========  ============  ===========  =============
tt       0.32        2.56          0.32         2.56
ss_cold  0.28        2.38          0.28         2.38
ss_hot   0.47        2.61          0.47         2.87
ff_cold  0.28        2.39          0.28         2.43
ff_hot   0.47        2.84          0.47         2.97
=======  ==========  ============  ===========  =============

Against the transistors' 127-bit records of the same CI run, the model reads within 0.18 ns at 5 uA and
within 0.34 ns at 500 uA, higher at 500 uA at every corner but ff_hot. Use the model for function and
timing of long records with these errors in mind.

Curves
------

.. figure:: img/transimpedance.png

   Transimpedance against frequency at 0 uA DC at the five corners. The dashed line is the 15 kOhm limit and the
   dotted line the 40 MHz bandwidth limit. Run: CI run of commit 3668198.

.. figure:: img/threshold_error.png

   Threshold error from 2.5 uA after trim for each of the 40 mismatch samples at the four points of temperature
   and supply. The dashed line is the 15 % limit. Run: the same as the transimpedance curve.

.. figure:: img/pulse_width_distortion.png

   Pulse-width distortion against photocurrent at the five corners. Run: CI run of commit 3668198.

.. figure:: img/phase_margin.png

   Loop phase margin against DC photocurrent at the five corners and both supply limits. Run: CI run of commit
   3668198.

.. figure:: img/tia_layout.png

   Layout of the amplifier core, drawn by ``$PYTHON_EXE doc/plot_layout.py`` from build/layout/tia.gds.

The curves are drawn by ``python3 doc/plots.py RUN/spec``. Use ``--only`` with the names of some plots to draw
them from a run that holds only their benches.
