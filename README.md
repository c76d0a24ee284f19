# dalen-photorx

dalen-photorx is an optical receiver macro in IHP SG13G2 that recovers 50 Mb/s NRZ data from an integrated photodiode. It serves the opto-isolated digital inputs of an industrial I/O or fieldbus chip, runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 125 C, and is trimmed once in production. In this release every block is on transistors, the amplifier core (tia) is drawn in Magic and extracted, and both amplifiers of the receiver are simulated from that extracted core. The trim logic (photorx_trim, SystemVerilog) runs the production search and goes through the kit's stock OpenROAD flow, and a real-number model fitted at each corner carries records too long for transistors. The datasheet is doc/datasheet.rst.

## Block diagram

```
                     RF 21k rppd, AGC 58.9OS across it
                    +-----/\/\/-----+
                    |               |
 iin  --+-----------+---[ tia ]-----+--- tia_out --+
        |            (main amplifier)              |   +----------+   +--------+
 itest -[tsw]-- ten                                +-->| cmp_hyst |-->| outbuf |--> dout
                                                   +-->|          |   +--------+    (0.5 pF)
 2 pF cmim + 100 Ohm rppd --+---[ tia ]------------+   +----------+
 idac5 sinks code x 0.125 uA (dummy amplifier)  ref_out
 iref 10 uA --> bias --> each amplifier's current and AGC gate bias, comparator, DAC

 photorx_trim: clk, rst_n, start, ten, cmp (dout), fuse[4:0] --> dac[4:0], trim_code[4:0], trim_done, trim_fail
```

The main amplifier turns the photocurrent into a voltage. Its dummy copy, the same cell, is fed by the 5-bit DAC, so ref_out is the level that a photocurrent equal to the DAC current would give. The comparator therefore switches at a photocurrent equal to the DAC current, whatever the transimpedance. Mismatch between the two amplifiers and the comparator's offset are trimmed away with the DAC code at 27 C and 1.2 V. The receiver carries 3.7 pF of cmim across its supply.

The amplifier has three stages: an NMOS common-source input stage (M1), a 1:2 58.9OS current mirror (M2, M3), and an NMOS common-source stage (M5) with 15 kOhm of local feedback (R1). R_F is a 21 kOhm rppd resistor. A subthreshold 58.9OS across R_F (MAGC) takes over the feedback current from about 100 mV of output swing, which gives the 40 dB of input range, and a second 58.9OS across R1 (MAGC2), on the same gate bias, lowers the amplifier's gain as the output rises, so that the loop gain stays flat over the gain-control region. Stage 3 has a small fixed load (M6, about 300 uA) and a 58.9OS boost (M12) that sources the light current under strong light: M9 copies a sixth of the stage-1 current, M10 sinks a little more than that, and the difference flows in the diode M11, which M12 mirrors 48 times. In the dark the boost idles near 200 uA, and at 500 uA it sources up to 1.2 mA. The sink bias of M4, M7 and M10 comes through 50 kOhm and 1.4 pF inside the cell, which keeps the bias mirror's noise out of the amplifier.

The comparator has four stages. Each input first passes a flipped voltage follower (an NMOS follower whose sink is driven from its own drain), which puts the gate of the 58.9OS input pair one NMOS V_GS below the amplifier output, about 0.15 to 0.2 V at every corner, because the amplifiers' dark level itself tracks the NMOS V_GS. The tails of the pair and the hysteresis source therefore keep at least 0.3 V at 1.08 V (328 mV at ss_cold in the comparator bench of the CI run named under Results). The follower sinks as hard as it sources, so the pair's gate follows a falling input as fast as a rising one. The 58.9OS input pair with its own tails and 560 Ohm between their sources forms a wide stage of low gain, and 0.5 pF of cmim on each source holds the reference-side source still for the input's edge, so that ref_out barely moves. 13 uA steered into one source by the output sets the hysteresis (10.0 to 12.5 mV at the five corners, same run). A second 58.9OS pair with resistor loads and no capacitor adds a gain of about 4, so that 40 mV of overdrive already limits the third pair, whose outputs xp and xn carry the cmim that sets the noise bandwidth (99 to 149 MHz over the corners and supplies in the noise bench, same run). A fourth 58.9OS pair with mirrors on both sides pulls o3 from rail to rail. outbuf is a tapered chain of four inverters whose rising and falling delays agree within 10 ps.

## Distortion budget

The pulse-width distortion tPLH - tPHL of a record is the sum of each stage's rising delay minus its falling delay. The light itself takes the first share: the receiver switches where the photocurrent crosses the threshold I_th, not at the 50 % point of its 1 ns edge (1.25 ns from 0 to 100 %), so the light's share is 1.25 ns x (2 I_th / I - 1). It is 0 at 5 uA and code 20, +0.19 ns at codes 23 and -0.19 ns at code 17, and -1.12 to -1.24 ns from 50 to 500 uA, where every pulse comes out wider. The other shares are the amplifier's (from the photocurrent crossing I_th to tia_out crossing ref_out), the comparator's (to its decision) and the buffer's (to dout). Each is given an allowance so that the four sum to at most 2.5 ns, the aim for every record:

| Share | 5 uA, codes 17 to 23 | 50 to 500 uA | Held by |
|---|---|---|---|
| Light | 0.19 | 1.24 | the light's own edge |
| Amplifier | 1.41 | 0.56 | the records' skew_front_ns less the light's share |
| Comparator | 0.80 (40 mV beyond the trip) | 0.60 (400 mV) | rows cmp_skew_40mv and cmp_skew_400mv at every corner |
| Buffer | 0.10 | 0.10 | row buffer_skew at every corner |
| Sum | 2.50 | 2.50 | |

