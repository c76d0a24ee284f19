Design notes
============

Each entry records a failure met while the receiver was designed, with its cause and the fix that went in.
Figures come from the runs named in each entry.

Stage 3 of the amplifier rang with a PMOS common-source stage
-------------------------------------------------------------

The first amplifier followed the plan, with a PMOS common-source stage 3 and R1 from its drain to its gate.
In scratch testbenches at tt that were not kept (the amplifier with ideal bias sources), its open-loop gain
peaked at 80 near 200 MHz against 20 at low frequency, and the loop gave 31 to 55 degrees of phase margin
with the gain control working. The local loop of stage 3 (gate node n2,
output node out) has two poles of similar frequency and a loop gain near 18, so it is underdamped.

A second problem followed from the same choice. The gate n2 of a PMOS stage 3 sits near vdd minus one V_GS,
about 0.3 V above out in the dark, so the gain-control PMOS across R1 has n2 as its source in the dark and
conducts there. With its gate low enough to act at high light it shorted R1 in the dark and the output
latched at 0.93 V.

Stage 3 is now an NMOS common-source stage (M5) with a PMOS current-source load (M6). Its gate n2 then sits
at one NMOS V_GS, 35 mV above out in the dark at tt, where the PMOS across R1 carries only 40 nA, and below
out once the light rises, so that device can share the gate bias of the PMOS across R_F. The peaking
disappeared (A at 100 kHz and its peak both 23.7 in the same scratch open-loop testbench), and the loop
bench of the CI run gives 52.9 to 78.2 degrees from 0 to 500 uA at tt.

The NMOS stage cannot source more than its load current, so M6 must carry the 500 uA of light plus the R1
and gain-control current into n2. At ss_hot with 135 um of M6 the amplifier left regulation at 500 uA
(loop bench, no crossover). M6 is 190 um, 1.17 mA in the dark at tt, which leaves the supply current at
tt close to its limit.

Bias mirrors were 26 % high
---------------------------

The first bias cell used 1 um by 1 um NMOS units at 1 uA. They run at V_GS = 0.28 V, deep in weak
inversion, where the kit's model gives a strong drain-voltage dependence, so the mirror that turns the
reference round (drain at 0.75 V against 0.28 V on the diode) gave 12.6 uA for 10 uA. Every amplifier
current and the DAC reference were 26 % high, which showed as a 28 % threshold offset at code 20 and
4.0 mA of supply current at tt. The NMOS units are now 0.5 um by 8 um (V_GS = 0.51 V) and the PMOS units
0.5 um by 2 um. The outputs are within 1 % of 10 uA at tt (bias testbench with the pins held at 0.45 V and
the DAC pin at 0.8 V, a scratch testbench of the bias cell).

DAC reference line settles for microseconds after power-up
----------------------------------------------------------

In the start-up bench at tt, ref_out crept up with a time constant near 1 us and was still more than 2 mV
from its final level at 3 us, so settle_us read 3.1 us against 2 us. The DAC's reference diode carries
1 uA and drives the gates of 39 long units (about 6 pF). The same node set the slow code steps at the ff
corners (570 ns to 1 % at ff_cold).

The unit gates now hang on their own node vg, driven from the diode's drain by an NMOS source follower
(MF) with a 4 uA diode load, and an RC from ibias to vss makes ibias the dominant pole of the helper's
loop. In the DAC's own scratch testbench the output current is within 1 % 170 to 630 ns after VDD reaches 90 %
at every corner, and a 0 to 31 step settles in 52 to 124 ns. In the receiver the start-up bench reads
1.31 us at every corner (CI run of this release). The follower raises ibias to about 0.8 V at ss_cold,
which leaves the bias block's PMOS output there only 0.28 V.

The DAC trim search lost the comparator state in DC
---------------------------------------------------

The threshold bench first emulated each search step with a DC sweep from the preset code to the trial
code. The standard-cell buffers and the DAC switches change state within millivolts of their input, so
the DAC current jumped by up to 16 LSB between two points of the sweep. ngspice then restarted its
Newton iteration and landed in whichever comparator state it found, so both searches ended on code 21 at
tt. Each step is now a short transient whose operating point holds the preset code (code 0 or 31, where the
comparator state is unique) and which then applies the trial code, as the search logic does.

The trip points were first taken from DC sweeps of the light, which follow the hysteresis, but one of the
160 threshold runs of a CI run failed to converge at the comparator's flip (sample 27 at -40 C and
1.32 V). They now come from a transient ramp of light from 0.5 to 5 uA and back, 1 us each way. The
comparator's delay moves the two trips apart by equal amounts, which cancel in the threshold, so the
printed trip_gap_ua (0.65 uA at tt) is wider than the static hysteresis (0.375 uA from the DC sweeps).

ngspice gives integrated noise as rms values
--------------------------------------------

The first noise bench took the square root of inoise_total and read 211 uA. ngspice's integrated totals
are already rms values (the spectra are in V per root hertz), so the bench now prints them directly.
The kit's rppd resistor does make thermal noise in .noise: a lone 20 kOhm rppd gives 18.18 nV per root
hertz, equal to the square root of 4kTR at 27 C (a one-resistor deck at tt).

Fine time steps made the PRBS benches too slow for CI
-----------------------------------------------------

With a 50 ps maximum step and reltol = 1e-4 one 50 Mb/s record took 346 s at tt. A 0.5 ns print step lets
the simulator choose its own steps at the edges. The figures moved by at most 0.02 ns (prbs_20u at tt,
the two settings compared on the same netlist), and the run takes 82 s by itself and up to about 110 s
under signoff.

Gain control across R1 traded the 50 uA margin against regulation at 500 uA
---------------------------------------------------------------------------

The PMOS across R1 (MAGC2) carries its DC current into n2, where the sink M4 takes it. At 500 uA of light
that current and the R1 current together approach the M4 current, so the mirror and the input stage are
starved and the loop gain collapses. With MAGC2 at 14 um the loop bench at ss_hot and 500 uA found a loop
gain of 0.23 and no crossover, while a narrower device left the margin at 50 uA below 50 degrees
(48.2 degrees at ss_cold with 12 um). Raising M4 with MAGC2 gave margin at both ends (16 um and 52 um:
54.7 degrees at 50 uA, loop gain 1.7 at ss_hot and 500 uA) but about 0.13 mA more supply current, which
the supply limit at tt does not allow. MAGC2 is 13 um with M4 at 45 um. Every point of the loop bench
then has at least 50.0 degrees (ff_cold, 50 uA, CI run), and the loop gain at ss_hot and 500 uA is 1.1, so
the input node is only loosely held there. Stage 1 carries only 2.5 uA at that point (operating point of
the loop fixture). An output stage that draws its extra current only under strong
light would remove the trade.

The threshold bench runs for about 30 s, not 10 s
-------------------------------------------------

Each of the 12 analyses in a threshold run (ten search steps and two light ramps) starts from a new
operating point, and each operating point of the receiver needs ngspice's gmin stepping, about 0.8 s.
Shorter search steps and coarser light steps changed the run time by less than 5 %, and KLU made no
difference. The run takes 28 s at tt (signoff sim, threshold, one run), so the 160 runs of the row take
about 10 minutes of the CI run on 8 cores.

The receiver's pulse-width distortion at 500 uA missed at ff_cold
-----------------------------------------------------------------

The first full sign-off run read pwd_500u = 3.04 ns at ff_cold against 3 ns, with tPHL 3.0 ns above tPLH.
In the comparator's own scratch testbench its falling delay at 400 mV of overdrive is 2 to 3 ns longer than its
rising one, well above the 0.6 ns that the plan budgets. The delay inverters of outbuf went from 0.62 um to
0.72 um, which lengthens the rising-edge delay from 1.2 ns to 1.5 ns at tt. pwd_500u at ff_cold is now
2.92 ns and pwd_5u at ss_hot 2.27 ns (CI run). Because the delay tracks process, it grows most at ss_hot,
where pwd_5u has the least room, so the delay line cannot centre both further. The comparator's asymmetry
is the cause left to remove.

Testbench scripting traps
-------------------------

The threshold command bench first stopped with "unknown subckt sg13g2_buf_1", because the netlist that
signoff hands a command bench holds only the cells that the bench lists. The bench now lists
sg13g2_buf_1 with the receiver's cells. Its first search loop also misread every trial, because a vector
made with let belongs to the current plot and each analysis starts a new one. The search now keeps its
state in ngspice variables (set) and is unrolled in Python.

The comparator copy's DC sweep did not converge at ss_cold
----------------------------------------------------------

The noise bench first found the comparator's hysteresis from two DC sweeps of a copy of the comparator
beside the receiver. At ss_cold the first point of the upward sweep failed its operating point (gmin and
source stepping both failed), and every figure after it was lost. The trips now come from a transient of
the copy, ramped through both trips at 20 and then at 10 mV per microsecond. The comparator's delay moves
each trip in proportion to the slope, so the bench extrapolates each trip to zero slope: at tt this gives
6.85 mV, against 6.3 mV from the DC sweeps and 7.52 mV from the slower ramp alone (noise bench at tt and
a scratch deck with the DC sweeps, released comparator).

The noise spectrum lies in a plot that ngspice numbers by order
---------------------------------------------------------------

The noisy threshold bench reads the input-referred spectrum that the noise bench writes. ngspice numbers
its plots in the order in which it makes them, over every kind of analysis, so after an operating point,
a transient, an AC run and two noise runs the spectrum of the second noise run is noise4, not noise3.
The bench names noise4 with a comment, and the noisy threshold bench fails when the file is missing.

A filtered output boost let the input collapse
----------------------------------------------

Stage 3 now keeps a small fixed PMOS load (M6, about 300 uA) and adds a PMOS boost (M12) that sources the
light current under strong light. The first boost compared M5's current with a reference and drove an
extra PMOS load through a 40 kOhm filter. It kept 62 degrees of margin or more, but it turned on too
slowly for a 500 uA light edge, so the input node fell to -0.7 V at ss_hot and the falling crossing came
6.5 ns after the light (scratch PRBS runs of the amplifier). The boost is now driven from the stage-1
current through one diode node (M9 copies a sixth of the stage-1 current, M10 sinks a little more, and
the difference flows in the diode M11, which M12 mirrors 48 times), so it turns on within a nanosecond.

An output boost that starts from zero current lost phase margin
---------------------------------------------------------------

