# dalen-photorx

dalen-photorx is an optical receiver macro in IHP SG13G2 that recovers 50 Mb/s NRZ data from an integrated photodiode. It serves the opto-isolated digital inputs of an industrial I/O or fieldbus chip, runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 125 C, and is trimmed once in production. In this release every block is on transistors, the amplifier core (tia) is drawn in Magic and extracted, and both amplifiers of the receiver are simulated from that extracted core. The trim logic and the real-number model are still to come.

## Block diagram

```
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
```

The main amplifier turns the photocurrent into a voltage. Its dummy copy, the same cell, is fed by the 5-bit DAC, so ref_out is the level that a photocurrent equal to the DAC current would give. The comparator therefore switches at a photocurrent equal to the DAC current, whatever the transimpedance. Mismatch between the two amplifiers and the comparator's offset are trimmed away with the DAC code at 27 C and 1.2 V. The receiver carries 3.7 pF of cmim across its supply.

The amplifier has three stages: an NMOS common-source input stage (M1), a 1:2 PMOS current mirror (M2, M3), and an NMOS common-source stage (M5) with 5 kOhm of local feedback (R1). R_F is a 21 kOhm rppd resistor. A subthreshold PMOS across R_F (MAGC) takes over the feedback current from about 100 mV of output swing, which gives the 40 dB of input range, and a second PMOS across R1 (MAGC2), on the same gate bias, lowers the amplifier's gain as the output rises, so that the loop gain stays flat over the gain-control region. Stage 3 has a small fixed load (M6, about 300 uA) and a PMOS boost (M12) that sources the light current under strong light: M9 copies a sixth of the stage-1 current, M10 sinks a little more than that, and the difference flows in the diode M11, which M12 mirrors 48 times. In the dark the boost idles near 200 uA, and at 500 uA it sources up to 1.2 mA. The sink bias of M4, M7 and M10 comes through 50 kOhm and 1.4 pF inside the cell, which keeps the bias mirror's noise out of the amplifier.

The comparator has three stages. A PMOS input pair with its own tails and 560 Ohm between their sources forms a wide stage of low gain, and 17 uA steered into one source by the output sets the hysteresis (about 10 mV). An undegenerated PMOS pair limits the signal, and the cmim across its outputs xp and xn sets the comparator's noise bandwidth (about 120 MHz). A third PMOS pair with mirrors on both sides pulls o3 from rail to rail. outbuf is a tapered inverter chain with a rising-edge delay line of four 0.68 um inverters, which centres the distortion of the 5 uA and the 150 to 500 uA records.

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

## Results

RESULTS_TEXT

## Curves

![Loop phase margin against DC photocurrent at the five corners and both supplies](doc/img/phase_margin.png)

![Pulse-width distortion against photocurrent at the five corners](doc/img/pulse_width_distortion.png)

![A stretch of the 20 uA PRBS7 record at tt](doc/img/prbs_20u_tt.png)

The plots are drawn by `python3 doc/plots.py RUN_FOLDER/spec` (it needs matplotlib) from the CI run named above: the phase margin of the range row at every corner and both supplies, the pulse-width distortion rows at every corner, and a stretch of the prbs_20u record at tt with the light and dout.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, GNU make, Python 3 with the packages of requirements.txt, and `signoff`, the project's sign-off command (see below). Two commands set everything up on a fresh machine and run it:

```
make main    # builds the netlists and the layout, then runs the 20 uA PRBS7 record at tt
make test    # installs the Python packages, runs the measurement tests, then signoff run on both configurations
```

`make main` prints the errors, tplh_ns, tphl_ns, pwd_ns (the largest distortion of any single pulse) and tpd_ns of the record. `make test` takes about CI_MINUTES minutes on 8 cores. `make crossings` runs each block's shortest testbench at the crossings of passives against transistors (see the design notes).

## Sign-off