Every record except prbs_20u prints its shares (skew_front_ns, skew_cmp_ns and skew_buf_ns, averaged over its edges), and the comparator bench steps the comparator and buffer alone. Where each share landed is given under Results. The fixed rising-edge delay line that outbuf carried before this release is gone, because a delay that tracks neither the amplifier's tail nor the comparator's overdrive could only trade the two ends of the input range against each other (design notes).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, ground and substrate |
| iin | analog | photodiode cathode; the photocurrent flows out of this pin |
| itest | analog | production test current, 2.5 uA drawn out of the pin, reaches iin while ten is high |
| iref | analog | 10 uA bias reference into the pin, about 0.5 V |
| ten | digital in | trim mode, closes the test switch |
| dac0 to dac4 | digital in | DAC code, dac0 is the LSB; code 20 is 2.5 uA |
| dout | digital out | high while light is received, drives 0.5 pF |

The trim logic, photorx_trim:

| Port | Direction | Description |
|---|---|---|
| clk | in | search clock, 10 MHz at most |
| rst_n | in | reset, asserted asynchronously and released on a clock edge |
| start | in | a high level sampled while ten is high starts one search |
| ten | in | trim mode, from the tester |
| cmp | in | the receiver's dout, through a two-flop synchroniser |
| fuse[4:0] | in | fuse code for mission mode |
| dac[4:0] | out | search code while ten is high, fuse otherwise |
| trim_code[4:0] | out | result of the search, held for fuse programming |
| trim_done | out | the search has finished |
| trim_fail | out | either search ended at code 0 or 31, or the first result is below the second |

## Results

The figures come from the CI run of commit 3668198: `.ci/run` in a fresh clone with an empty HOME, which ran `make test` (the measurement tests, then `signoff run signoff/photorx.toml` and `signoff run signoff/tia.toml`) in 18.3 minutes on 8 cores, with up to two scratch simulations of the comparator and loop benches running beside it for its first 7 minutes. The CI runs of commits 81fe68f (documents only) and 84d32a5 (threshold trials that end at their decision, and the start-up bench at 10 ns steps) ran with nothing else on the machine and gave the same table in 15.4 and 12.5 minutes. Both amplifiers are the extracted core and every other block is its schematic with estimated wire loads, which is why signoff words them "on the schematic"; the model's rows come from the model fitted at each corner, and the logic's rows from the RTL and the routed trim logic. The receiver with tia simulated from its schematic was not run for this release's circuits (the amplifier with R1 at 15 kOhm and the four-stage comparator), so the table has no schematic columns. Every bench runs at the solver tolerance at which its figures converged (see Testbenches). The tt column gives the typical corner, at the worst point of the row's sweep where there is one, and the worst column gives the worst value, its point and whether it is met. The table is printed by `python3 doc/results_table.py SCHEMATIC_RUN EXTRACTED_RUN` with an empty schematic run, less its two schematic columns.

| Row | Limit | tt, extracted | Worst, extracted |
|---|---|---|---|
| function_tt | at most 0 | 0 | 0, tt, met |
| ber_5u | at most 0 | 0 | 0, tt, met |
| ber_500u | at most 0 | 0 | 0, tt, met |
| pwd_5u | at most 3 | 0.393 | 0.45925 ns, ss_cold, met |
| pwd_500u | at most 3 | 2.254 | 2.9304 ns, ff_hot, met |
| tpd_20u | at most 12 | 5.224 | 6.5077 ns, ss_hot, met |
| zt_0u | at least 15 | 19.78 | 17.176 kOhm, ff_hot, met |
| bw_0u | at least 40 | 180.9 | 141.63 MHz, ss_hot, met |
| pm_tia | at least 50 | 61.1 (iph=20u) | 59.365 deg, ff_hot iph=20u, met |
| pm_dummy | at least 50 | 64.57 | 62.491 deg, ff_hot, met |
| startup | at most 2 | 1.306 | 1.3071 us, ss_hot, met |
| threshold | at most 15 | 12.54 (temp=125 vdd=1.32 sample 15) | 12.535 %, tt temp=125 vdd=1.32 sample 15, met |
| offset_before_trim (stretch) | no limit | 55.41 (temp=125 vdd=1.32, 3sigma of 40 samples) | -60.885 %, tt temp=-40 vdd=1.08, 3sigma of 40 samples, measured |
| trim_model | at most 1 | 1 | 1, tt, met |
| trim_cosim | at most 1 | 0 | 0, tt, met |
| idd | at most 3.5 | 3.204 | 3.2041 mA, tt, met |
| model_tpd | at most 1.5 | 0.2739 | 0.27391 ns, tt, met |
| logic_bench | at most 0 | 0 | 0, tt, met |
| logic_reset | at most 0 | 0 | 0, tt, met |
| flow_setup | at least 0 | 58.74 | 58.744 ns, tt, met |
| flow_hold | at least 0 | 0.0735 | 0.0735 ns, tt, met |
| flow_route | at most 0 | 0 | 0, tt, met |
| pwd_100m_5u (stretch) | at most 2 | 0.4006 | 0.40064 ns, tt, met |
| pwd_100m_500u (stretch) | at most 2 | 2.287 | 2.2873 ns, tt, missed |
| ber_100m_5u (stretch) | at most 0 | 0 | 0, tt, met |
| ber_100m_500u (stretch) | at most 0 | 0 | 0, tt, met |
| noise (stretch) | at most 20 | 19.91 | 19.907 nA, tt, met |
| pwd_20u | at most 3 | 1.146 | 1.5697 ns, ff_hot, met |
| pwd_50u | at most 3 | 1.545 | 2.0608 ns, ff_hot, met |
| pwd_150u | at most 3 | 1.908 | 2.5116 ns, ff_hot, met |
| pwd_5u_code17 | at most 3 | 0.0796 | 0.22848 ns, ff_hot, met |
| pwd_5u_code23 | at most 3 | 0.7921 | 0.96916 ns, ss_hot, met |
| ber_50u | at most 0 | 0 | 0, tt, met |
| ber_150u | at most 0 | 0 | 0, tt, met |
| ber_5u_code17 | at most 0 | 0 | 0, tt, met |
| ber_5u_code23 | at most 0 | 0 | 0, tt, met |
| pm_tia_range | at least 50 | 59.95 (iph=10u vdd=1.32) | 58.883 deg, ss_hot iph=20u vdd=1.32, met |
| loop_gain_500u | at least 3 | 17.44 (iph=500u vdd=1.08) | 12.061, ss_hot iph=500u vdd=1.08, met |
| input_level | at least 0.2 | 0.3888 (iph=500u vdd=1.32) | 0.25415 V, ff_hot iph=500u vdd=1.32, met |
| pm_dummy_supply | at least 50 | 64.42 (vdd=1.32) | 62.427 deg, ff_hot vdd=1.08, met |
| pm_dac | at least 50 | 65.4 (vdd=1.32) | 55.486 deg, ff_hot vdd=1.32, met |
| zt_0u_supply | at least 15 | 19.44 (vdd=1.08) | 16.508 kOhm, ff_hot vdd=1.08, met |
| bw_0u_supply | at least 40 | 176.8 (vdd=1.08) | 141.63 MHz, ss_hot vdd=1.08, met |
| startup_supply | at most 2 | 1.306 (vdd=1.08) | 1.3071 us, ss_hot vdd=1.08, met |
| cmp_skew_40mv | at least -0.8, at most 0.8 | 0.3463 | 0.6255 ns, ss_hot, met |
| cmp_skew_400mv | at least -0.6, at most 0.6 | -0.0837 | -0.5195 ns, ff_hot, met |
| buffer_skew | at least -0.1, at most 0.1 | -0.0074 | -0.0102 ns, ff_hot, met |
| cmp_tail_headroom | at least 150 | 498.2 | 328.48 mV, ss_cold, met |
| comparator_noise | at least 6 | 9.247 (vdd=1.08) | 8.7545, ff_hot vdd=1.32, met |
| threshold_noise | at most 15 | 0.6096 (noise_seed=2) | 0.6096 %, tt noise_seed=2, met |
| idd_corners (stretch) | no limit | 3.204 | 3.2041 mA, tt, measured |
| trim_model_fail | at most 0 | 0 | 0, tt, met |
| model_hysteresis | at least 2.4, at most 12 | 11.2 | 11.197 mV, tt, met |