With the boost fully off in the dark, the boost diode node was a slow pole just as it turned on, and the
phase margin fell below zero at ss_cold from 100 to 250 uA (loop bench). M10 is now a little larger than
M9's copy of the stage-1 current, so the boost idles at a few microamperes in M11 and its node stays
fast. The loop bench then gives 68.6 degrees or more at every corner, both supplies and the twelve
currents of the range rows (schematic netlists).

Bias noise dominated the input-referred noise
---------------------------------------------

A breakdown of the noise bench by device showed that the bias reference diode and mirror made about 80 %
of the 40 nA of input-referred noise, because M4 mirrors them 22 times. An RC of 50 kOhm (RB) and 1.4 pF
(CB) on the sink gate line, now the node sink_gate inside tia, takes the input-referred noise to 20.6 nA
and the noise of tia_out against ref_out to 100 MHz from 1.6 to 0.83 mV at tt (noise bench and a scratch
copy of it, schematic netlists).

The MAGC2 current starved stage 1 at strong light
-------------------------------------------------

At 500 uA, MAGC2 and R1 carry up to 280 uA into n2, and that current comes out of M3's share of M4. The
input level fell to 0.12 to 0.17 V at ff_hot. M4 now carries about 600 uA and M1 is 24 um wide, which
keeps the input at 0.234 V or more (loop bench, every corner and both supplies).

The gain-control onset moved with the stage-1 current density
--------------------------------------------------------------

After M1 was made narrower and given more current, the replica of stage 1 in the bias cell no longer
matched it, MAGC leaked in the dark and zt at ff_hot fell to 13.5 kOhm. The replicas MR1M and MR1D are now
0.7 um wide and R_F is 21 kOhm, which gives 15.8 kOhm or more (ac_0u, every corner and both supplies,
schematic netlists).

Earlier onset and an AC-coupled MAGC2 did not help
--------------------------------------------------

Moving the gain-control onset to 60 mV (a 6 kOhm replica resistor) cut zt at ff_hot to 12 kOhm and
shortened the amplifier's fall by less than 0.3 ns. A cmim in series with MAGC2 removed its DC current, but
the margin at 500 uA fell to 16 to 28 degrees. Neither change was kept.

Stale generated cells shorted the rails to the substrate
--------------------------------------------------------

The second build of the layout matched nothing in LVS: vdd, vss and ib all came out as the substrate
node. Magic had read generated rppd cells left in build/layout by the previous run under the same
generated names, and its extraction then joined the well and the rails. The layout script now empties
build/layout before it draws.

Magic leaves the EXTBlock hint out of tia.mag
---------------------------------------------

Magic writes rppd without EXTBlock, so the layout script adds it over each resistor as a mask hint. The
GDS carried it, but tia.mag held only the property's name, so a GDS written again from the .mag lost the
layer and failed the resistor rules. The script now writes the values into tia.mag itself.

Small metal 2 pieces broke the minimum area
-------------------------------------------

The first layout had 20 Magic DRC errors, all metal 2 minimum area (0.144 um2), on the gate straps of the
single-finger devices and the unjoined end pads of the resistors. Gate bars and straps are now at least
0.6 um long, and end pads 0.36 um by 0.5 um.

The drawn amplifier had less phase margin than its schematic
------------------------------------------------------------

The first extracted core put 57.5 fF on out, 32.2 fF on n2 and 13.9 fF on n1, against the schematic's
20 fF estimate on out and none on n1 or n2. With the first amplifier this took the loop phase margin at
50 and 70 uA from 50.4 to 48.2 degrees at ff_cold and from 50.8 to 48.6 degrees at ss_cold (loop bench on
the extracted core). Most of it is Magic's fringe capacitance from the metal 1 source and drain columns to
the gates of the large multi-finger devices. Each segment of R_F and R1 also brings its own contacts, so
the drawn R_F simulates 2.1 % above one body of the same length. The fix went into the amplifier, which
now keeps more than 65 degrees with 30 fF added on each of n1, n2, out and fb (scratch loop runs).

Output risers of M5 and M12 came too close on metal 3
-----------------------------------------------------

The first draw of the new core gave each output device its own set of out risers. Where M12 lies over M5,
a riser of each stopped 0.07 um from the other, so KLayout reported M3.b, although both are out. The
layout script's riser check compared only different nets and let it through. Where M12 lies over M5, one
riser now runs through both rows with a via at each strap, and the check also refuses risers of the same
net that come within 0.21 um without touching.

The gain-control well tie met the n2 riser of MAGC2
---------------------------------------------------

MAGC2 moved to the first place in the gain-control well to shorten n2. The well's tie to out, 0.6 um into
that device, then fell 0.25 um from MAGC2's n2 riser, and the script's check stopped the build. The tie
now sits on the ring's corner, 0.9 um away.

The vagc levels of the core's sign-off were stale
-------------------------------------------------

The new bias replica raised the gain-control bias by about 80 mV at every corner (0.171 to 0.2545 V at
tt, from an operating point of the ac_0u deck in the receiver). With the old levels the core-alone row
would have run its gain-control PMOS far harder than the receiver does. The corners of signoff/tia.toml
now carry the measured levels, and must be measured again when the bias cell or the amplifier changes.

Magic flagged via enclosures that KLayout accepts
-------------------------------------------------

The via stacks at CB had no metal beyond the contact areas, and one riser on M5 overhung its strap end.
Magic's own DRC reported enclosure errors there, while the GDS that it writes passed the kit's KLayout
deck. Metal pads now surround the stacks and the M5 risers sit inside the straps, so both counts are 0.

The comparator's third stage could not pull its output high at ff_hot
---------------------------------------------------------------------

The first cut of the three-stage comparator ended in a mirror-loaded PMOS pair whose high level is bounded
by its tail node. At ff_hot and 1.32 V the tail sat at 0.75 V and o3 stopped at 0.63 V, at the threshold of
the first inverter, so the comparator's offset read 11.5 mV (a scratch testbench with the dark level of
ref_out held fixed). Both sides of the pair now feed NMOS diodes. One mirror pulls o3 down and an NMOS and
PMOS mirror pair pulls it up, so o3 swings rail to rail and the offset stays within -1.5 to +0.6 mV at every
corner and supply (comparator testbench).

The degenerated input stage recovered slowly from 400 mV
--------------------------------------------------------

The hysteresis is set by RS between the sources of the input pair, and that degeneration widens the
stage's linear range past 100 mV. With the band-limiting capacitor on its outputs, a 400 mV step drove
them 0.64 V apart, and the fall after it took 5.2 ns against 2.5 ns for the rise (tt, scratch testbench).
The input pair is now a wide stage of low gain, followed by an undegenerated pair that limits at a few tens
of millivolts referred to the input and carries CX on its outputs xp and xn. The fall after 400 mV is then
3.7 ns and the rise 2.7 ns in the same testbench.

The comparator's tails ran out of headroom at ss_cold
-----------------------------------------------------

With the first amplifier, the inputs sat at 0.52 V at ss_cold, the sources of the PMOS pair near 0.97 V, and
1 um tails at 1.25 uA per square left the steering source MH with 13.2 uA instead of 20 uA, so the
hysteresis read 6.9 mV at 1.08 V against 12.6 mV at 1.32 V. Every tail and the reference are now 0.5 um long
at half that density. The present amplifier raised the dark level at ss_cold to 0.55 V (tia_out) and 0.60 V
(ref_out), because its stage 1 now carries about 300 uA in 24 um. The sources of the pair then sit at
1.04 V with 1.077 V on vdd, and the hysteresis of the noise bench's comparator copy falls to 2.6 mV at
ss_cold and 1.08 V (9.5 mV or more at every other corner and supply). Twice the input pair and twice the
tails gave 4.1 mV (comparator testbench, ss_cold, 1.08 V), and a 0.25 um input pair gave a ratio of 3.63
in the noise bench. Half the tail currents with twice the source and load resistors reached 6.86, with
4.3 mV of hysteresis and a narrower noise bandwidth, but made the comparator slower, and pwd_150u rose to
3.03 ns at ff_hot (scratch runs of the receiver records), so it was not kept. The dark level of the amplifier must
come down at ss_cold, or the comparator needs an input stage that works from 0.3 to 0.6 V at 1.08 V. The
row comparator_noise stays open with this figure.

ngspice stopped at the comparator's flip
----------------------------------------

At several corners at 1.32 V the slow trip ramp of the comparator testbench stopped with "Timestep too
small" at the comparator's flip. The testbench now holds its base at the operating point of ref_out, the
steering switches MS1 and MS2 are 0.3 um long, and o3 and ob carry 10 fF and 5 fF of wire load. In the
receiver the same stall stopped the noise bench at tt and 4 of the 160 threshold runs at -40 C, each time
reported at the node vdd. The noise bench's comparator copy now hangs on the supply ahead of the 1 Ohm,
the receiver has 3.7 pF of cmim across its supply, every simulation carries a 1 TOhm shunt on each node
(rshunt), and the threshold decks a truncation-error bound of 3 instead of 7. The decoupling alone did not
help (3 of 48 runs at -40 C still stopped). In scratch copies of the failing decks a bound of 3 let sample 21
at -40 C and 1.32 V finish but not sample 38, which finished once the shunt was added, and also with a
bound of 1 or with tighter abstol and chgtol. The shunt alone was not tried. In the CI run with both, none
of the 160 threshold runs stopped.

The noise bandwidth keeps small overdrives slow
-----------------------------------------------

The hysteresis must stay at most about 12 mV, because the two trim searches land about the hysteresis
apart in DAC codes, and at least six times the rms noise of tia_out against ref_out over the comparator's
noise bandwidth. With the first amplifier this bounded the bandwidth near 120 MHz (hyst_to_noise 6.39 at
119 MHz, noise bench at tt). The time constant at xp and xn is then about 1.9 ns, so a 5 mV overdrive takes
7 to 9 ns at tt. The present amplifier halves that noise, and a smaller CX (3 um instead of 4.4 um, about
160 MHz) shortened the distortion of the 5 uA record at code 23 by only 0.15 ns (3.63 ns at ss_hot), so CX
was kept.

A delay line that tracks process cannot centre the receiver everywhere
----------------------------------------------------------------------

The receiver's remaining pulse-width distortion comes from the amplifier's falling tail at high light,
which grows most at ff_hot, and from the comparator's slow rise at small overdrive, which is worst at the
ss corners. outbuf's rising-edge delay line lengthens with the ss corners, where the 5 uA records need it
shortest. A rising delay set by a constant current from ibias was worse, because it does not grow with
temperature (3.34 ns at 20 uA and ff_hot, 3.05 ns at ss_hot, with the first amplifier). With the present
amplifier and comparator the line at 0.76 um left pwd_5u at 3.06 ns (ss_cold); at 0.68 um it gives
2.82 ns there against 2.75 ns for 150 uA at ff_hot, so the two ends are balanced and the line cannot
centre them further (scratch runs of the receiver records, extracted core). The 5 uA record at code 23
stays at 3.8 ns (ss_cold), and the row pwd_5u_code23 stays open. With the comparator's source capacitors (below)
the line is 0.64 um long.