`signoff` is a tool that this project needs but does not contain. It runs every testbench of signoff/photorx.toml at the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), runs the threshold trim on 40 fixed-seed mismatch samples at the four extremes of supply and temperature, and holds each figure to the limits in signoff/photorx.limits.toml, a copy of the locked limits, and to the project's own rows in signoff/photorx.toml. signoff/tia.toml checks the drawn amplifier core alone: DRC, LVS, extraction and one row. The last line of each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints at the end of every run.

## Layout of the amplifier core

The amplifier core is drawn by a Magic script, layout/tia.tcl, which places every device from a table at its top. `make layout` writes build/layout/tia.gds and tia.mag, and `signoff run signoff/tia.toml` checks the cell with the kit's KLayout DRC deck, matches it against the schematic and simulates the extracted netlist. The cell is 86.58 um by 31.2 um, and the sink filter capacitor CB takes about a third of it.

![Layout of the amplifier core](doc/img/tia_layout.png)

The NMOS devices lie in a row below a metal 2 channel and the PMOS devices in a row above it, with the bias devices at the left and the output stage at the right. Every device sits in its own guard ring. Stage 1 (M1) has a dummy gate at each end, and the stage-2 mirror is one row of finger pairs in the order M3 M2 M3 M3 M2 M3, with a dummy gate at each end. The boost diode M11 sits beside the twelve fingers of M12, and M12 lies partly over M5, so that two metal 3 risers carry the output current of both rows. R_F is four rppd segments of 10.25 um, R1 two of 5 um and RB ten of 10 um, joined on metal 2. The gain-control PMOS share a well tied to out, with R_F directly below MAGC, so the feedback path stays short. CB is a 30 um by 30 um cmim at the left edge, with RB beside it. Its top plate comes down to the sink_gate track through a via stack beside the plate, and its bottom plate is tied to the guard ring of MB on metal 5. The plot is drawn by `$PYTHON_EXE doc/plot_layout.py`.

| Port | Layer |
|---|---|
| vdd | metal 1, guard ring of M6 |
| vss | metal 1, guard ring of M5 |
| in | metal 2, gate strap of M1 |
| fb | metal 3, above R_F |
| out, ib | metal 2, channel tracks |
| vagc | metal 2, gate strap of MAGC |

The extracted netlist (`signoff extract signoff/tia.toml tia`, build/extracted/tia.spice) holds 137.5 fF of wiring capacitance. The loop's phase margin depends on the nets of the signal path, whose totals, coupling included, are listed below.

| Net | Wiring capacitance |
|---|---|
| out | 41.1 fF |
| n2 | 26.4 fF |
| n1 | 15.1 fF |
| fb | 6.0 fF |

signoff/tia.toml holds one row on the amplifier alone, benches/tia_alone.sp, with fb tied to in, the photodiode model on the input, ib fed with 10 uA behind 10 MOhm and vagc set at each corner to the level that the receiver's bias gives it, behind 40 kOhm and 2.5 pF. The levels come from the operating point of the ac_0u bench in the receiver.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| zt_alone: transimpedance, dark, extracted | at least 15 kOhm | 19.47 kOhm | 20.82 kOhm | 17.85 kOhm |

Each resistor segment carries its own contacts, so the drawn resistors simulate above a single body of the same length: R_F by 2.0 % (21.38 against 20.96 kOhm at tt), R1 by 2.7 % and RB by 2.5 %.