Every binding row and every project row is met at every corner. Past the corners, at the crossing of fast devices with slow resistors and capacitors at 125 C and 1.32 V, the 500 uA record reads 3.07 ns and the comparator's skew after 400 mV 0.75 ns, both missed and in signoff/pending (see Crossings). The closest is the distortion after strong light at ff_hot: pwd_500u reads 2.93 ns and pwd_150u 2.51 ns against 3 ns, above the 2.5 ns that the distortion budget aims at, while every 5 uA record stays below 1 ns (pwd_5u_code23 0.97 ns at its worst). The shares of the budget landed as follows, in ns of tPLH - tPHL at each record's worst corner (the light's share is computed, the others are the records' skew figures):

| Record, worst corner | Light | Amplifier | Comparator | Buffer | tPLH - tPHL, mean | pwd_ns |
|---|---|---|---|---|---|---|
| 5 uA, code 23, ss_hot | +0.19 | +0.21 | +0.55 | -0.01 | +0.94 | 0.97 |
| 5 uA, code 20, ss_cold | 0 | +0.01 | +0.32 | 0 | +0.33 | 0.46 |
| 50 uA, ff_hot | -1.12 | -0.71 | -0.21 | -0.01 | -2.05 | 2.06 |
| 150 uA, ff_hot | -1.21 | -1.00 | -0.29 | -0.01 | -2.50 | 2.51 |
| 500 uA, ff_hot | -1.24 | -1.31 | -0.37 | -0.01 | -2.92 | 2.93 |
| 500 uA, ss_hot | -1.24 | -1.29 | +0.08 | -0.01 | -2.45 | 2.48 |

The amplifier takes more than its allowance of 0.56 ns after strong light (1.1 to 1.3 ns from 150 to 500 uA): its fall is set by the boost's diode node and the loop's own settling, and each further 0.07 ns costs about one degree of phase margin at 10 to 20 uA (design notes). The comparator's share at 400 mV is within its allowance at every corner and helps at every corner but ff_hot. The comparator bench's own steps read, at the corners' supplies:

| Corner | Rise / fall at 5 mV, ns | 40 mV | 400 mV | Skew at 40 mV | Skew at 400 mV | Buffer skew | Hysteresis, mV | Tail headroom, mV |
|---|---|---|---|---|---|---|---|---|
| tt | 5.79 / 3.13 | 3.72 / 3.37 | 3.51 / 3.59 | +0.35 | -0.08 | -0.007 | 11.0 | 498 |
| ss_cold | 6.21 / 3.78 | 4.37 / 3.94 | 4.24 / 4.16 | +0.43 | +0.08 | -0.006 | 10.0 | 328 |
| ss_hot | 7.78 / 3.83 | 4.81 / 4.18 | 4.25 / 4.50 | +0.63 | -0.25 | -0.009 | 11.5 | 375 |
| ff_cold | 4.48 / 2.63 | 2.99 / 2.76 | 2.91 / 2.92 | +0.23 | -0.02 | -0.007 | 11.2 | 639 |
| ff_hot | 5.74 / 2.96 | 3.64 / 3.21 | 3.02 / 3.54 | +0.43 | -0.52 | -0.010 | 12.5 | 687 |