Crossings of passives against transistors
-----------------------------------------

`make crossings` runs the shortest testbench of each block at four crossings that the corners of the
specification do not reach: MOS ff with resistors and capacitors wcs, and MOS ss with resistors and
capacitors bcs, each at -40 and 125 C, and each at 1.08 and 1.32 V through `--at vdd=1.08,1.32`. The
corners are defined in benches/crossings.toml, and the amplifier is the extracted core. The table below
is the output of `python3 doc/crossings_table.py build/crossings loop loop_dummy loop_dac startup ac_0u
prbs_500u` after `make crossings CROSSING_JOBS=8` on commit 9cf60fc (the comparator's source
capacitors and the 0.64 um delay line), and every row is met at every crossing. The 500 uA record reads
2.70 ns at ss_bcs_hot and 1.32 V, where the run on commit 333a7e9, before those changes, read 2.92 ns,
and the run before it, at reltol 1e-4, 2.40 ns.

The run of commit c5c93ad (the circuits of the CI run of 15e4622, with R1 at 15 kOhm, the four-stage
comparator and no delay line in outbuf) replaced that table with the one below. The 500 uA record misses
3 ns at ff_wcs_hot and 1.32 V (3.06 ns), past the corners of the specification, where ff_hot reads
2.92 ns: the amplifier's fall after strong light is slowest with fast devices, hot, and slow resistors
and capacitors. It stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Where
     - Status
   * - loop
     - Loop phase margin at 0, 5 and 500 uA DC, and at 20 and 50 uA where the gain control takes over
     - at least 50
     - 57.631 deg
     - ff_wcs_hot iph=20u vdd=1.32
     - met on the schematic
   * - loop
     - Loop phase margin from 0 to 500 uA DC at both ends of the supply range
     - at least 50
     - 57.631 deg
     - ff_wcs_hot iph=20u vdd=1.32
     - met on the schematic
   * - loop
     - Low-frequency loop gain at 500 uA DC, so that the amplifier stays in regulation
     - at least 3
     - 12.405 
     - ss_bcs_hot iph=500u vdd=1.08
     - met on the schematic
   * - loop
     - DC level of the amplifier input, the photodiode's reverse bias, from 0 to 500 uA
     - at least 0.2
     - 0.25435 V
     - ff_wcs_hot iph=500u vdd=1.32
     - met on the schematic
   * - loop_dummy
     - Loop phase margin of the dummy amplifier, DAC at code 20
     - at least 50
     - 63.086 deg
     - ss_bcs_hot vdd=1.32
     - met on the schematic
   * - loop_dummy
     - Dummy loop phase margin at both ends of the supply range
     - at least 50
     - 63.086 deg
     - ss_bcs_hot vdd=1.32
     - met on the schematic
   * - loop_dac
     - Phase margin of the DAC's gate-line helper loop
     - at least 50
     - 58.684 deg
     - ss_bcs_hot vdd=1.32
     - met on the schematic
   * - startup
     - Output settled at its dark level after VDD reaches 90%
     - at most 2
     - 1.3065 us
     - ss_bcs_hot vdd=1.08
     - met on the schematic
   * - startup
     - Settled after VDD reaches 90 %, at both ends of the supply range
     - at most 2
     - 1.3065 us
     - ss_bcs_hot vdd=1.08
     - met on the schematic
   * - ac_0u
     - Transimpedance at 0 uA DC
     - at least 15
     - 17.138 kOhm
     - ss_bcs_hot vdd=1.08
     - met on the schematic
   * - ac_0u
     - -3 dB bandwidth at 0 uA DC
     - at least 40
     - 146.02 MHz
     - ff_wcs_hot vdd=1.08
     - met on the schematic
   * - ac_0u
     - Transimpedance at 0 uA DC at both ends of the supply range
     - at least 15
     - 17.138 kOhm
     - ss_bcs_hot vdd=1.08
     - met on the schematic
   * - ac_0u
     - -3 dB bandwidth at 0 uA DC at both ends of the supply range
     - at least 40
     - 146.02 MHz
     - ff_wcs_hot vdd=1.08
     - met on the schematic
   * - prbs_500u
     - Bit errors, 127 bits of PRBS7 at 50 Mb/s, 500 uA
     - at most 0
     - 0 
     - ff_wcs_cold vdd=1.08
     - met on the schematic
   * - prbs_500u
     - Pulse-width distortion |tPLH - tPHL|, 500 uA
     - at most 3
     - 3.0609 ns
     - ff_wcs_hot vdd=1.32
     - missed on the schematic

The comparator bench has no row, so its crossings are printed apart (build/crossings/cmp.log of the same
run). Its delays at 40 mV beyond the trip lie between 4.11 and 6.28 ns on the rise (the delay line
included) and 2.89 and 3.60 ns on the fall, its offset within -1.1 and +1.0 mV, and its hysteresis between
8.2 and 13.3 mV, but 2.8 mV at ss_bcs_cold and 1.08 V, for the same lack of headroom as at ss_cold (see
above). In the first run of the crossings, the comparator bench at ss_bcs_cold stopped with "Timestep too
small" at the flip; it finished with the truncation-error bound of 3 that the threshold bench already used.

The extracted core and the new comparator made the benches slower
-----------------------------------------------------------------

A threshold run took 18 s on the first receiver's schematic netlists, 24 to 28 s once tia was extracted
(a scratch profile of one run put every one of its twelve analyses 30 to 60 % above the schematic's), and
35 s in the CI run with the present comparator. A 127-bit record took about 55 s and now takes about
160 s, and a short record 19 s against 45 s (CPU time a run, from a sign-off run of the first receiver in
a clean clone and from the CI run). Each operating point of a threshold run needed 0.45 s of gmin
stepping; started from the solution of a first trim-mode operating point it took 15 ms on the schematic,
but on the extracted core 7 of the 12 still stepped.
The whole CI run took 29 minutes, with 93 of its 181 CPU minutes in the threshold row, against the
20 minutes aimed at. Where the time goes inside the transients was not broken down.

Solver tolerance and the strong-light falling edge
--------------------------------------------------

At strong light the receiver's falling delay kept growing as ngspice's relative tolerance tightened.
prbs_500u on the extracted core at ff_hot read tPHL 5.17, 5.95, 6.32 and 6.40 ns, and pulse-width
distortion 1.80, 2.56, 2.92 and 3.00 ns, at reltol 1e-3, 1e-4, 1e-5 and 1e-6 (scratch ``signoff sim``
runs of one record each; the 1e-5 run read 2.92 ns with both the old and the shortened record). At tt it
read 1.86, 2.21 and 2.30 ns at 1e-4, 1e-5 and 1e-6. From 1e-4 to 1e-5, prbs_150u at ff_hot went from
2.79 to 2.95 ns, prbs_50u from 2.60 to 2.69 ns and prbs_20u from 2.00 to 2.05 ns, while prbs_5u at
ss_cold stayed at 2.81 and 2.80 ns. The rising delays moved by less than 0.03 ns. Cause: the falling
edge after strong light is the amplifier's recovery from gain compression, a slow tail that the looser
tolerances cut short (the decks below show which tolerance). So the figures of every CI run before this
one, and the earlier run of the crossings, all at 1e-4, read strong-light distortion 0.2 to 0.45 ns low.
Fix of the measurement: signoff/photorx.toml now runs at reltol 1e-5, and the benches named below set
their own. The step from 1e-5 to 1e-6 still added 0.08 ns at 500 uA and ff_hot, so pwd_500u there has no
margin left on the extracted core, and pwd_150u little.

Scratch decks of the first 1.2 us of the same record (prbs_500u, ff_hot) put the first falling edge of dout
6.43 ns after the light at reltol 1e-7, 6.42 ns at 1e-6, 6.34 ns at 1e-5 and 5.95 ns at 1e-4. At 1e-5 with
the truncation bound trtol at 1 rather than 7 it came at 6.41 ns, and at 1e-4 with trtol 1 at 6.31 ns, while
a 0.2 ns largest step at 1e-4 gave 6.17 ns and tighter abstol and vntol at 1e-4 gave 5.95 ns. So the
truncation bound, not the Newton tolerance, cut the tail short. The records at 50, 150 and 500 uA now set
trtol 1 on top of the configuration's reltol 1e-5 (1.2 us took 55 s against 63 s at 1e-6 and 101 s at
1e-7, one run at a time). In a sign-off run with those settings on every record, a 127-bit record took
about 290 s, pwd_500u read 2.994 ns at ff_hot and pwd_150u 2.984 ns: both rows are met with no margin.
The 5 uA records had already converged at 1e-4 (prbs_5u at ss_cold 2.81, 2.80 and 2.80 ns at 1e-4, 1e-5
and 1e-5 with trtol 1; at tt 1.655, 1.658 and 1.661 ns) and run at 1e-4, and the 20 uA record at 1e-5
(2.00, 2.05 and 2.05 ns at ff_hot) runs at the configuration's tolerance. The threshold bench keeps 1e-4
in its own deck: at tt, -40 C and 1.08 V, reltol 1e-3 with the default truncation bound moved its
threshold by 0.3 % from 1e-4 (scratch run of one threshold deck). The
noise bench also runs at 1e-4, since at 1e-5 the operating point of its comparator copy's transient
failed at ss_cold and 1.32 V (sign-off run at 1e-5); at 1e-4 that point gave 13.6 (scratch run). The
small-signal benches (ac_0u, loop, loop_dummy, loop_dac) take their operating point at 1e-4 too: at 1e-5
the loop bench's operating point failed on the schematic at ss_cold, 70 uA and 1.32 V (``signoff sim
--schematic`` run of the results table), and at 1e-4 that point and its neighbours at 50 and 100 uA gave
76 to 79 degrees (scratch run).

