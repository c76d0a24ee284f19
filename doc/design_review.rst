Design review
=============

The plan was reviewed before design work by passes that saw only the specification, the plan and the
locked limits, and later by a second reading of the plan. Each finding below names its failing case, its
severity, the fix that went into the design and the run or test that covers it. The outcomes of the
first review and the second reading are those of the first receiver on transistors (schematic netlists);
the outcomes of the later review are from the CI run named in the README, on the extracted amplifier core.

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

Findings of the review of the first receiver on transistors
------------------------------------------------------------

The first receiver on transistors was reviewed by reading its netlists, benches and configuration, by a
clean-clone run of its CI, and by single runs of its benches between and beyond the rows' points. Its
findings and their outcome on the extracted core follow.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, outcome
   * - D1
     - high
     - Pulse-width distortion is met only at 5 and 500 uA: 3.79 ns at 20 uA, 4.5 and 4.6 ns at 50 and
       150 uA (ff_hot). The comparator falls far more slowly than it rises, and outbuf's delay line
       centres the two sampled currents only.
     - A three-stage comparator whose delay depends little on overdrive: a degenerated PMOS input stage with
       hysteresis from a steered current, a limiting pair whose cmim sets the noise bandwidth, and a
       rail-to-rail third stage. The amplifier's falling tail is shorter with its output boost, and
       outbuf's delay line is re-centred at 0.64 um. The ref_out disturbance was traced to the
       comparator's input pair: the input's edge drags M1's source, RS drags M2's source with it, and
       M2's gate capacitance kicks ref_out; with ref_out buffered ideally to the comparator only 2 mV
       was left. 0.5 pF of cmim on each source of the pair holds them still for the edge.
     - CI run of commit 7a4f23b, extracted core: rows pwd_20u, pwd_50u, pwd_150u, pwd_5u_code17 met at
       every corner, worst 2.90 ns (150 uA, ff_hot); pwd_5u 2.85 ns (ss_cold) and pwd_500u 2.86 ns
       (ff_hot), at the solver tolerance at which the falling edge after strong light converges
       (design notes). On the schematic (``signoff sim --schematic`` on commit 9cf60fc) pwd_500u reads
       2.90 ns and pwd_150u 2.98 ns, met. pwd_5u_code23 missed, 3.83 ns at ss_cold, open after five
       recorded attempts. ref_excursion_mv is at most 2.70 mV in every record at every corner (500 uA,
       ff_hot), against 4.5 to 9.7 mV at 500 uA before the source capacitors; an RC filter between the
       dummy and the comparator had been tried first and lengthened the kick. The comparator bench
       prints both edges at 5, 40 and 400 mV beyond the trip (tr_40mv_ns 5.05 ns, tf_40mv_ns 3.26 ns at
       tt, delay line included, in the schematic run of 9cf60fc), but carries no row, so CI does not run
       it.
   * - D2
     - high
     - Loop phase margin below 50 degrees between the sampled currents and at the supply crossings, no
       regulation at 500 uA at ff, 125 C and 1.08 V, and the input node down to 0.05 V at ff_hot.
     - A PMOS output boost (M12) mirrored from the stage-1 current sources the light current, so stage 3
       keeps only a 300 uA fixed load; M4 carries about 600 uA so that stage 1 keeps its gain at
       500 uA; MAGC2 is 24 um.
     - Rows pm_tia_range, loop_gain_500u and input_level at twelve currents and both supplies, every
       corner: met on the extracted core, worst 69.2 degrees (ss_hot, 20 uA, 1.32 V), loop gain 9.4 at
       500 uA (ss_hot, 1.08 V) and 0.234 V at the input (ff_hot, 500 uA, 1.08 V), CI run of 7a4f23b.
   * - D3
     - medium
     - Supply current 3.45 mA at tt against 3.5 mA, from the fixed 1.17 mA load of each stage 3.
     - The output boost of D2, which draws its extra current only under strong light.
     - Row idd: 3.19 mA at tt. The stretch row idd_corners records 2.77 to 3.74 mA over the corners
       (ff_cold highest).
   * - D4
     - medium
     - The comparator-noise goal bounded a printout, not a figure, and the trim ran without noise.
     - The noise bench measures the comparator's hysteresis and its noise bandwidth on a copy of the
       comparator at its balance point, and integrates the noise of tia_out against ref_out over that
       bandwidth. A second command bench runs the trim with a seeded noise current at the photodiode,
       shaped from the input-referred spectrum of the same noise deck up to the comparator's noise
       bandwidth (benches/noise_source.py, with tests).
     - Rows comparator_noise and threshold_noise (CI run of 7a4f23b). threshold_noise met, 0.80 % at tt. comparator_noise
       met at every corner and supply but ss_cold at 1.08 V, where the comparator's hysteresis falls to
       2.6 mV (3.39 against 6), open after three recorded attempts. tests/test_noise_source.py.
   * - D5
     - medium
     - The DAC's gate-line helper loop had no stability bench.
     - The follower's gate is a port of idac5, tied to ibias at the level above, so that benches/loop_dac.sp
       can break the loop there and take its loop gain by Tian's method.
     - Row pm_dac at every corner and both supplies: met, worst 55.5 degrees (ff_hot, 1.32 V).
   * - D6
     - medium
     - The crossings were not run, and zt_0u at ff, 125 C and 1.08 V was 1.7 % above its limit.
     - The short benches carry project rows at 1.08 and 1.32 V at every corner, and `make crossings` runs
       each block's shortest bench at the passives-against-transistors crossings.
     - Rows zt_0u_supply, bw_0u_supply, pm_dummy_supply, startup_supply and pm_dac met at every corner
       and both supplies, zt worst 16.09 kOhm (ff_hot, 1.08 V), CI run of 7a4f23b. The crossings table
       is in the README and the design notes.
   * - D7
     - low
     - .ci/run did not install numpy.
     - .ci/run installs requirements.txt, which lists every Python package that the project imports, and
       the system tools that the flow calls.
     - .ci/run in a clean clone with an empty HOME: passed in 13.2 minutes on commit 7a4f23b (SIGNOFF OPEN
       for photorx, SIGNOFF PASS for tia).