The untrimmed offset (3 sigma, 40 samples) is at most 61 % of 2.5 uA (43 % in the previous release, before the comparator's input followers and the new R1), and the trim leaves at most 12.5 % (125 C, 1.32 V, sample 15), within the 15 % limit. That worst sample ends both searches at code 31, the top of the DAC, so its part raises trim_fail and production rejects it, although its offset at code 20 (-43 %) lies within the reach of code 31 (about +55 % at 125 nA a code); the cause was not traced, and it stands in signoff/pending. Every other sample ends its searches inside the DAC's range. The reference ref_out moves by at most 3.6 mV during any record (ref_excursion_mv, 500 uA at ff_cold).

One stretch row is missed: the 100 Mb/s record at 500 uA reads 2.29 ns at tt against 2 ns, for the same reason as the strong-light rows above. The stretch row on input-referred noise is now met (19.9 nA at tt against 20 nA). The phase margin is at least 58.9 degrees (ss_hot, 20 uA, 1.32 V) and the supply current 3.20 mA at tt.

In the same CI run the model agrees with the extracted transistors within 0.27 ns on the 20 uA delay (model_tpd). The search around the model lands within one code of the ideal code at every corner for ideal codes of 1, 10, 20 and 30 and raises trim_fail for both parts beyond the DAC's range, and the search on transistors with the logic cosimulated lands on the ideal code at tt. The trim logic passes its testbench and reset test, and its routed block keeps 58.7 ns of setup slack and 0.074 ns of hold slack with a 5 % derate, with no route violation. The fault hysteresis_source_width (the comparator's hysteresis source drawn at twice its width) moves the fitted hysteresis out of its window of 2.4 to 12 mV and fails model_hysteresis, agc_replica_width fails zt_0u, and trim_mean_rounds_down fails the logic bench (fault runs of the same CI run).

## Model

model/photorx_model.sv is a real-number model for system simulation in Icarus Verilog or Verilator. Each amplifier is C dX/dt = I - g(V) with an output pole, tau_o dV/dt = X - V, where g is the inverse of the receiver's DC compression curve and X falls no faster than the output stage can pull it down; the comparator has two trip points and a delay that grows with the logarithm of 1 / overdrive at each edge, and the buffer its own rising and falling delays. The model, model_records and trim_model benches fit every parameter from transistor simulations at the run's own corner, so the model follows the circuit. doc/model.rst gives the equations, the parameters and the model's limits.

The PRBS15 records on the model are run by `make model_records`, which calls `signoff sim signoff/photorx.toml model_records --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`. Its run on commit c5c93ad (the circuits of the CI run of 15e4622) gave these pulse-width distortions, in ns, with their bit errors:

| Corner | 5 uA, 50 Mb/s | 500 uA, 50 Mb/s | 5 uA, 100 Mb/s | 500 uA, 100 Mb/s | Bit errors | Transistors, 127 bits at 50 Mb/s, 5 and 500 uA |
|---|---|---|---|---|---|---|
| tt | 0.32 | 2.56 | 0.32 | 2.56 | 0 | 0.39, 2.25 |
| ss_cold | 0.28 | 2.38 | 0.28 | 2.38 | 0 | 0.46, 2.04 |
| ss_hot | 0.47 | 2.61 | 0.47 | 2.87 | 0 | 0.46, 2.46 |
| ff_cold | 0.28 | 2.39 | 0.28 | 2.43 | 0 | 0.35, 2.24 |
| ff_hot | 0.47 | 2.84 | 0.47 | 2.97 | 0 | 0.30, 2.92 |

The last column is pwd_5u and pwd_500u of the CI run of 15e4622, for comparison. The model follows the transistors within 0.18 ns at 5 uA and within 0.34 ns at 500 uA at every corner, reading high at 500 uA everywhere but ff_hot; its fall after strong light comes from a slew limit fitted on one 500 uA step (0.40 ns on the falling delay at tt in the model bench). Read the model's distortion with those errors in mind; the rows are judged on transistors. At 100 Mb/s the 500 uA records read up to 0.26 ns above those at 50 Mb/s at the hot and fast corners, and the others within 0.04 ns.

## Trim logic

photorx_trim (rtl/photorx_trim.sv, described in doc/trim_logic.rst) runs the two searches of the trim procedure below on a clock of up to 10 MHz. Its testbench (benches/logic) checks it around a comparator with hysteresis and delay over 595 pairs of trip codes and the special cases of reset, start and ten, and the reset test counts unknown outputs. The flow bench takes it through the stock OpenROAD flow for ihp-sg13g2 (flow/): 253 cells after synthesis, routed with no DRC or antenna violation, setup slack 58.7 ns at the slow corner (1.08 V, 125 C) and hold slack 0.074 ns at the fast corner (1.32 V, -40 C) with a 5 % derate, and the testbench passes on the routed netlist (CI run of 15e4622).

## CPU time in CI

.ci/run prints the CPU time of every bench of the sign-off runs, summed over its runs from each run folder's file times (every run is one thread, the flow included), and its ratio to the prbs_20u run at tt of the same CI run, because machines of this kind differ by two to one in speed. The table below is that printout from the CI run of 84d32a5. It covers the benches and the faults' benches, not DRC, LVS, extraction or netlisting.