In those decks the light's falling edge at 500 uA and ff_hot (reltol 1e-7) took 3.15 ns to bring tia_out
back through ref_out, 2.0 ns more to bring the comparator's second stage (xp - xn) through zero, and 1.3 ns
through the third stage and the buffer. The rising edge crossed ref_out at once, and took 1.1 ns and then
2.4 ns, the delay line included. The first stage (an - ap) sat at -265 mV under the light against +70 mV in
the dark, and the second at +500 mV against -233 mV. Two diode-connected PMOS across xp and xn, 2 um by
0.13 um, held the second stage to 363 mV, but the falling edge came 0.05 ns later: the second stage's delay
follows the slope of tia_out through the threshold, not the depth of its saturation. They were not kept.
The rows were met with no margin; the source capacitors of the comparator and a shorter delay line
(below, "The ref_out kick came through the comparator's source resistor") gave them some.

Shorter benches
---------------

A 127-bit record held 1 us of dark before its first pulse, which the operating point makes needless, and
ran with the largest time step at the 0.5 ns print step, so a record took at least 7900 steps. The
records now start their pattern after 0.3 us, as the short records do, and take steps of up to 2 ns
between edges; the start-up bench also takes steps of up to 2 ns. On the extracted core at reltol 1e-4,
prbs_500u read 1.89 against 1.86 ns at tt and 2.57 against 2.56 ns at ff_hot, prbs_5u 2.81 against
2.82 ns at ss_cold, prbs_50u 1.94 against 1.92 ns at tt, and start-up settled at 1.306 us in both
(scratch ``signoff sim`` runs); with eight runs at once a record took about 97 s against 160 to 190 s,
and the start-up bench's three supply points at tt 24 s against 56 s in one ``signoff sim`` call.

In the threshold bench each trial now holds its code for 70 ns, not 120 ns: in a scratch run at tt the
comparator settled within 30 ns of every step, and tia_out against ref_out within 20 ns. With the trials
at steps of up to 4 ns and the ramps at up to 10 ns, one threshold run took 20.5 s against 23.7 s and gave
the same codes and trip points to 0.01 ns; the ramps went back to 5 ns (below). In the CI runs the worst
threshold error stayed at 7.46 %, as with 120 ns trials. Most of a threshold run goes into the comparator's flips: a trial
that flips the comparator took about 190 time points against 80 for one that does not, at about 9 ms a
point on the extracted receiver.

Running both searches in one transient, stopped at each decision and resumed with the DAC's next code,
was tried and dropped. At reltol 1e-4 it was slower (42 s against 27 s), because the trials and the
returns to the preset code make twice as many DAC edges. At reltol 1e-3 and the default truncation bound
it took 13 s, but in the threshold row (160 runs) 85 runs stopped with "Timestep too small" at a DAC
edge. Only 5 of them failed, on a later measure; in the others ngspice went on with the script, the later
decisions read the last point of the stopped run, and 40 runs ended a search at code 0 or 31. That is
why benches/threshold.py now checks that every transient completed (below).

The ramps were also given steps of up to 10 ns; in a sign-off run one of the 160 threshold runs (sample
16, -40 C and 1.08 V) then stopped with "Timestep too small" on a ramp, and passed with the former 5 ns.
In the next sign-off run, with the 70 ns trials, sample 37 at -40 C and 1.32 V stopped on a ramp at 5 ns
as well; it passed with steps of up to 2 ns, and with the truncation bound at 2 instead of 3. With steps
of up to 2 ns, a run of the whole row (``signoff sim`` with 40 samples) stopped sample 1 at -40 C and
1.32 V instead, which passed at 1 ns and with truncation bounds of 1, 2 and 7 (scratch runs), and at
5 ns in both CI runs. So the stop
at the comparator's flip at -40 C comes about once in 160 runs at any of these settings, and moves from
sample to sample. Every transient of the threshold bench now checks where it ended and, if it stopped
early, runs once more with steps of up to 1 ns; it echoes how far it came, and benches/threshold.py
fails a run in which a transient ended early or a stop was not run again (tests/test_threshold.py).
Sample 37's deck stopped on its trimmed ramp, ran it again and gave the same threshold to 0.01 % as the
runs that had not stopped (scratch run); in both CI runs (commits 333a7e9 and 22b56bc) sample 37 at -40 C
and 1.32 V was the one run that ran a ramp again.

threshold_noise ran its three seeds one after the other in one command, about 6 minutes at the end of the
sign-off run; its row now gives each seed its own run through
``at = {noise_seed = [...]}``, so the three run side by side. Its first run failed all three seeds:
signoff hands the parameter over as "1.0", which the bench read as a whole number only; it now takes
"1" and "1.0" alike and refuses anything else (tests/test_noise_source.py).

The stops themselves are not removed: they come at the comparator's flip, with the solver reporting
trouble at node vdd, which the bench feeds through 1 Ohm and which carries the 3.7 pF of decoupling. The
retry makes the measurement sound; why the step collapses there was not found.

An RC filter on the reference lengthened the ref_out kick
---------------------------------------------------------

On the 500 uA record at tt (scratch run), ref_out jumps by +6.8 mV for about 1 ns when the light comes
on, as tia_out swings up, turns the comparator's M1 off and the tail current through RS doubles the
current in M2, whose source then kicks ref_out through its gate capacitance; and by -4.5 mV when the
comparator flips back, as the hysteresis current is steered from one source to the other. Both come back
within about 5 ns. A filter of 5 kOhm of rppd and 3 pF of cmim between the dummy's output and the
comparator halved the peak (4.8 mV) but held it for 15 ns, since the kick's charge, about 13 fC, now sat
on the filter capacitor; it was not kept. The path was then traced (next section).

The ref_out kick came through the comparator's source resistor
--------------------------------------------------------------

Scratch runs of the 40-bit record at 500 uA with the comparator's inner nodes saved (extracted tia,
commit 5befff7, steps of up to 0.1 ns) showed where the kick enters. As the light comes on, tia_out rises
0.1 V in the first 0.5 ns; M1's source s1 follows its gate through M1's gate capacitance, and RS, 560 Ohm,
drags s2 with it: s2 rose 35 mV and ref_out 7 mV at the same instant, well before M1 turned off. With
ref_out copied to the comparator through an ideal unity buffer, so that the comparator could not load it,
the kick fell to +2.0 and -0.4 mV (tt, steps of up to 2 ns), which is the part that comes through the bias and the supply. A
cancelling capacitor from an to ref_out (40 to 90 fF) cut the peak only to 7.6 mV and slowed the
comparator.

Fix: a cmim of 0.5 pF from each source of the input pair to vss (cmp_hyst, CS1 and CS2). RS and the
capacitor hold s2 still for the input's edge, and the slow steering of the tail current after a large
step charges them over a few nanoseconds. The same 40-bit records gave, without and with the capacitors
(scratch runs on commit 5befff7, extracted tia):

=========================  =============  =============
record, corner             ref_out kick   with CS1, CS2
=========================  =============  =============
500 uA, tt                 +9.7 / -5.3    +2.3 / -1.3
500 uA, ff_hot             +9.3 / -4.9    +2.7 / -1.0
500 uA, ss_cold            +3.9 / -4.7    +1.4 / -1.0
5 uA, tt                   +3.9 / -5.3    +1.1 / -1.2
5 uA, ss_cold              +3.0 / -4.3    +1.2 / -0.8
=========================  =============  =============

(millivolts from the median of ref_out over the record.) The capacitors also slow the steering after a
large overdrive, which delays the rising edge more at 500 uA than at 5 uA: the distortion of the 40-bit
record at 500 uA and ff_hot fell from 2.99 to 2.75 ns, while at 5 uA and ss_cold it rose from 2.81 to
2.96 ns. 0.25 pF left a 4.6 mV kick at ff_hot, and 1 pF moved the balance further (2.60 and 3.13 ns).
With the delay line shortened from 0.68 um to 0.64 um the two ends read 2.86 ns (500 uA, ff_hot) and
2.85 ns (5 uA, ss_cold), and the 150 uA record 2.90 ns at ff_hot against 2.98 ns before (scratch runs
of the 40-bit records and of prbs_150u, prbs_50u, prbs_5u_c17, prbs_5u_c23, noise and cmp at five
corners). The hysteresis and the comparator-noise figure did not move (3.39 at ss_cold and 1.08 V).

Parallel units cost device evaluations
--------------------------------------

The CI run of 22b56bc took 22.0 minutes against the 20 aimed at, 80 of its 164 run-minutes in the
threshold row. ngspice's own account of one threshold deck (``rusage all`` after each transient, the
CI run's deck of sample 1 at -40 C and 1.08 V) put 0.62 s of a 0.65 s transient into loading the
device equations, so the time follows the number of transistors. The bias block and the DAC drew their
parallel unit transistors as buses of separate devices, 140 of the receiver's 412. They are now single
devices with m=N. The kit scales the threshold and mobility mismatch with 1/sqrt(m W L), as for N
separate units, but draws the 4 nm width and 2 nm length offsets once for all N, so the width mismatch
of a 0.5 um unit, 0.8 % of its current, is not averaged over the N units as it would be for N separate
ones: the samples are pessimistic in that term, and the 3-sigma untrimmed offset of the extracted run
still fell from 45 to 43 % (CI runs of 333a7e9 and 7a4f23b). At the process corners the two are the same
circuit (ac_0u, loop_dac and startup at tt read the same figures
to the printed digits in a scratch run). The same threshold deck then took 15.8 s against 24.2 s; the
mismatch draws differ, so a sample's figures are not the same as before. In the CI run of 7a4f23b a
threshold run took 17.6 s on average against 30 s in the CI run of 22b56bc (80 minutes for its 160
runs), and the whole of `.ci/run` 13.2 minutes with 95 minutes of runs against 22.0 and 164.


A start raised during a search started a second one
---------------------------------------------------

The first photorx_trim re-armed start on every clock, so a start that fell and rose again while a
search ran launched a second search as soon as the first ended. The tester would then read a
trim_code that changes under it. start is now sampled, and re-armed, only while the logic is idle.
The logic bench raises start again in the middle of a search, and the earlier RTL fails it with 64
failures.

Hold repair filled the trim logic with buffers
----------------------------------------------

With 0.25 ns of clock uncertainty on hold and a hold margin of 0.1 ns, the stock flow put 92 hold
buffers into a block of 245 cells. The SDC now gives 0.05 ns of hold uncertainty and the flow a 0.05 ns
margin: 33 buffers remain, and the routed block keeps 0.07 ns of hold slack at the fast corner with
the 5 % derate (flow bench at commit b412bb5).

Icarus cannot read the kit's cell models
----------------------------------------

The gate-level run of the routed trim logic stops in Icarus on the specify blocks of
sg13g2_stdcell.v ("ifnone with an edge-sensitive path"). flow/run.sh strips the specify blocks from a
copy made at run time and ties each cell's delayed pins to its pins, so the routed netlist runs the
logic bench as a zero-delay netlist. Its timing is the flow bench's own slack at the slow and fast
corners.