Findings on the verification plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, outcome
   * - V1
     - high
     - A trim search that always answers 20 meets trim_model, because the model of a part without
       mismatch has its ideal code at 20 at every corner.
     - The trim_model bench sets the model's input offset so that the ideal code (the code whose
       threshold, the mean of both trip points, is nearest 2.5 uA) is 1, 10, 20 and 30, and two more
       offsets that would need codes -4 and 35. code_error is the worst distance from the ideal code
       over the four in range, and fail_missed counts the two out of range that did not raise
       trim_fail (project row trim_model_fail, at most 0).
     - trim_model in the CI run of 17acf05: code_error at most 1 at the five corners (0 at
       ss_cold) and fail_missed 0, so trim_model and trim_model_fail are met. The one-code errors are
       the cases with the ideal code at 1 and 30, where the search returns 0 and 31 with trim_fail
       raised (the bench's logs at every corner but ss_cold). A
       stand-in logic that always answers 20 (tests/cases/trim_answers_20.sv), run by the same bench
       on a committed tt parameter set, reads a code_error above 1 and a fail_missed above 0
       (tests/test_model_fit.py, run in every CI).
   * - V2
     - high
     - A circuit slip that moves a model figure is not caught by model_tpd or trim_model, since the
       model is fitted from the slipped circuit itself.
     - Project row model_hysteresis at tt holds the comparator's hysteresis as the model fits it
       between 2.4 mV (six times the 0.4 mV rms noise at the comparator's input) and 12 mV. The fault
       hysteresis_source_width draws the hysteresis source MH of cmp_hyst at twice its width with
       the same fingers, and names that row.
     - model_hysteresis reads 10.8 mV at tt in the CI run of 17acf05. Under the fault the bench
       fits 20.0 mV, the row fails, and signoff's faults check counts the fault as caught in the same
       run. The same fault run's trim_model bench still reads a code_error of 1 at tt, within its row, as the
       finding expected; model_tpd was not run under the fault.
   * - V3
     - high
     - 127-bit records at four more conditions and five corners, a doubled loop sweep and the extracted
       core would leave no room in 30 minutes for the model and the flow.
     - The range rows use a short record of the first 40 bits of PRBS7 after a lone pulse, which holds
       its runs of seven ones and six zeros (benches/prbs.py), and cost about a third of a full record.
     - A short record at 50 or 150 uA costs about 35 s against about 140 s for a 127-bit record at
       500 uA, both at the converged tolerance, on the extracted core (CI run of commit 7a4f23b). That
       CI run took 13.2 minutes alone on the machine, within the 20 minutes aimed at: its benches ran
       95 minutes in all, 47 of them the threshold row (160 runs of about 18 s) and 23 the three
       127-bit records. The CI run of commit 22b56bc had taken 22 minutes (164 minutes of runs); the
       bias block and the DAC then drew their parallel units as 140 separate transistors, which are
       now m=N devices (design notes). The records start after 0.3 us of dark instead of 1 us and take
       steps of up to 2 ns, and the threshold trials are 70 ns long.
   * - V4
     - medium
     - The crossings left out the dummy loop, the DAC helper loop, the comparator and start-up, and only
       recorded failures.
     - `make crossings` runs loop, loop_dummy, loop_dac, the comparator bench, startup, ac_0u and
       prbs_500u at four crossings and both supplies, and its table is kept in the design notes.
     - Run outside CI on commit 9cf60fc; every row met at the four crossings and both supplies, the
       500 uA record at 2.70 ns (ss_bcs_hot, 1.32 V) with the tolerance that its falling edge needs. The comparator bench
       stopped at ss_bcs_cold on the first run and was run again with a tighter truncation bound.
   * - V5
     - medium
     - A comparator-noise row without a bound passes anything, and white noise sized from the
       input-referred figure reaches the comparator four times too small.
     - The row comparator_noise holds the hysteresis to at least six times the noise at every corner and
       both supplies, and the injected noise follows the input-referred spectrum up to the comparator's
       noise bandwidth. The row threshold_noise holds the noisy trim to 15 %.
     - See D4.

Findings of the review of the drawn and extracted core
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, outcome
   * - E1
     - high
     - CI took 189 CPU-minutes on one machine and 93 on another of the same kind, with the threshold row
       at about half of it, and a later machine may have 2 cores within CI's 120 minutes.
     - .ci/run prints each bench's CPU time and its ratio to the prbs_20u run at tt of the same run.
       Each threshold search runs in a deck of its own from node guesses in its own comparator state,
       with trip ramps of 3 uA at the same slope (14 % cheaper a run, codes identical and errors within
       0.006 points on 42 runs against the former bench); the model's characterisation uses source
       stepping and a shorter step record (37 % cheaper, parameters within 0.01 % but the falling slew
       within 0.4 %); the comparator bench steps at most 0.5 ns in its holds (25 % cheaper, delays
       within 5 ps). Every operating point without guesses of its own state now goes straight to
       source stepping, the threshold bench finds both presets' guesses in one deck, the loop benches
       read their levels from the first AC run's operating point, the comparator bench runs its
       transients without the receiver, and the 50 to 500 uA records bound large charges tighter and
       small ones looser (trtol 0.2, chgtol 1e-12) with steps of up to 10 ns, and a threshold trial
       ends at its decision (codes identical, delays within 0.015 ns, margins within 0.0003 degrees).
     - Not met. In the CI run of commit 15e4622 the whole took 91 times its prbs_20u run at tt and the
       threshold row 43 times. In the CI run of commit 84d32a5 the whole took 68 times (86.1
       CPU-minutes, reference 76.1 s) and the threshold row 33 times; the run of 81fe68f, before its
       trials ended at their decision, read 62 and 31 times. The ratio moves by a tenth between runs. The aim stands in signoff/pending
       with its attempts.
   * - E2
     - high
     - Every distortion row stood on outbuf's fixed rising-edge delay line, within 0.15 ns of its
       limit, and pwd_5u_code23 missed at 3.83 ns (ss_cold).
     - The delay line is gone and outbuf's two delays agree within 10 ps. R1 of the amplifier went from
       5 to 15 kOhm, which shortens the fall after strong light (the boost's diode node and the loop's
       settling set it, not the photodiode's recharge nor the gain-control PMOS). The comparator gained
       a wideband gain stage ahead of its band-limiting stage. A budget of the distortion in the README
       gives each stage its share, and the comparator bench holds the comparator's and buffer's shares
       at every corner.
     - CI run of commit 3668198: pwd_5u_code23 met at every corner (0.97 ns at its worst, ss_hot), every
       5 uA record below 1 ns, pwd_500u 2.93 ns and pwd_150u 2.51 ns at ff_hot, met but above the 2.5 ns aimed at,
       tpd_20u at most 6.51 ns (ss_hot). The comparator's skew is +0.23 to +0.63 ns at 40 mV and -0.52
       to +0.08 ns at 400 mV, the buffer's -0.010 to -0.006 ns. The amplifier's share after strong light
       (1.1 to 1.3 ns) is above its allowance of 0.56 ns; the README gives every share.
   * - E3
     - high
     - At ss_cold and 1.08 V the comparator's input tails kept about 35 mV, its hysteresis fell to
       2.6 mV and comparator_noise read 3.39 against 6.
     - A flipped voltage follower on each input shifts the input pair's gates one NMOS gate voltage
       below the amplifier's output, which tracks the amplifiers' dark level, so the tails keep their
       headroom at every corner and both supplies.
     - CI run of commit 3668198: comparator_noise at least 8.75 (ff_hot, 1.32 V) and 9.25 at tt, 1.08 V, at every
       corner and both supplies; the comparator bench's tails keep at least 328 mV (ss_cold, row
       cmp_tail_headroom at least 150 mV) and its hysteresis is 10.0 to 12.5 mV at the five corners.