| Configuration | Bench | Runs | CPU minutes | Ratio to reference |
|---|---|---|---|---|
| photorx | threshold | 160 | 41.5 | 32.7 |
| photorx | prbs_500u | 5 | 6.7 | 5.3 |
| photorx | prbs_20u | 5 | 6.5 | 5.1 |
| photorx | noise | 11 | 3.7 | 2.9 |
| photorx | loop | 145 | 3.7 | 2.9 |
| photorx | prbs_5u | 5 | 3.3 | 2.6 |
| photorx | trim_model | 5 | 2.7 | 2.2 |
| photorx | threshold_noise | 3 | 2.6 | 2.0 |
| photorx | model | 1 | 2.2 | 1.7 |
| photorx | prbs_50u | 5 | 1.7 | 1.3 |
| photorx | startup | 15 | 1.7 | 1.3 |
| photorx | prbs_150u | 5 | 1.6 | 1.3 |
| photorx | flow | 1 | 1.5 | 1.1 |
| photorx | prbs100_500u | 1 | 1.4 | 1.1 |
| photorx | trim_cosim | 1 | 1.1 | 0.9 |
| photorx | prbs_5u_c17 | 5 | 0.9 | 0.7 |
| photorx | prbs_5u_c23 | 5 | 0.9 | 0.7 |
| photorx | prbs100_5u | 1 | 0.7 | 0.6 |
| fault hysteresis_source_width | trim_model | 1 | 0.6 | 0.4 |
| photorx | cmp | 5 | 0.4 | 0.3 |
| photorx | loop_dummy | 15 | 0.3 | 0.2 |
| photorx | ac_0u | 15 | 0.2 | 0.2 |
| photorx | loop_dac | 10 | 0.2 | 0.2 |
| fault agc_replica_width | ac_0u | 5 | 0.1 | 0.1 |
| tia | tia_alone | 3 | 0.0 | 0.0 |
| fault trim_mean_rounds_down | logic | 1 | 0.0 | 0.0 |
| photorx | logic | 1 | 0.0 | 0.0 |
| all | all | 435 | 86.1 | 67.8 |

The whole is 68 times the prbs_20u run at tt (76.1 s) in this run, against an aim of 60, and stands in signoff/pending. The CI run of 81fe68f read 62 times (106.1 CPU-minutes, reference 103.2 s), with the threshold trials running to their end and the start-up bench at 2 ns steps. ngspice counts 7 and 12 % fewer iterations in the two threshold runs counted since then (samples 1 and 15), but the machine ran that CI run a third slower, and the ratio moved by a tenth between these two runs with nothing else on the machine, so an aim of 60 cannot be told apart from 68 by one run. The CI run of 3668198 read 67 times while sharing the machine with up to two scratch simulations for its first 7 minutes, and the CI run of 15e4622 91 times.

Against the CI run of 15e4622, the threshold row fell from 43 times the reference to 31 to 34 times, the small-signal, noise and comparator benches from 14.4 to 5 to 7 times, and the PRBS records other than the reference together with the start-up bench from 20.3 to 13 to 15 times, with every figure within the tolerances in the design notes ("The threshold bench's operating points went through every fallback", "The threshold trials ran on after their decision", "The records spent their time points in the flips" and "The small-signal and comparator benches repeated their operating points"). Each of them now finds an operating point without guesses by source stepping alone. The threshold row's 160 runs still take half of CI. Each of them runs both trim searches at 27 C and 1.2 V before its trip points, and what remains of a run is spent at the DAC edges and comparator flips of its ten trials and two ramps.

The reference run's deck and solver settings are unchanged since the CI run of 15e4622.

## Crossings

`make crossings CROSSING_JOBS=8` runs each block's shortest bench at the four crossings of passives against transistors that the corners do not reach (MOS ff with resistors and capacitors wcs, MOS ss with them bcs, each at -40 and 125 C) and at 1.08 and 1.32 V, on the extracted core. The table below is its output on commit abd771c (the circuits and benches of the CI run of 3668198), printed by `python3 doc/crossings_table.py build/crossings loop loop_dummy loop_dac startup ac_0u prbs_500u`. Every row is met at every crossing but one: the 500 uA record reads 3.07 ns at ff_wcs_hot and 1.32 V against 3 ns, which stands in signoff/pending. Because that miss stopped `make crossings` before its comparator step, the comparator bench ran at the crossings by the same command line that the Makefile gives it; it has no row there and is summarised in the design notes.

| Bench | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| loop | Loop phase margin at 0, 5 and 500 uA DC, and at 20 and 50 uA where the gain control takes over | at least 50 | 57.631 deg | ff_wcs_hot iph=20u vdd=1.32 | met on the schematic |
| loop | Loop phase margin from 0 to 500 uA DC at both ends of the supply range | at least 50 | 57.631 deg | ff_wcs_hot iph=20u vdd=1.32 | met on the schematic |
| loop | Low-frequency loop gain at 500 uA DC, so that the amplifier stays in regulation | at least 3 | 12.405 | ss_bcs_hot iph=500u vdd=1.08 | met on the schematic |
| loop | DC level of the amplifier input, the photodiode's reverse bias, from 0 to 500 uA | at least 0.2 | 0.25435 V | ff_wcs_hot iph=500u vdd=1.32 | met on the schematic |
| loop_dummy | Loop phase margin of the dummy amplifier, DAC at code 20 | at least 50 | 63.086 deg | ss_bcs_hot vdd=1.32 | met on the schematic |
| loop_dummy | Dummy loop phase margin at both ends of the supply range | at least 50 | 63.086 deg | ss_bcs_hot vdd=1.32 | met on the schematic |
| loop_dac | Phase margin of the DAC's gate-line helper loop | at least 50 | 58.684 deg | ss_bcs_hot vdd=1.32 | met on the schematic |
| startup | Output settled at its dark level after VDD reaches 90% | at most 2 | 1.3065 us | ss_bcs_hot vdd=1.08 | met on the schematic |
| startup | Settled after VDD reaches 90 %, at both ends of the supply range | at most 2 | 1.3065 us | ss_bcs_hot vdd=1.08 | met on the schematic |
| ac_0u | Transimpedance at 0 uA DC | at least 15 | 17.138 kOhm | ss_bcs_hot vdd=1.08 | met on the schematic |
| ac_0u | -3 dB bandwidth at 0 uA DC | at least 40 | 146.02 MHz | ff_wcs_hot vdd=1.08 | met on the schematic |
| ac_0u | Transimpedance at 0 uA DC at both ends of the supply range | at least 15 | 17.138 kOhm | ss_bcs_hot vdd=1.08 | met on the schematic |
| ac_0u | -3 dB bandwidth at 0 uA DC at both ends of the supply range | at least 40 | 146.02 MHz | ff_wcs_hot vdd=1.08 | met on the schematic |
| prbs_500u | Bit errors, 127 bits of PRBS7 at 50 Mb/s, 500 uA | at most 0 | 0 | ff_wcs_cold vdd=1.08 | met on the schematic |
| prbs_500u | Pulse-width distortion \|tPLH - tPHL\|, 500 uA | at most 3 | 3.0694 ns | ff_wcs_hot vdd=1.32 | missed on the schematic |