The reset test saw no reset at time zero
----------------------------------------

The reset test first set rst_n to 0 at time zero. A variable that starts at 0 gives no falling edge,
so the asynchronous reset never fired. The test now drives rst_n from X to 0 after 1 ns, and counts
unknown outputs first without any clock edge, then with a clock and an unknown comparator, after the
release, and after a reset in the middle of a search.

The logic bench's comparator oscillated
---------------------------------------

The first comparator of the logic bench took two trip codes and toggled whenever the code crossed
either of them. With crossed trip codes (first result below the second, a case the bench must reach)
it toggled on every change of dac. It is now a comparator with hysteresis whose trip codes can drift
between the two searches, so the failing order is reached without an oscillating input.

The model's comparator delay grows with the log of the overdrive
----------------------------------------------------------------

A charge model of the comparator (t0 + Q / overdrive) missed the transistors' step delays by up to
0.6 ns between 5 and 400 mV. The delay grows with the logarithm of 1 / overdrive, as a regenerating
stage's does, so the model uses t0 + tau ln(1 + Vk / overdrive), which fits within about 0.1 ns at tt
(scratch fits of the comparator steps at tt, before commit 558da6f). The first steps of the fit started from 405 mV on the other side of the trip point, where the input
stage recovers slowly, and gave a 6.2 ns delay for a 400 mV step. The steps now start 50 mV beyond
the other trip point, the dark level, as each edge does in operation.

Characterising the model took a minute a corner
-----------------------------------------------

The first fit biased the comparator decks from a second copy of the receiver and took 62 s at tt
(scratch runs of the fit before commit 558da6f). The comparator is now biased at the dark level of
ref_out that the receiver deck has just measured, and the fit takes about 25 s. Icarus then spent most
of a record in a linear search of the compression table on every step. The model keeps the segment
index of the last step and walks from it, which is six times faster. The PRBS15 records still run in
Verilator, about fifty times faster than in Icarus: the four records and the fit of one corner took
about two minutes (model_records at the five corners, 562 s, on commit 633fc97).

Verilator and Icarus read the model differently
-----------------------------------------------

Verilator rounded delays to the 1 ns time unit, so the model counts time in picoseconds. With a delayed
nonblocking assignment in each branch of an if, Verilator gave both edges of dout the rising delay
(tPHL was 2.18 ns off); the delay is now chosen first and dout assigned once, and the two simulators
agree to 1 ps. Icarus has no case on strings and no getc, so the parameter reader uses an if-chain.
Verilator's $sscanf returns -1 when a line ends before the last conversion, so the curve's lines are
scanned on their own. The record testbench hung when the step to the next light point was smaller than
the time precision; a point within 0.01 ps now counts as reached.

XSPICE devices tighten the truncation bound of the cosimulated search
---------------------------------------------------------------------

With the trim logic in d_cosim, ngspice reports "Reducing trtol to 1 for xspice 'A' devices", so the
trtol of 3 that the threshold deck sets for its slow ramps does not hold in the trim_cosim deck. The
search and its ramps converged at reltol 1e-4 with no early stop (trim_cosim in the CI run of
commit 17acf05). d_cosim maps a vector with the first
node as its most significant bit (checked on a scratch counter), and the dac bridges start at 0 V
(out_undef 0), so the logic's unknown outputs before reset reach the DAC's buffers as a low level
rather than mid-rail.

A one-pole model fell 1 ns late after strong light
--------------------------------------------------

The first model gave each amplifier one node, C dV/dt = I - g(V) with C = 1 / (2 pi Zt f3dB). At tt its
20 uA delay agreed with the transistors within 0.18 ns, but on the 40-bit record at 500 uA its tPHL was
7.18 ns against 6.17 ns (model bench at commit 558da6f), and its PRBS15 records at 500 uA read 3.2 ns of
distortion at tt and 4.5 ns at ff_hot. Scratch runs of the same record at tt with tia_out, ref_out, iin and
the photodiode node saved (before commit 633fc97) showed three things. The input node recovers within 1.5 ns, so the
photodiode's recharge does not set the fall. tia_out comes down at an almost constant 0.14 to 0.18 V/ns,
a slew limit of the output stage, where the one-pole model fell with the tens of picoseconds of its
compressed slope. tia_out then undershoots the dark level by 30 mV about 5.5 ns after the light goes
off, whatever the pulse length, which gives the comparator about 75 mV of overdrive; the one-pole model
crept up to the dark level and left it about 46 mV, so its comparator regenerated slowly. The dark
response also has two poles (-75.9 degrees at f3dB, not -45).

Fix: the amplifier is C dX/dt = I - g(V) with an output pole, tau_o dV/dt = X - V, with C and
tau_o fitted to Zt, f3dB and the phase at f3dB of the same AC run, and X falls no faster than the
steepest fall of tia_out after a 20 ns, 500 uA step in the characterisation deck. At tt the 500 uA
tPHL error fell to 0.12 ns and the 20 uA delay error to 0.007 ns, and every 500 uA edge of the PRBS15
records lies within 0.31 ns of the transistors' 127-bit record at the five corners. The output pole makes
the model's 20 uA rise about 0.6 ns late, which doc/model.rst lists among its limits. An input-node model
(2 pF and a feedback element) could not reach the 103 MHz bandwidth, and a lagged feedback current fell
far too fast and undershot too much.

Scratch runs outside signoff
----------------------------

An ngspice run started by hand outside a sign-off run folder does not find the start-up file that loads
the kit's OSDI models, so set SPICE_USERINIT_DIR to the run's spice folder. A node that leaves a
subcircuit through a port keeps its top-level name in the saved vectors: save v(xafe.tia_out), not
v(xafe.xcore.tia_out); only inner nodes appear as xafe.xcore.*.

The CPU table first missed the command benches
----------------------------------------------

doc/cpu_table.py first took a run folder to be one holding run.log.cmd, which only deck benches write.
The first clean-clone run of the new CI (commit 1b47a6d) therefore printed 51.8 CPU-minutes and left out
the threshold row, the model, the trim searches, the logic and the flow, which write command.log.cmd. The
table now counts both, and takes a run's start from the files in its own folder, because the flow's
folder holds copies with older times; tests cover both cases. Run on the CI run of 17acf05,
doc/datasheet_table.py stopped on the logic and flow rows, whose values carry no netlist ("configured"): those rows are now
named by their view, the RTL or the routed logic, and any other row without a netlist still fails.

The threshold bench's second search stepped every operating point
-----------------------------------------------------------------

Each threshold run repeats both searches before its trip points, so the row's 160 runs took about
half of the CI run's CPU time. ngspice's own account of one run (``rusage`` after every analysis,
sample 1 at -40 C and 1.32 V, 16.7 s in all) split it as follows.

========================================  ========  ===================
Part                                      Seconds   Time points
========================================  ========  ===================
Parsing, in two ngspice processes         1.3
Node guesses, trim mode at code 0         0.3
Five trials from code 0 (operating
points, then transients)                  3.8       1 170
Five trials from code 31                  7.0       1 271
Two trip ramps (operating points, then
transients)                               5.2       1 116
========================================  ========  ===================

The reference record (prbs_20u at tt, alone) took 65 s on the same machine. A trial that flips the
comparator takes about 250 time points and one that does not about 100, of which about 35 fall in the
2 ns after the DAC code changes. The node guesses come from code 0, where dout is high, so every
operating point at code 31 needed gmin stepping (about 580 iterations, 0.6 s, against 4 iterations
at code 0), and the trials from code 31 cost almost twice as much as those from code 0.

The second search now runs in a deck of its own, started from node guesses that the first deck
prints from an operating point at code 31 after its last trial; the first search's result is handed
to it. Every trial's operating point then converges in 4 iterations. The trip ramps keep their slope
of 9 uA/us but span 3 uA instead of 4.5 uA: the trimmed ramp starts from 1 uA, and the ramp at code 20
is centred on the threshold that the trim code predicts, since each code from the trimmed one moves the
threshold by about one LSB. On sample 1 the narrower ramps moved the thresholds by less than 0.0001 uA.
At twice and four times the slope the threshold moved by at most 0.04 % of 2.5 uA (0.9 uA of light
across the hysteresis at 9 uA/us), so the delays cancel in the mean as intended, but the trip gap grew
from 0.76 to 0.88 and 1.09 uA; the slope was kept so that trip_gap_ua keeps its meaning.

On the eight extreme points of samples 1 and 2, run one configuration after the other in the same
hour (``signoff sim`` with two runs at once), a run took 14.7 s against 17.0 s, and the reference record
65.7 s, so the row's 160 runs come to about 36 times the reference against 41. The two search decks
took 4.9 and 8.6 s against 15.8 s for the former single deck, and the extra parse and the operating
point at code 31 take back about 1.3 s of the 3 s saved in the trials. In 42 runs (30 samples at -40 C
and 1.32 V, and samples 1 to 4 at all four extremes) the codes and both searches were the same as
before, and error_pct and offset_pct differed by at most 0.006 percentage points. The aim of 10 times
the reference is not met: the trials and ramps that remain are spent at the DAC edges and the
comparator's flips, which every trial and ramp must resolve.

These alternatives were tried and dropped:

- The whole search in one transient, its trial codes built in the testbench from latched decisions
  and driven through the DAC bits' buffers, took 3 128 time points against 2 441 for the ten separate
  trials, because every trial that flips the comparator is followed by a preset that flips it back.
- photorx_trim in d_cosim at a 10 ns clock took 7 423 time points (27.8 s) for the search alone; the
  XSPICE bridges lower the truncation bound to 1 and every clock edge is a breakpoint.
- Stopping a transient at each decision and resuming it: after a resume, ngspice 45 stepped over the
  breakpoints of sources altered at the stop (scratch deck with an RC load), which is the likely cause
  of the early stops at DAC edges reported above for that method.
- Starting the second search's transients with uic from the code-31 operating point left the receiver
  off its DC state at the first point (ref_out at 0.557 V against 0.531 V).
- reltol 1e-3 for the search alone changed the first search of sample 1 at -40 C and 1.32 V from 22 to
  21, and a truncation bound of 7 for the trials changed the second search of sample 8 at -40 C and
  1.32 V from 15 to 16. In both the deciding trial lies within a fraction of an LSB of the comparator's
  trip, so those trials keep the deck's tolerance and bound.

The model's characterisation cost a minute a corner
---------------------------------------------------

