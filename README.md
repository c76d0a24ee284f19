# dalen-photorx

dalen-photorx is an optical receiver macro in IHP SG13G2 that recovers 50 Mb/s NRZ data from an integrated photodiode. It serves the opto-isolated digital inputs of an industrial I/O or fieldbus chip, runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 125 C, and is trimmed once in production. This release is a first cut on transistors: every block is a schematic, the amplifier core (tia) is also drawn, and the trim logic and the real-number model are still to come.

## Block diagram

```
                     RF 20k rppd, AGC PMOS across it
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

The main amplifier turns the photocurrent into a voltage. Its dummy copy, the same cell, is fed by the 5-bit DAC, so ref_out is the level that a photocurrent equal to the DAC current would give. The comparator therefore switches at a photocurrent equal to the DAC current, whatever the transimpedance. Mismatch between the two amplifiers and the comparator's offset are trimmed away with the DAC code at 27 C and 1.2 V.

The amplifier has three stages: an NMOS common-source input stage, a 1:2 PMOS current mirror, and an NMOS common-source stage with 5 kOhm of local feedback (R1). R_F is a 20 kOhm rppd resistor. A subthreshold PMOS across R_F takes over the feedback current from about 100 mV of output swing, which gives the 40 dB of input range, and a second PMOS across R1, on the same gate bias, lowers the amplifier's gain as the output rises so that the loop stays stable at high light.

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

Figures are from the CI run of this release (`signoff run signoff/photorx.toml` in a fresh clone, 15.6 minutes on 8 cores), on schematic netlists with estimated wire loads. No figure comes from an extracted layout or from a model yet. The tt column is the typical corner, and the worst corner of each row is given.

| Row | Limit | tt | Worst, corner | Netlist | Status |
|---|---|---|---|---|---|
| function_tt: bit errors, 20 uA PRBS7 | 0 | 0 | 0, tt | schematic | met |
| ber_5u: bit errors, 5 uA | 0 | 0 | 0, every corner | schematic | met |
| ber_500u: bit errors, 500 uA | 0 | 0 | 0, every corner | schematic | met |
| pwd_5u: pulse-width distortion, 5 uA | at most 3 ns | 1.63 ns | 2.27 ns, ss_hot | schematic | met |
| pwd_500u: pulse-width distortion, 500 uA | at most 3 ns | 2.62 ns | 2.92 ns, ff_cold | schematic | met |
| tpd_20u: propagation delay, 20 uA | at most 12 ns | 7.34 ns | 9.32 ns, ss_hot | schematic | met |
| zt_0u: transimpedance, dark | at least 15 kOhm | 18.1 kOhm | 15.7 kOhm, ff_hot | schematic | met |
| bw_0u: -3 dB bandwidth, dark | at least 40 MHz | 89.5 MHz | 66.4 MHz, ss_hot | schematic | met |
| pm_tia: loop phase margin, 0 to 500 uA | at least 50 deg | 52.9 deg (50 uA) | 50.0 deg, ff_cold 50 uA | schematic | met |
| pm_dummy: dummy loop phase margin, code 20 | at least 50 deg | 77.4 deg | 74.2 deg, ff_cold | schematic | met |
| startup: settled after VDD reaches 90 % | at most 2 us | 1.31 us | 1.31 us, ss_hot | schematic | met |
| threshold: error after trim, 40 samples | at most 15 % | | 7.9 %, 125 C and 1.08 V (sample 21) | schematic | met |
| offset_before_trim: 3 sigma at code 20, 27 C and 1.2 V (stretch) | none | | 35 %, 40 samples | schematic | measured |
| idd: supply current, 5 uA PRBS7 | at most 3.5 mA | 3.45 mA | 3.45 mA, tt | schematic | met |
| pwd_100m_5u: 100 Mb/s, 5 uA (stretch) | at most 2 ns | 1.66 ns | tt only | schematic | met |
| pwd_100m_500u: 100 Mb/s, 500 uA (stretch) | at most 2 ns | 2.62 ns | tt only | schematic | missed |
| ber_100m_5u, ber_100m_500u (stretch) | 0 | 0, 0 | tt only | schematic | met |
| noise: input-referred, to 50 MHz (stretch) | at most 20 nA | 40.2 nA | tt only | schematic | missed |
| model_tpd, trim_model, trim_cosim | | | | | not built |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | | not built |

The worst corner of the pm_tia row lies 0.01 degree above its limit, and pwd_500u at ff_cold 0.08 ns below its limit. Both are met, but with no margin to spare; the design notes say why.

The supply current includes the 10 uA bias reference and the testbench's input buffers, and at tt it is within 2 % of its limit, because the output stage of each amplifier must be able to source the 500 uA of light at ss_hot. The 100 Mb/s rows, the input-referred noise and the untrimmed offset are stretch figures and gate nothing.

## Curves

![Loop phase margin against DC photocurrent at the five corners](doc/img/phase_margin.png)

The loop phase margin is lowest near 50 uA, where the gain control across R_F has taken over. By 500 uA the gain control across R1 has brought the low-frequency loop gain down to 6.4 at tt (loop bench), and the margin recovers.

![A stretch of the 20 uA PRBS7 record at tt](doc/img/prbs_20u_tt.png)

Both plots are drawn by `python3 doc/plots.py RUN_FOLDER` (it needs matplotlib) from the CI run named above: the phase margins of the loop bench at every corner, and a stretch of the prbs_20u record at tt with the light and dout.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, GNU make, Python 3 with numpy, and `signoff`, the project's sign-off command (see below). Two commands set everything up on a fresh machine and run it:

```
make main    # builds the netlists and runs the 20 uA PRBS7 record at tt: errors, delays, pulse-width distortion
make test    # installs pytest if it is missing, runs the measurement tests, then signoff run signoff/photorx.toml
```

`make main` prints the errors, tplh_ns, tphl_ns, pwd_ns (the largest distortion of any single pulse) and tpd_ns of the record. `make test` takes about 16 minutes on 8 cores.

## Sign-off

`signoff` is a tool that this project needs but does not contain. It runs every testbench of signoff/photorx.toml at the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), runs the threshold trim on 40 fixed-seed mismatch samples at the four extremes of supply and temperature, and holds each figure to the limits in signoff/photorx.limits.toml, a copy of the locked limits. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints at the end of every run.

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
| prbs100_5u, prbs100_500u | the same at 100 Mb/s | errors, pwd_ns |
| ac_0u | transimpedance and -3 dB bandwidth in the dark | zt_kohm, bw_mhz |
| loop | main loop gain by Tian's method, broken between fb and in, at 0, 5, 20, 50 and 500 uA | pm_deg, crossover_mhz, out_level, load_headroom |
| loop_dummy | dummy loop gain at code 20 | pm_deg |
| startup | VDD ramp of 1 us with 2.5 uA forced on itest and ten low, 5 uA of light at 2 us | settle_us |
| threshold | both trim searches at 27 C and 1.2 V, then trip points at the run's own supply and temperature | error_pct, offset_pct, code |
| noise | .noise of tia_out against ref_out, referred to the photocurrent | irn_na, vn_cmp_uv |

Every testbench feeds the receiver through real source impedances: VDD through 1 Ohm, iref from 10 uA with 10 MOhm and 1 pF, the digital inputs through the kit's sg13g2_buf_1, and the photodiode as 2 pF behind 100 Ohm. dout drives 0.5 pF.

The pulse-width distortion pwd_ns is the largest |tPLH - tPHL| over every pair of adjacent edges, so a single pulse that misses shows even when the means agree. Delays run from the 50 % point of the light to dout crossing vdd/2. The threshold is the mean of the rising and falling trip points. The searches run as short transients from a preset code, and the trip points come from a slow ramp of light up and down, whose equal delays on both slopes cancel in the mean.

## Trim procedure

In production, set ten high and draw 2.5 uA out of itest. The search runs twice. In the first search every trial is preceded by code 0, so the comparator starts high, and the search finds the largest code at which it stays high. In the second every trial is preceded by code 31 and the search finds the largest code at which it goes high. The trim code is the rounded mean of the two results. Set the tester current to zero before ten falls. The logic that runs this search on chip is not part of this release.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: tia, idac5, tsw, cmp_hyst, outbuf, bias |
| spice | photorx_afe, the receiver above the leaf cells |
| benches | ngspice testbenches, the PRBS stimulus generator and the measurement scripts |
| signoff | the sign-off configuration, the locked limits and the list of open items |
| layout | the Magic script of the amplifier core |
| tests | tests of the measurement scripts, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc | design review and design notes |