## Curves

![Loop phase margin against DC photocurrent at the five corners and both supplies](doc/img/phase_margin.png)

![Pulse-width distortion against photocurrent at the five corners](doc/img/pulse_width_distortion.png)

![A stretch of the 20 uA PRBS7 record at tt](doc/img/prbs_20u_tt.png)

![Transimpedance against frequency at 0 uA DC at the five corners](doc/img/transimpedance.png)

![Threshold error after trim of the 40 mismatch samples at the four extremes](doc/img/threshold_error.png)

The plots are drawn by `python3 doc/plots.py RUN_FOLDER/spec` (it needs matplotlib) from the CI run named above: the phase margin of the range row at every corner and both supplies, the pulse-width distortion rows at every corner, a stretch of the prbs_20u record at tt with the light and dout, the transimpedance curve that ac_0u writes at every corner, and the threshold row's 160 runs. `make datasheet DATASHEET_RUN=RUN_FOLDER/spec` draws them and the datasheet's table.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice with its XSPICE code models and the Icarus bridge for d_cosim, xschem, Magic, Icarus Verilog, Verilator (for the model's long records), Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), GNU make, Python 3 with the packages of requirements.txt, and `signoff`, the project's sign-off command (see below). Two commands set everything up on a fresh machine and run it:

```
make main    # builds the netlists and the layout, then runs the 20 uA PRBS7 record at tt
make test    # installs the Python packages, runs the measurement tests, then signoff run on both configurations
```

`make main` prints the errors, tplh_ns, tphl_ns, pwd_ns (the largest distortion of any single pulse) and tpd_ns of the record. `make test` took 18.3 minutes on 8 cores in the CI run of 3668198 named above. `make crossings` runs each block's shortest testbench at the crossings of passives against transistors (see the design notes). `make logic` runs the trim logic's testbench and reset test, `make flow` takes the trim logic through the stock flow in build/flow, `make model_records` runs the model's PRBS15 records at the five corners, and `make datasheet DATASHEET_RUN=RUN/spec` draws the datasheet's curves and table from a sign-off run.

## Sign-off

`signoff` is a tool that this project needs but does not contain. It runs every testbench of signoff/photorx.toml at the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), runs the threshold trim on 40 fixed-seed mismatch samples at the four extremes of supply and temperature, and holds each figure to the limits in signoff/photorx.limits.toml, a copy of the locked limits, and to the project's own rows in signoff/photorx.toml. The logic and flow benches run once, since no analog corner bears on them, and the model and trim_model benches fit the model at each corner that their rows name. signoff/tia.toml checks the drawn amplifier core alone: DRC, LVS, extraction and one row. The last line of each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints at the end of every run.

## Layout of the amplifier core

The amplifier core is drawn by a Magic script, layout/tia.tcl, which places every device from a table at its top. `make layout` writes build/layout/tia.gds and tia.mag, and `signoff run signoff/tia.toml` checks the cell with the kit's KLayout DRC deck, matches it against the schematic and simulates the extracted netlist. The cell is 86.58 um by 31.2 um, and the sink filter capacitor CB takes about a third of it.

![Layout of the amplifier core](doc/img/tia_layout.png)

The NMOS devices lie in a row below a metal 2 channel and the 58.9OS devices in a row above it, with the bias devices at the left and the output stage at the right. Every device sits in its own guard ring. Stage 1 (M1) has a dummy gate at each end, and the stage-2 mirror is one row of finger pairs in the order M3 M2 M3 M3 M2 M3, with a dummy gate at each end. The boost diode M11 sits beside the twelve fingers of M12, and M12 lies partly over M5, so that two metal 3 risers carry the output current of both rows. R_F is four rppd segments of 10.25 um, R1 four of 7.5 um and RB ten of 10 um, joined on metal 2. The gain-control 58.9OS share a well tied to out, with R_F directly below MAGC, so the feedback path stays short. CB is a 30 um by 30 um cmim at the left edge, with RB beside it. Its top plate comes down to the sink_gate track through a via stack beside the plate, and its bottom plate is tied to the guard ring of MB on metal 5. The plot is drawn by `$PYTHON_EXE doc/plot_layout.py`.

| Port | Layer |
|---|---|
| vdd | metal 1, guard ring of M6 |
| vss | metal 1, guard ring of M5 |
| in | metal 2, gate strap of M1 |
| fb | metal 3, above R_F |
| out, ib | metal 2, channel tracks |
| vagc | metal 2, gate strap of MAGC |