The model bench, the five trim_model runs and the fault hysteresis_source_width together took 4.8
times the reference record in the CI run of 17acf05, because every run characterises the model at
its own corner. Timed tool by tool on commit b183289 (``signoff sim signoff/photorx.toml
model --corner tt`` and ``trim_model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``, the fault on a
patched copy, the reference record 64.8 s alone on the same machine), a run split as follows, in CPU
seconds.

==========================================  ========  ========  ============  ============
Part                                        model tt  trim tt   trim ss_cold  trim ff_cold
==========================================  ========  ========  ============  ============
Receiver deck                               19.7      20.5      21.0          32.5
Comparator ramp                             0.9       0.8       0.9           0.8
Comparator steps                            4.2       4.2       4.0           4.1
Model in Icarus (records or trim searches)  7.7       12.6      12.5          13.7
Transistor records, 20 and 500 uA           99.9
==========================================  ========  ========  ============  ============

In the receiver deck the 32 operating points of the DAC codes took 11.1 s and the 40 ns step 6.4 s.
Every operating point of the deck starts from nothing, fails the plain Newton attempt after about
100 iterations and then needs dynamic gmin stepping (about 200 iterations), because the DAC's idle
branches leave nodes that only leakage defines. The step ran at a 20 ps limit for 40 ns, although the
steepest fall ends about 3 ns after the light goes off (24.5 to 25 ns at tt, ss_cold and ff_hot).
The trim testbench stepped the model every 100 ps for 104 us of searches.

Fix: the receiver deck skips the plain Newton attempt (noopiter) and finds the DAC codes' operating
points by source stepping (gminsteps=0, set after the other analyses), the step stops at 30 ns with
a 40 ps limit, and the trim testbench steps the model every 250 ps. Below 7 uA, the most that a trim
search puts into either amplifier, the inner node's time constant is at least 0.9 ns at every
corner. The transistor records of the model bench are unchanged, since model_tpd is defined on the
same 20 uA record as prbs_20u.

=========================================  =========  ========  =================  ================
Bench                                      Before, s  After, s  Ratio, before      Ratio, after
=========================================  =========  ========  =================  ================
model, tt                                  134.4      115.0     2.07               1.77
trim_model, five corners                   202.8      99.1      3.13               1.53
trim_model, fault hysteresis_source_width  37.0       20.6      0.57               0.32
All three                                  374.2      234.7     5.77               3.62
=========================================  =========  ========  =================  ================

The ratios are to the reference record. The three come to 63 % of their former CPU time and
trim_model alone to 49 %. Half is not reached, because the model bench's two transistor records took 92 to 100 s of its 115 to 134 s (the 20 uA
record alone read 64 and 70 s in the two runs, so the reference moves by a tenth here too).

At all five corners every fitted parameter agrees within 0.41 % with the former fit, and within
0.01 % except fall_slew_v_per_s (0.28 to 0.41 % higher, from the 40 ps limit; 20 ps at 30 ns gave
the former value exactly and 30 and 50 ps gave 0.21 and 0.53 %). dummy_offset_a moved by at most
0.041 nA, which is 1 uV at ref_out, the resolution at which the deck prints a level. The curve
agrees within 1 nV. Every trim search ended on the same code with the same flags at every corner,
model_hyst_mv reads 10.8 mV at tt and 3.43 mV at ss_cold as before, and the fault still moves it to
19.97 mV. On the model bench at tt tpd_error_ns went from 0.00751 to 0.00747 ns (model_tpd) and
tphl_500u_error_ns from 0.118 to 0.128 ns.

These alternatives were tried and dropped:

- One DC sweep over the codes, each DAC bit from a behavioural source of the swept value, needed
  about 400 iterations a code (13.2 s against 11.1 s), and sweeps in steps of 0.1 and 0.25 of a code
  with the bits ramped between codes needed more.
- Node guesses from an operating point in a first deck, as the threshold bench uses, brought the
  first operating point down to 8 iterations, but every DAC code still needed gmin stepping (18.4 s
  for the deck).
- The fixed gmin ladder (gminsteps of 2 or 4) took 9 625 iterations for the 32 codes (9.8 and 10.3 s)
  against 6 440 (7.0 s) for dynamic gmin stepping and 3 161 (3.7 s) for source stepping.
- The step without a limit took 3 043 time points against 853, because ngspice then limits the step
  to the print step of 10 ps.
- Comparator steps every 50 ns instead of 100 ns, or with a 0.2 ns limit instead of 0.1 ns, each saved
  0.8 s a run but moved step delays by up to 11 ps and a fitted knee by one step of its grid (2.3 %),
  so both were kept.

outbuf's delay line only split the difference
---------------------------------------------

Failing case: pwd_5u_code23 read 3.83 ns at ss_cold, and every other distortion row sat within 0.15 ns
of its limit (pwd_5u 2.85 ns at ss_cold, pwd_500u 2.86 ns and pwd_150u 2.90 ns at ff_hot, CI run of
7a4f23b). Cause: outbuf delayed the rising edge through four 0.64 um inverters (1.29 ns at tt, 1.54 ns at
ss_cold, 2.06 ns at ss_hot, 0.87 ns at ff_cold and 1.26 ns at ff_hot, the comparator bench with and
without the line on commit 7d8f9cf). That delay tracks the logic's speed, not the amplifier's slow fall
after strong light nor the comparator's slow rise at small overdrive, so it could only balance the two
ends of the input range against each other. Without it and with no other change, pwd_500u read 4.10 ns at
ff_hot and pwd_5u_code23 2.31 ns at ss_cold (signoff sim of each record on commit 71dc880, the
circuits of 7d8f9cf).

Fix: outbuf is four plain inverters whose rising and falling delays into 0.5 pF differ by at most 10 ps at
every corner (buffer_skew row), and the two causes were shortened in the amplifier and the comparator
(the next notes). The budget of the distortion in the README gives each stage its share, and the PRBS
records now print each stage's share (skew_front_ns, skew_cmp_ns, skew_buf_ns: the rising minus the
falling delay of the light and amplifier up to tia_out crossing ref_out, of the comparator up to its
decision, and of the buffer up to dout, averaged over the record's edges).

The amplifier's slow fall after strong light
---------------------------------------------

Failing case: with the delay line gone, pwd_500u read 4.10 ns and pwd_150u 4.14 ns at ff_hot. Lone
pulses on the extracted core at ff_hot, with every node saved (scratch decks that reproduce the records'
distortion within 0.01 ns), gave the fall after 500 uA in ns from the light's 50 % point: the light
passes 2.5 uA at 0.62, the input has recovered 90 % of its drop at 0.89 and n1 at 1.02, the gain-control
PMOS carries less than a tenth of its current at 1.16, but tia_out crosses ref_out only at 3.12, and the
boost's diode node is then still 65 mV short of its dark level (50 % recovered at 2.32, 90 % at 5.23).
The photodiode's 2 pF is recharged within about 1 ns and vagc moves by 5 mV, so neither sets the tail. The
boost node's late current (about 300 uA into the output) and the loop's own slow settling do. Making the
boost faster alone made the tail longer, because tia_out then fell before the input had overshot.

Fix: R1, the local feedback of stage 3, went from 5 to 15 kOhm (rppd 0.5 x 30 um, four segments in the
layout). The loop's gain rises, so the output recovers faster, and the phase margin falls. Every change
that was tried traded about 0.07 ns of distortion at 500 uA and ff_hot for each degree of phase margin,
so R1 stops at 15 kOhm. There the scratch loop sweeps of commit 830a24e read 55.5 degrees at worst
(10 uA, ss_cold, 1.32 V) and the CI run of 15e4622 58.9 degrees (20 uA, ss_hot, 1.32 V); the two sweeps
were not compared point by point. The amplifier's
share (falling minus rising delay from the light passing 2.5 uA to tia_out crossing ref_out) fell at
ff_hot from 1.28 to 0.43 ns at 20 uA and from 1.99 to 1.28 ns at 500 uA (scratch lone pulses on commits 7d8f9cf and 830a24e), and the bandwidth in the dark
rose to at least 141.6 MHz (ss_hot, CI run of 15e4622). Tried and dropped (500 uA, ff_hot, with R1 as stated): a faster boost (3.56 ns
against 3.12 ns of crossing at 5 kOhm, 51 degrees at 15 kOhm), the boost's idle doubled (3.42 ns),
its gain lowered (3.28 ns), M9 doubled (2.64 ns, but 53 degrees), MAGC2 removed or narrowed (16 to 38
degrees at 100 to 250 uA), series resistance in MAGC2 (24 to 29 degrees), M1 at 36 um (input level
0.213 V), shorter mirrors in stage 2 spent on a larger R1 (worse at the same margin), a capacitor across
RF (3.35 and 3.88 ns), and R1 at 17.5 and 20 kOhm (2.80 and 2.73 ns at 55.0 and 53.9 degrees, too little
margin for the gain).

The comparator's tails ran out of headroom at ss_cold, again
------------------------------------------------------------

Failing case: comparator_noise read 3.39 at ss_cold and 1.08 V (CI run of 7a4f23b). The dark level of
ref_out runs from 0.377 V (ff, 125 C, 1.32 V) to 0.604 V (ss, -40 C, 1.08 V) in scratch operating points
over process, temperature and supply, because it follows the NMOS gate voltage of the amplifier's input
stage, and the PMOS input pair's tails kept about 35 mV at the top of that range.

Fix: a flipped voltage follower on each input (NMOS 10/0.5 um at 10 uA, with its own PMOS source and NMOS
feedback device) shifts the input down by an NMOS gate voltage, which tracks the amplifier's own, so the
input pair's gates sit near 0.15 to 0.2 V at every corner and its tails keep at least 330 mV. The
hysteresis source was narrowed from 27.5 to 21 um to keep about 11 mV at tt, since it now gets its full
current. Plain source followers with 20 uA sinks converged everywhere but fell at the sink's current (tf
at 400 mV 5.3 to 6.3 ns), and wider feedback devices pushed the follower into triode at ff_hot (hysteresis
15.3 mV).

The comparator's delay depended on the overdrive
------------------------------------------------

Failing case: at 40 mV beyond the trip the comparator and buffer rose 2.0 ns slower than they fell at
ss_cold (5.47 against 3.47 ns), and after 400 mV they fell up to 0.95 ns slower than they rose (ff_hot),
on the comparator bench without the delay line (commit 7d8f9cf). Cause: at small overdrive the signal
reached the band-limiting stage with little gain, and after a large overdrive that stage's outputs had
been driven far out and took long to come back.

