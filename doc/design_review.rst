Design review
=============

The plan was reviewed before design work by passes that saw only the specification, the plan and the
locked limits, and later by a second reading of the plan. Each finding below names its failing case, its
severity, the fix that went into the design and the run or test that covers it. Outcomes are from the
CI run named in the README (schematic netlists, no drawn core yet).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, outcome
   * - R1
     - high
     - At 500 uA and ss_hot the input edges, the linear tail and the descent from compression add up to
       about 4.5 ns of pulse-width distortion against 3 ns.
     - Bandwidth of at least 60 MHz at ss_hot, gain-control onset near 1.5 times the threshold swing, and a
       rising-edge delay of about 1.2 ns in outbuf made from its own inverters. The delay measurement has a
       known-answer test.
     - Rows pwd_5u and pwd_500u at every corner: met, worst 2.27 ns (5 uA, ss_hot) and 2.92 ns (500 uA,
       ff_cold). tests/test_measure_prbs.py reads 1.235 ns for an ideal 2.5 uA threshold on a 500 uA
       record (limit 1.24 +- 0.02 ns), passing.
   * - R2
     - high
     - At 500 uA the output rises far above V_dc and the stage-3 output device leaves saturation.
     - V_dc near 0.35 V at tt (0.47 V at ss_cold), gain-control PMOS sized for the full current, stage-3
       load of about 1.1 mA. Stage 3 is an NMOS stage here (see the design notes), so the device that
       needs headroom is its PMOS load.
     - The loop bench prints out_level and load_headroom at every current and corner. At 500 uA the
       load keeps 0.25 V at ss_cold and 0.27 V at ss_hot, and ber_500u is met at every corner.
   * - R3
     - high
     - With the gain control on, the photodiode's 100 Ohm hides its 2 pF and the loop gain flattens, so the
       phase margin falls to nothing at 500 uA.
     - A PMOS across R1, driven by the output level through the same gate bias as the PMOS across R_F,
       lowers the amplifier's gain as the light grows, down to a loop gain of 6.4 at 500 uA (loop bench at tt).
     - Row pm_tia at 0, 5, 20, 50 and 500 uA at every corner: met, worst 50.0 degrees at ff_cold and
       50 uA, with no margin to spare (see the design notes).
   * - R4
     - medium
     - Comparator offset drift alone took 7.5 % of the threshold at ff_hot.
     - Comparator pair sized for under 5 mV of 3 sigma offset (2.9 mV from 20 seeds at tt).
     - Row threshold, 40 samples at -40 and 125 C and 1.08 and 1.32 V: met, worst 7.9 % at 125 C and
       1.08 V.
   * - R5
     - medium
     - The CPU time of the threshold row was not budgeted.
     - One ngspice run for each sample and point holds both searches and both pairs of trip points.
     - One threshold run takes 28 s at tt, not the 10 s planned (see the design notes). The whole CI run
       took 15.6 minutes on 8 cores.
   * - R6
     - medium
     - A model with a fixed pole misses the delay at 20 uA.
     - The model's amplifier follows C dV/dt = I - g(V).
     - Row model_tpd. Not built yet, listed in signoff/pending.
   * - R7
     - medium
     - After ten falls with the tester still drawing 2.5 uA, the open switch conducts and dout sits on the
       threshold in the dark.
     - An NMOS from itest to vss, on while ten is low, in both switch copies.
     - The start-up bench holds 2.5 uA on itest with ten low throughout: settle_us 1.31 us at every
       corner, met.
   * - R8
     - medium
     - One AGC gate line for both amplifiers lets the main output's swing pull ref_out by tens of
       millivolts.
     - Separate gate-bias legs for the two amplifiers, each with 2.5 pF of cmim, and separate bias
       currents for every other line.
     - prbs_500u prints ref_excursion_mv: 5.0 mV at tt, and ber_500u and pwd_500u are met.
   * - R9
     - medium
     - A receiver whose bias never starts leaves dout low, so a settle time taken from dout alone reads 0.
     - settle_us is the latest of three events: both amplifier outputs within 2 mV, the supply current
       within 5 %, and a correct dout pulse for light at 2 us.
     - Row startup, met at 1.31 us. tests/test_measure_startup.py has a receiver that never starts and
       must fail.
   * - R10
     - low
     - The dummy's cmim moves at the cap corners while the bench photodiode does not.
     - The dummy loop is checked on its own.
     - Row pm_dummy at every corner: met, worst 74.2 degrees at ff_cold.

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, outcome
   * - S1
     - medium
     - Pulse-width distortion taken from mean delays hides single pulses that miss 3 ns, such as a lone
       pulse after a long dark run.
     - pwd_ns is the largest difference of adjacent edge delays in the record, and the light pattern opens
       with a single pulse after 1 us of dark. The mean-based figure is printed as pwd_mean_ns.
     - measure_prbs.py and its tests (one widened pulse among clean ones must read 2 ns).
   * - S2
     - medium
     - The noise used to size the hysteresis was integrated to 50 MHz only, while the comparator sees the
       amplifier noise up to its own bandwidth.
     - The noise bench also integrates the noise of tia_out against ref_out to 5 GHz (vn_cmp_uv). At tt it
       reads 3.0 mV rms (CI run of this release) against a hysteresis of about 7.5 mV, so the case holds.
     - Open, listed in signoff/pending. The trim bench does not yet inject this noise.
   * - S3
     - medium
     - Nothing makes the rows on the extracted core use the extracted netlist.
     - The drawn core, when it lands, is named by its layout key in the configuration, so every bench that
       instantiates tia simulates the extracted netlist, and the README's table names the netlist of each
       figure.
     - Not built yet, listed in signoff/pending.