The extracted netlist (`signoff extract signoff/tia.toml tia`, build/extracted/tia.spice) held 137.5 fF of wiring capacitance before R1 was lengthened, and a scratch extraction of the present core (commit 830a24e) 140.2 fF. The loop's phase margin depends on the nets of the signal path, whose totals, coupling included, are listed below.

| Net | Wiring capacitance |
|---|---|
| out | 41.1 fF |
| n2 | 26.4 fF |
| n1 | 15.1 fF |
| fb | 6.0 fF |

signoff/tia.toml holds one row on the amplifier alone, benches/tia_alone.sp, with fb tied to in, the photodiode model on the input, ib fed with 10 uA behind 10 MOhm and vagc set at each corner to the level that the receiver's bias gives it, behind 40 kOhm and 2.5 pF. The levels come from the operating point of the ac_0u bench in the receiver.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| zt_alone: transimpedance, dark, extracted | at least 15 kOhm | 19.81 kOhm | 21.24 kOhm | 18.15 kOhm |

Each resistor segment carries its own contacts, so the drawn resistors simulate above a single body of the same length: R_F by 2.0 % (21.38 against 20.96 kOhm at tt) and RB by 2.5 %, measured before R1 went from 10 to 30 um; R1 (then 2.7 % above) was not measured again.

The receiver's configuration names this layout, so its benches simulate the extracted core for both amplifiers. The table gives the worst point of each corner from runs made before the present comparator, the supply decoupling and R1 at 15 kOhm (the results table above has the CI run's figures, with the phase margin now at least 58.9 degrees) of `signoff sim signoff/photorx.toml loop --corner CORNER --at iph=0,5u,20u,35u,50u,70u,150u,500u --at vdd=1.08,1.32` and `signoff sim signoff/photorx.toml ac_0u --corner CORNER --at vdd=1.08,1.32`.

| Corner | Phase margin, lowest | zt_0u, lowest | bw_0u, lowest |
|---|---|---|---|
| tt | 68.6 deg (20 uA, 1.08 V) | 19.10 kOhm (1.08 V) | 99.1 MHz (1.08 V) |
| ss_cold | 68.3 deg (20 uA, 1.08 V) | 22.02 kOhm (1.08 V) | 100.5 MHz (1.08 V) |
| ss_hot | 66.6 deg (35 uA, 1.08 V) | 20.89 kOhm (1.08 V) | 78.7 MHz (1.08 V) |
| ff_cold | 69.8 deg (20 uA, 1.08 V) | 17.31 kOhm (1.08 V) | 118.1 MHz (1.08 V) |
| ff_hot | 69.5 deg (20 uA, 1.08 V) | 16.09 kOhm (1.08 V) | 89.5 MHz (1.08 V) |

