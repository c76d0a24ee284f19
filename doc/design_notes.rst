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