Fix: a wideband gain stage of about 4 (PMOS 8/0.25 um pair, 15 kOhm loads, 20 uA, no capacitor) sits
between the degenerated input stage and the band-limiting stage, whose pair became 8/0.25 um with 27 kOhm
loads and 3.6 um of cmim across them (the same noise bandwidth). The rising delay changes by 0.09 to
0.61 ns between 40 and 400 mV (0.49 to 1.06 ns before). Tried and dropped: doubled stage-1 loads with a
halved stage-2 pair (-0.72 ns at 400 mV, tt), larger stage-1 swing (-1.12 ns at 400 mV, ff_hot), short
dense followers at 15 uA (-1.24 ns), and a wider output mirror (-0.80 ns).

The receiver's operating point at ss, -40 C and 1.32 V
-------------------------------------------------------

Failing case: with the new comparator, the comparator bench at ss_cold and 1.32 V stopped in its first
operating point ("timestep too small"), the receiver's dark operating point failed at 4 of 30 scratch
points of process, temperature and supply, all at ss and -40 C, and in the first sign-off run of the new
circuits (before CI) the records at 20, 50, 150 and 500 uA at ss_cold failed the same way. Every start
ended in NaN at every node: gmin stepping, source stepping and the pseudo-transient all failed. The 5 uA
records at ss_cold, which run at reltol 1e-4, converged. A 1 us supply ramp at that point settles cleanly,
the comparator alone converges there, and its followers alone or its gain stage alone converge at all 30
points, so the failure is numerical. noopiter, source stepping first, a smaller gmin, more iterations
and node guesses for the outputs did not help.

Fix: the sign-off's rshunt went from 1 TOhm to 10 GOhm (1 GOhm and 10 GOhm converge, 100 and 300 GOhm
do not). The shunt draws 50 pA from the photodiode node at 0.5 V, 0.002 % of the threshold, and moves the
dark level of tia_out at ss_cold by less than a millivolt between 1 and 10 GOhm. The comparator bench at
ss_cold and 1.32 V then reads skews of 0.31 and 0.10 ns at 40 and 400 mV, 11.6 mV of hysteresis and
549 mV of tail headroom (scratch run of its deck with rshunt changed). rshunt is a solver setting of the
reference record prbs_20u too; its effect on that run's time is given under the CPU table.

The comparator bench cost a minute a corner
-------------------------------------------

Failing case: with rows at every corner, the comparator bench became part of CI, and each run took about
55 s on 8 busy cores (5 CPU-minutes for its five runs in the sign-off run before CI, about four times the
reference record). Cause: its step transient of 310 ns and its 60 ns hold kept the 0.05 ns print step as
their largest step through the quiet holds between the edges. A slower trip ramp was not the cost: a ramp
of 50 mV/us instead of 10 mV/us saved nothing and moved the hysteresis by 0.5 mV.

Fix: both transients step at most 0.5 ns. A pair of runs at tt and ss_cold took 41 s instead of 55 s, and
every delay moved by at most 5 ps (tr_5mv_ns at most 0.01 ns), the hysteresis, offset, current and
headroom not at all (scratch signoff sim runs before and after, the same commit otherwise).

The noise bench's comparator copy stopped at ff_cold and 1.32 V
---------------------------------------------------------------

Failing case: the CI run of commit 1f41683, the first with 10 GOhm node shunts, stopped one of the noise
bench's eleven runs (ff_cold, 1.32 V) with "timestep too small" at the comparator copy's flip on its slow
ramp, so comparator_noise had no value there and CI failed. The same point had run with 1 TOhm in the
sign-off run before. Fix: the noise deck runs its transient with trtol 3, as the comparator bench already
does for the same flip. The point then reads a hysteresis over noise of 9.86 (9.87 with 1 TOhm and the
default bound, scratch runs of that run's deck), and the CI run of commit 15e4622 passed.

The comparator bench at the crossings
-------------------------------------

The comparator bench at the four crossings and both supplies (commit c5c93ad, the command line that the
Makefile gives it) met every one of its rows but one: after 400 mV the comparator and buffer fall
0.75 ns later than they rise at ff_wcs_hot and 1.32 V, against the budget's 0.6 ns. The skew at 40 mV
stays within +0.27 to +0.70 ns, the buffer's within -0.012 to -0.006 ns, the tails keep at least 335 mV
and the hysteresis lies between 8.4 mV (ss_bcs_cold, 1.08 V) and 15.5 mV (ff_wcs_hot, 1.32 V). The same
step on commit abd771c, whose comparator bench runs its transients without the receiver, read the same
figures to the digits given here. The miss
stands in signoff/pending with the 500 uA record's miss at the same crossing.

The threshold bench's operating points went through every fallback
------------------------------------------------------------------

Failing case: in the CI run of commit 15e4622 the threshold row took 62.3 CPU-minutes, 43 times the
reference record, and the whole CI 91 times against the aim of 60. ngspice's account of one run (sample 1,
-40 C, 1.08 V, its decks from that CI run) showed four operating points without good guesses: the first
deck's point at code 31, started from the guesses of code 0, failed dynamic and true gmin stepping before
source stepping found it, and so did the ramp at code 20 in mission mode; the trim-mode guesses took 1 525
iterations of gmin stepping, and the trimmed ramp at -40 C took 686.

Fix: every operating point that has no guesses of its own state goes straight to source stepping
(noopiter, gminsteps=0). The trim-mode point at code 0 then takes 263 iterations and agrees with the gmin
solution within 0.1 uV. The first deck computes both presets' guesses, code 31 first (558 iterations,
against 3 590 after the point at code 0 and 901 from the guesses of code 0), so the search decks hold
only their trials and ramps. Run side by side on the same machine, sample 1 at -40 C and 1.08 V took 17.0 s
against 24.4 s. In 12 runs (samples 1, 5, 8, 16, 20, 27 and 37 at -40 C and samples 2, 10, 15, 28 and 33
at 125 C, both supplies) the code and both searches are the same as in the CI run of 15e4622, and
error_pct and offset_pct differ by at most 0.001 points (scratch runs of benches/threshold.py on that
run's headers and netlists). All 160 runs of the CI run of 3668198 gave the same codes and searches as
those of 15e4622, with error_pct within 0.0009 and offset_pct within 0.0007 points.

Most of a run now goes into its transients: about 6 400 iterations in the ten trials (a trial spends
about 60 time points on the DAC's edge and 100 on the comparator's flip, half of them after the decision
crosses) and 3 500 in the two ramps, against about 1 800 in operating points and 2 s of parsing three
decks. These alternatives were tried and dropped, each on the same run:

- Entering mission mode within the settling time of the ramp at code 20, from the trim-mode state that
  the deck's guesses hold, saved its operating point but cost about 200 iterations more on five of six
  runs, and moved offset_pct by 0.01 to 0.03 points. Its first version gave ten, the tester current and
  the light switch waveforms without dc values, and the trim-mode operating point of sample 15 then
  failed after 76 s; with dc values as well it converged. The likely cause is that source stepping
  scales a source's dc value and not its waveform.
- Dynamic gmin stepping before source stepping for the ramps took 12 100 iterations against 10 400 on
  samples 1 and 15, and the plain attempt first about as many.
- Ramps stepping at most 10 ns saved 2 %, and ramps at twice and four times the slope 4 and 5 %, but at
  four times the slope the threshold of sample 15 moved by 0.13 points.
- The default truncation bound for the ramps made the trimmed ramp at -40 C take 5 632 iterations, and
  a larger Newton limit (itl4 of 25) changed nothing.
The records spent their time points in the flips
------------------------------------------------

Failing case: the PRBS records, the start-up bench and the model bench's two transistor records took
about 31 of the 130.3 CPU-minutes of the CI run of 15e4622, prbs_500u alone 11.6 minutes for its five
runs, and the whole run stood at 91 times the reference record against 60.

Cause: ngspice's own account (``rusage`` after the transient, the CI run's decks rerun one at a time)
puts the cost in the edges. prbs_500u at tt took 107 455 Newton iterations over 36 242 time points,
7 989 of them rejected by the truncation check. Of the 28 253 accepted points, 159 lie in the 0.3 us
of dark before the lone pulse and about 820 more than 20 ns after an edge, while 52 % lie within
0.3 ns of the comparator's decision or dout switching, about 220 points a flip with steps down to 1 ps.
The truncation check holds each device charge to reltol times trtol times that charge, but never to
less than reltol times trtol times chgtol (1e-14 C by default), which at reltol 1e-5 and trtol 1 is
1e-19 C. Raising chgtol alone to 1e-12 C cut the time points of the short 500 uA record to 0.40 of
their number, so the small charges at that floor, not the amplifier, set the steps through the flips,
although only the amplifier's recovery after strong light needs a tight bound. The 5 uA records
(reltol 1e-4, trtol 7) also spend half their points in the flips, and 13 % in the quiet stretches
between edges, where the 2 ns limit sets the step. The start-up bench spent
about 2 000 of its 2 800 points at its 2 ns limit, 900 of them after 2.25 us, where the record only
gives the final levels. At code 20 the operating point failed dynamic and true gmin stepping at both ff
corners and took 2 800 to 3 100 iterations before source stepping found it.