The receiver's configuration names this layout, so its benches simulate the extracted core for both amplifiers. The table gives the worst point of each corner from `signoff sim signoff/photorx.toml loop --corner CORNER --at iph=0,5u,20u,35u,50u,70u,150u,500u --at vdd=1.08,1.32` and `signoff sim signoff/photorx.toml ac_0u --corner CORNER --at vdd=1.08,1.32`.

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
| prbs_5u, prbs_20u, prbs_500u | 127 bits of PRBS7 at 50 Mb/s after 1 us of dark, one lone pulse and 15 dark bits, photocurrent with 1 ns edges | errors, tplh_ns, tphl_ns, pwd_ns, pwd_mean_ns, tpd_ns, idd_ma, ref_excursion_mv |
| prbs_50u, prbs_150u | the first 40 bits of PRBS7 (its runs of seven ones and six zeros) after 0.3 us of dark, one lone pulse and 10 dark bits, code 20 | the same |
| prbs_5u_c17, prbs_5u_c23 | the short record at 5 uA with the DAC at codes 17 and 23, 15 % below and above 2.5 uA | the same |
| prbs100_5u, prbs100_500u | the 127-bit record at 100 Mb/s | errors, pwd_ns |
| ac_0u | transimpedance and -3 dB bandwidth in the dark | zt_kohm, bw_mhz |
| loop | main loop gain by Tian's method, broken between fb and in, at the DC light of the row | vdc, pm_deg, crossover_mhz, loop_dc, out_level, load_headroom |
| loop_dummy | dummy loop gain at code 20 | pm_deg |
| loop_dac | loop gain of the DAC's gate-line helper, broken at the follower's gate | pm_deg, loop_dc |
| cmp | comparator and outbuf on steps from the dark level to 5, 40 and 400 mV beyond the rising trip, inputs through 250 Ohm, reference from a receiver in the dark | tr_5mv_ns to tf_400mv_ns, skew_ns, spread_ns, hyst_mv, offset_mv |
| startup | VDD ramp of 1 us with 2.5 uA forced on itest and ten low, 5 uA of light at 2 us | settle_us |
| threshold | both trim searches at 27 C and 1.2 V, then trip points at the run's own supply and temperature | error_pct, offset_pct, code |
| threshold_noise | the trim at tt with a seeded noise current at the photodiode, three seeds | error_pct (the worst), noise_rms_na |
| noise | .noise of tia_out against ref_out, referred to the photocurrent; a copy of the comparator for its hysteresis and its noise bandwidth | irn_na, hyst_mv, band_mhz, vn_cmp_uv, hyst_to_noise |

Every testbench feeds the receiver through real source impedances: VDD through 1 Ohm, iref from 10 uA with 10 MOhm and 1 pF, the digital inputs through the kit's sg13g2_buf_1, and the photodiode as 2 pF behind 100 Ohm. dout drives 0.5 pF.

The pulse-width distortion pwd_ns is the largest |tPLH - tPHL| over every pair of adjacent edges, so a single pulse that misses shows even when the means agree. Delays run from the 50 % point of the light to dout crossing vdd/2. The threshold is the mean of the rising and falling trip points. The searches run as short transients from a preset code, and the trip points come from a ramp of light up and down, 0.5 us each way, whose equal delays on both slopes cancel in the mean.

The noise bench takes the comparator's hysteresis from a copy of the comparator ramped through both trips at 20 and 10 mV per microsecond, extrapolated to zero slope. Its noise bandwidth is the integral of the squared response of v(xp) - v(xn) at the balance point over its low-frequency value, and the noise of tia_out against ref_out is integrated up to that bandwidth. The noisy threshold bench shapes a seeded current from the input-referred spectrum of the same noise run up to the comparator's noise bandwidth (benches/noise_source.py) and adds it at the photodiode.

The loop benches and loop_dac open one loop of photorx_core, the receiver with the feedback points of both amplifiers and the DAC's helper on ports, and close the others.

## Trim procedure

In production, set ten high and draw 2.5 uA out of itest. The search runs twice. In the first search every trial is preceded by code 0, so the comparator starts high, and the search finds the largest code at which it stays high. In the second every trial is preceded by code 31 and the search finds the largest code at which it goes high. The trim code is the rounded mean of the two results. Set the tester current to zero before ten falls. The logic that runs this search on chip is not part of this release.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: tia, idac5, tsw, cmp_hyst, outbuf, bias |
| spice | photorx_afe, the receiver above the leaf cells |
| layout | the Magic script of the amplifier core |
| benches | ngspice testbenches, the PRBS stimulus generator, the shaped noise source, the measurement scripts and the crossings configuration |
| signoff | the sign-off configurations, the locked limits and the list of open items |
| tests | tests of the measurement scripts, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc | design review, design notes, and the scripts that draw the plots and the results table |