Simulated from the schematic instead (the receiver's configuration without the layout key of tia), the same sweep at ss_hot gives 69.1 degrees at that point, so the drawn core costs about 2.5 degrees there.

## Testbenches

| Bench | What it does | Figures |
|---|---|---|
| prbs_5u, prbs_20u, prbs_500u | 127 bits of PRBS7 at 50 Mb/s after 0.3 us of dark, one lone pulse and 15 dark bits, photocurrent with 1 ns edges | errors, tplh_ns, tphl_ns, pwd_ns, pwd_mean_ns, tpd_ns, idd_ma, ref_excursion_mv, and but for prbs_20u the stages' shares skew_front_ns, skew_cmp_ns, skew_buf_ns |
| prbs_50u, prbs_150u | the first 40 bits of PRBS7 (its runs of seven ones and six zeros) after 0.3 us of dark, one lone pulse and 10 dark bits, code 20 | the same |
| prbs_5u_c17, prbs_5u_c23 | the short record at 5 uA with the DAC at codes 17 and 23, 15 % below and above 2.5 uA | the same |
| prbs100_5u, prbs100_500u | the 127-bit record at 100 Mb/s | the same |
| ac_0u | transimpedance and -3 dB bandwidth in the dark | zt_kohm, bw_mhz |
| loop | main loop gain by Tian's method, broken between fb and in, at the DC light of the row | vdc, pm_deg, crossover_mhz, loop_dc, out_level, load_headroom |
| loop_dummy | dummy loop gain at code 20 | pm_deg |
| loop_dac | loop gain of the DAC's gate-line helper, broken at the follower's gate | pm_deg, loop_dc |
| cmp | comparator and outbuf on steps from the dark level to 5, 40 and 400 mV beyond the rising trip, inputs through 250 Ohm, reference from a receiver in the dark | tr_5mv_ns to tf_400mv_ns, skew_ns, spread_ns, skew_40mv_ns, skew_400mv_ns (rising minus falling), buf_rise_ns, buf_fall_ns, buf_skew_ns (outbuf alone), hyst_mv, offset_mv, idd_cmp_ua, tail_headroom_mv (least drain-source voltage of the input stage's current sources with both inputs at the dark level of ref_out) |
| startup | VDD ramp of 1 us with 2.5 uA forced on itest and ten low, 5 uA of light at 2 us | settle_us |
| threshold | both trim searches at 27 C and 1.2 V, then trip points at the run's own supply and temperature | error_pct, offset_pct, code |
| threshold_noise | the trim at tt with a seeded noise current at the photodiode, one run for each of three seeds (`at = {noise_seed = [...]}`) | error_pct, code, noise_rms_na |
| noise | .noise of tia_out against ref_out, referred to the photocurrent; a copy of the comparator for its hysteresis and its noise bandwidth | irn_na, hyst_mv, band_mhz, vn_cmp_uv, hyst_to_noise |
| model | fits the real-number model at the run's corner (compression curve, small-signal response, DAC, comparator trips and step delays, buffer), then runs the 20 uA PRBS7 record and the first 40 bits at 500 uA on the model in Icarus and on transistors | model_* (the fit and the model's records), transistor_*, tpd_error_ns, tphl_500u_error_ns |
| trim_model | the same fit without the records, then photorx_trim around the model in Icarus with offsets that put the ideal code at 1, 10, 20 and 30 and beyond each end | code_error, fail_missed, model_hyst_mv |
| trim_cosim | the production search on transistors at tt with photorx_trim in ngspice's d_cosim (Icarus), then light ramps at the codes around the result until the ideal code is bracketed | code, ideal_code, code_error, search_first, search_second, trim_fail |
| logic | the self-checking testbench of photorx_trim around a comparator with hysteresis and delay, and the reset test, in Icarus | failures, unknown_outputs |
| flow | photorx_trim through the stock OpenROAD flow for ihp-sg13g2 at 10 MHz, timed at the slow and fast Liberty corners with a 5 % derate; the logic's testbench then runs on the routed netlist | setup_slack_ns, hold_slack_ns, route_violations |
| model_records | the fit, then PRBS15 at 50 and 100 Mb/s, 5 and 500 uA, on the model in Verilator (`make model_records`, not in CI) | model_prbs15_* |

Every testbench feeds the receiver through real source impedances: VDD through 1 Ohm, iref from 10 uA with 10 MOhm and 1 pF, the digital inputs through the kit's sg13g2_buf_1, and the photodiode as 2 pF behind 100 Ohm. dout drives 0.5 pF.

The pulse-width distortion pwd_ns is the largest |tPLH - tPHL| over every pair of adjacent edges, so a single pulse that misses shows even when the means agree. Delays run from the 50 % point of the light to dout crossing vdd/2. The threshold is the mean of the rising and falling trip points. The searches run as short transients whose operating point holds the preset code, each trial held for 70 ns or until dout has swung to within a tenth of its far rail (the noisy searches of threshold_noise hold every trial for 70 ns). Each search runs in a deck of its own, started from node guesses in its own comparator state (operating points at code 31 and code 0, found by source stepping in a first deck), so that no trial's operating point needs stepping. The operating points of the ramps, which the guesses do not reach, go straight to source stepping. The trip points come from a ramp of light up and down at 9 uA/us over 3 uA, whose equal delays on both slopes cancel in the mean: at the trimmed code it starts from 1 uA, and at code 20 it is centred on the threshold that the trim code predicts (one LSB of 0.125 uA for each code from 20). A transient of the threshold bench that stops early runs once more with a finer step, and a run fails unless every transient reached its end.

The benches run at the solver tolerance at which their figures have converged (design notes, "Solver tolerance and the strong-light falling edge"): reltol 1e-5 from signoff/photorx.toml, with the truncation bound trtol at 0.2 and a charge floor chgtol of 1 pC in the records at 50, 150 and 500 uA, whose falling edge after strong light came up to 0.5 ns early at reltol 1e-4 and 0.1 ns early at 1e-5 with the default bound; the 5 uA records, the threshold bench and the noise bench run at 1e-4. The charge floor lets the small devices of the comparator and buffer switch in coarser steps without moving the delays (design notes, "The records spent their time points in the flips"). The records take steps of up to 10 ns between edges and find their operating point by source stepping alone. Every node has 10 GOhm to ground (rshunt), without which the receiver's operating point at ss and -40 C runs into NaN from every start, and the noise bench's comparator copy and the comparator bench run with trtol 3, which keeps the step from collapsing at the comparator's flip.

The noise bench takes the comparator's hysteresis from a copy of the comparator ramped through both trips at 20 and 10 mV per microsecond, extrapolated to zero slope. Its noise bandwidth is the integral of the squared response of v(xp) - v(xn) at the balance point over its low-frequency value, and the noise of tia_out against ref_out is integrated up to that bandwidth. The noisy threshold bench shapes a seeded current from the input-referred spectrum of the same noise run up to the comparator's noise bandwidth (benches/noise_source.py) and adds it at the photodiode.

The loop benches and loop_dac open one loop of photorx_core, the receiver with the feedback points of both amplifiers and the DAC's helper on ports, and close the others.

## Trim procedure

In production, set ten high and draw 2.5 uA out of itest. The search runs twice. In the first search every trial is preceded by code 0, so the comparator starts high, and the search finds the largest code at which it stays high. In the second every trial is preceded by code 31 and the search finds the largest code at which it goes high. Each preset and each trial lasts 8 clocks, so the search takes 160 clocks (16 us at 10 MHz) from the clock edge that samples start. The trim code is the rounded mean of the two results, (first + second + 1) >> 1, and trim_fail rises with trim_done when either search ended at 0 or 31 or the first result is below the second. Read trim_code and trim_fail, program the fuses, and set the tester current to zero before ten falls. photorx_trim runs this search on chip; doc/trim_logic.rst describes it and the datasheet gives the tester's steps.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: tia, idac5, tsw, cmp_hyst, outbuf, bias |
| spice | photorx_afe, the receiver above the leaf cells |
| layout | the Magic script of the amplifier core |
| benches | ngspice testbenches, the PRBS stimulus generator, the shaped noise source, the measurement scripts, the model's characterisation, the cosimulated search, the logic's testbenches (benches/logic) and the crossings configuration |
| signoff | the sign-off configurations, the locked limits and the list of open items |
| tests | tests of the measurement scripts, with their inputs in tests/cases, and the planted faults in tests/faults |
| rtl | photorx_trim, the trim logic |
| model | photorx_model, the real-number model, and its two testbenches |
| flow | the stock OpenROAD flow's configuration for the trim logic, its timing script and the reader of its reports |
| doc | datasheet, design review, design notes, the guides of the model and the trim logic, and the scripts that draw the plots and the tables |