Fix: the records at 50, 150 and 500 uA and the model bench's 500 uA record run at trtol 0.2 with chgtol
1e-12, which bounds the large charges five times tighter than before and the small ones twenty times
looser. Every record takes steps of up to 10 ns and finds its operating point by source stepping alone
(noopiter, gminsteps=0). That point agrees with the former one within 70 uV at every corner and code,
and takes 90 to 380 iterations at the ff corners, 210 at tt and 890 instead of 580 at ss_cold. The
start-up bench stops at 3 us instead of 4 us, where its final levels agree with those of the longer
record within 0.3 uV and 8 nA. It kept its 2 ns limit here, because its settling times are
interpolated between points; a later change took it to 10 ns (see "The threshold trials ran on after
their decision"). The 20 uA record of the model bench keeps the tolerance of prbs_20u.

The tolerance was chosen on the short record at 500 uA (prbs_150u's deck at 500 uA), against the same
record at reltol 1e-7 with trtol 1. The table gives the time points at tt as a share of trtol 1, and
the largest deviation of tplh_ns, tphl_ns, tpd_ns or pwd_ns from reltol 1e-7 at the corners that were
run (all five for the first row and the last three).

===========================================  ===========  ======================  ===================
Setting, with reltol 1e-5                    Points, tt   Largest deviation, ns   pwd_ns at ff_hot
===========================================  ===========  ======================  ===================
trtol 1 (before)                             1.00         0.015 (ff_hot)          -0.014
trtol 7                                      0.62 ff_hot  0.059 (ff_hot)          -0.055
trtol 1, chgtol 1e-13                        0.64         0.019 (tt)              -0.017
trtol 1, chgtol 1e-12                        0.40         0.018 (tt)              -0.002
trtol 0.2, chgtol 5e-13                      0.70         0.010 (ss_cold)         -0.001
trtol 0.5, chgtol 1e-12, 10 ns steps         0.42         0.020 (ff_cold)         -0.002
trtol 0.3, chgtol 1e-12, 10 ns steps         0.49         0.014 (ff_cold)         -0.002
trtol 0.2, chgtol 1e-12, 10 ns steps         0.55         0.011 (ff_cold)         -0.002
===========================================  ===========  ======================  ===================

With trtol 0.3 the short record at 50 uA and ff_hot read tplh_ns 0.019 ns below reltol 1e-7 (3.368
against 3.387 ns), against 0.005 ns with trtol 0.2 and 0.002 ns before, so the records keep trtol 0.2.

Each bench ran at the five corners in ``signoff sim`` (prbs100_5u, prbs100_500u and the model at tt, as
in CI) and was compared run by run with the CI run of 15e4622. Every error count is unchanged, and the
largest moves of a delay figure were 0.014 ns in prbs_500u (pwd_mean_ns at ss_hot, where pwd_ns went
from 2.464 to 2.477 ns, and from 2.917 to 2.930 ns at ff_hot), 0.008 ns in prbs_150u and prbs_50u, 0.013 ns in the 5 uA records (tpd_ns of
prbs_5u_c17 at tt, one edge), 0.003 ns in the model's transistor records (tpd_error_ns moved by
0.00002 ns) and none in the start-up bench (settle_us equal to 1e-5 us). idd_ma moved by at most
0.002 %. The CPU seconds below come from each bench's tt run before and after, run at the same time on
a shared machine.

==============================  =============  ====================  ===========================
Run at tt                       CPU s          Newton iterations     Time points
==============================  =============  ====================  ===========================
prbs_500u                       174 to 105     107 455 to 65 602     36 242 to 20 540
prbs100_500u                    141 to 83      104 408 to 63 978     35 083 to 19 997
prbs_150u                       35 to 23       26 689 to 15 286      8 979 to 4 716
prbs_50u                        37 to 22       26 101 to 14 818      8 785 to 4 560
prbs_5u                         50 to 47       33 922 to 31 933      10 240 to 9 412
prbs100_5u                      45 to 44       32 182 to 31 151      9 480 to 9 149
prbs_5u_c17                     17 to 14       9 375 to 8 261        2 839 to 2 370
prbs_5u_c23                     15 to 12       9 767 to 8 193        2 856 to 2 406
startup                         21 to 15       8 309 to 7 309        3 179 to 2 679
model, 500 uA record            40 to 27       27 270 to 16 304      9 165 to 5 068
model, 20 uA record             106 to 104     62 646 to 60 748      20 055 to 19 341
==============================  =============  ====================  ===========================

By the iterations, these benches come to about 22 of their former 31 CPU-minutes in a CI run, 4.4 of
the 9 minutes saved in prbs_500u.

These alternatives were tried and dropped:

- A charge floor of 1e-13 C in the short 5 uA record at code 23 and ss_hot moved tplh_ns by 0.16 ns and
  1e-12 C by 0.43 ns, and 1e-13 C in the short 20 uA record at tt moved tphl_ns by 0.016 ns. The
  comparator's slow decision at small overdrive is held by the small devices' floor, so those records
  keep the default. A larger trtol with the same floor (trtol 14 or 20 at 5 uA, 20 at 20 uA) saved only
  3 to 8 % of the points.
- Raising the Newton limit itl4 from 10 to 30 gave the same 8 341 time points on the short 500 uA record,
  so the rejected points are truncation rejections.
- Gear of order 3 (maxord=3) gave the same points and figures as order 2.
- Changing trtol between edges by stopping the transient and resuming it does not work: an ``option``
  command after the transient has started does not reach it on resume (an RC deck kept the point
  density of trtol 1 after a resume at trtol 7).
- Steps of up to 20 ns instead of 10 ns saved 2 % more in the 5 uA records. In the start-up bench,
  limits of 5 and 10 ns moved tia_settle_us by up to 1.2 and 0.4 ns (scratch runs at tt and ss_cold),
  so it kept 2 ns here.
- The 0.3 us of dark before the lone pulse costs 41 points with 10 ns steps. measure_prbs.py measures
  the lone pulse's edges, so the lead-in was not shortened.

The small-signal and comparator benches repeated their operating points
------------------------------------------------------------------------

Failing case: in the CI run of commit 15e4622 the loop, loop_dummy, loop_dac and ac_0u benches took
13.2 CPU-minutes for their 185 runs, the comparator bench 2.6 and the noise bench 4.9. ngspice solves
every analysis's operating point from nothing, even an op that follows an op, and at many corners the
plain Newton attempt and both kinds of gmin stepping failed before source stepping found it: 9 345
iterations for the loop bench at ss_cold and 0 uA, 8 694 for loop_dummy at tt, 7 924 for loop_dac at
ff_hot and 1.32 V, and 2 839 for each noise analysis at ff_hot and 1.32 V. In the comparator bench the
receiver that sets the inputs' base level stayed in the matrix through all three transients, about ten
times the cost of the comparator under test.

Fix: these benches go straight to source stepping (noopiter, gminsteps=0). The loop benches read their
levels from the operating point that the first AC run keeps (keepopinfo), so each run solves two points
instead of three, and ac_0u, loop_dummy and the model's receiver deck drop an op that nothing read. The
comparator bench takes the base level and the receiver's supply current from one operating point, then
replaces the receiver by a sink of that current (the drop across the supply's 1 Ohm stays) for its
transients. The noise bench keeps gmin stepping for its comparator copy's balance point, because the
copy has two stable states there and the solver's choice sets the noise bandwidth, and uses source
stepping only for its three noise analyses.

Every run of these benches at the five corners (``signoff sim``, all at-points) was compared with the
CI run of 15e4622: pm_deg moved by at most 0.0003 degrees, crossovers by 0.002 %, levels and loop gains
by 0.0014 %, the comparator's delays by 0.3 ps, its hysteresis by 0.4 uV, and the noise figures by
4e-6 relative; every worst value of a row is the same to its printed digits, and trim_model's
parameters, curve and codes are identical. The crossings' decks converged at all four crossings. Run by
run, the loop bench took 259 CPU seconds against 683, the comparator bench 26 against 178 and the noise
bench 276 against 326 (scratch runs of each before and after on a shared machine).

These alternatives were tried and dropped:

- The noise bench's transient without the receiver ran four times cheaper but stopped at the copy's
  slow flip in 4 of 88 scratch runs, and the copy's state at its balance point flipped with trip shifts
  of a few microvolts, moving the noise bandwidth by up to 3 %.
- A fixed ladder of source steps (srcsteps of 3, 5 and 10) failed at many operating points.
- 20 AC points a decade in the loop bench saved 3 % and moved a phase margin by 0.12 degrees.
- The pseudo-transient operating point (optran) needed as many iterations.
- The model's DAC codes in one DC sweep failed to continue at every code (132 082 iterations at
  ss_cold), and source stepping for its curve's first point moved dummy_offset_a by 0.65 %.
- The model's trim testbench at a 500 ps step changed the search at ss_cold at 750 ps, so it keeps
  250 ps.
- trim_cosim at a truncation bound of 3 for its XSPICE parts saved 5 s of 39 s with trials decided
  within a fraction of an LSB of the trip, so it was not changed.

The threshold trials ran on after their decision
------------------------------------------------

With its operating points by source stepping, the threshold row still took 31 times the reference record
and the whole CI 62 times (CI run of commit 81fe68f). A trial that flips the comparator spent about 100
of its 200 to 290 time points after the comparator's decision crossed mid-supply, in the buffer's edge
and the settling that follows. Fix: each search arms an ngspice stop, after the code step, for dout
within a tenth of the supply from its far rail (below 0.12 V in the search from code 0, above 1.08 V in
the one from code 31), and the transient check counts a trial that ended there as complete. A
flipped comparator comes back within the trial only if the step overshoots by more than the hysteresis
(about 11 mV at tt), a sixth of the largest step (31 LSB, about 70 mV at ref_out). A second-order loop
with the dummy's phase margin of at least 62 degrees overshoots by less than a tenth; this is an
estimate, and the comparison with whole trials below is the check. A preset state that is already at the far rail (sample
15's second search, whose DAC cannot reach its threshold) ends each trial at the code step, with the
decision that the whole trial gives. With noise at the photodiode a trial near the trip can flip and
flip back, so threshold_noise keeps whole trials. On sample 1 at -40 C and 1.08 V a flipping trial of
the first search took 716 to 754 iterations instead of 897 to 981, and the run 10 938 iterations
instead of 11 765 (8 766 instead of 9 982 for sample 15 at 125 C and 1.32 V); on 12 runs (the samples listed above) the codes, both searches, error_pct and
offset_pct were the same as before to 0.001 points (scratch runs on the headers and netlists of the CI
run of 15e4622). In the CI run of 84d32a5, 772 trials of the 160 runs ended at their decision, and every
run gave the same code, searches, threshold, error_pct and offset_pct to the printed digits as the CI
run of 81fe68f, whose trials ran to their end.

Two first versions failed. In the first, the trial's decision flag was written as a comparison with
``>`` in a ``let`` line, which ngspice reads as a redirection of the output, so the flag held the
difference itself (-1.08 on sample 1) and the transient check rejected the run. ngspice's ``gt`` is
used instead. In the second, the stop was armed from the start of each trial, and sample 15's second
search, whose preset state at code 31 already has dout high, stopped every trial at its first point:
the transients held no points, the search read code 0 and the run failed on ngspice's error. The stop
now waits for the code step (``when time > 10 ns``).

The start-up bench steps at most 10 ns instead of 2 ns. Its settle_us and pulse_us are the same at the
15 points to the printed digits, tia_settle_us moved by at most 5 ns (ss_cold, 1.32 V) and
idd_settle_us by 0.3 ns (signoff sim at the five corners and both supplies, against the CI run of
81fe68f).

A ramp at twice the slope saved another 4 % of a threshold run and moved error_pct by at most
0.08 points, but the noise record of threshold_noise is as long as the ramps, so each of its seeds
drew a different sequence (seed 3 then trimmed to code 19 instead of 20). It was not kept.
