Design notes
============

Each entry records a failure met while the receiver was designed, with its cause and the fix that went in.
Figures come from the runs named in each entry.

Stage 3 of the amplifier rang with a PMOS common-source stage
-------------------------------------------------------------

The first amplifier followed the plan, with a PMOS common-source stage 3 and R1 from its drain to its gate.
Its open-loop gain peaked at 80 near 200 MHz against 20 at low frequency, and the loop bench at tt gave
31 to 55 degrees of phase margin with the gain control working. The local loop of stage 3 (gate node n2,
output node out) has two poles of similar frequency and a loop gain near 18, so it is underdamped.

A second problem followed from the same choice. The gate n2 of a PMOS stage 3 sits near vdd minus one V_GS,
about 0.3 V above out in the dark, so the gain-control PMOS across R1 has n2 as its source in the dark and
conducts there. With its gate low enough to act at high light it shorted R1 in the dark and the output
latched at 0.93 V.

Stage 3 is now an NMOS common-source stage (M5) with a PMOS current-source load (M6). Its gate n2 then sits
at one NMOS V_GS, a few millivolts from out, so the PMOS across R1 is oriented from out to n2 at every level
of light and shares the gate bias of the PMOS across R_F. The peaking disappeared (A at 100 kHz and its peak
both 23.7 in the open-loop testbench at tt), and the loop bench at tt gives 53 to 79 degrees from 0 to
500 uA.

The NMOS stage cannot source more than its load current, so M6 must carry the 500 uA of light plus the R1
and gain-control current into n2. At ss_hot with 135 um of M6 the amplifier left regulation at 500 uA
(loop bench, no crossover). M6 is 190 um, about 1.1 mA, which leaves the supply current at tt close to its
limit.

Bias mirrors were 26 % high
---------------------------

The first bias cell used 1 um by 1 um NMOS units at 1 uA. They run at V_GS = 0.28 V, deep in weak
inversion, where the kit's model gives a strong drain-voltage dependence, so the mirror that turns the
reference round (drain at 0.75 V against 0.28 V on the diode) gave 12.6 uA for 10 uA. Every amplifier
current and the DAC reference were 26 % high, which showed as a 28 % threshold offset at code 20 and
4.0 mA of supply current at tt. The NMOS units are now 0.5 um by 8 um (V_GS = 0.51 V) and the PMOS units
0.5 um by 2 um. The outputs are within 1 % of 10 uA at tt (bias testbench with the pins held at 0.45 V and
the DAC pin at 0.8 V).

DAC reference line settles for microseconds after power-up
----------------------------------------------------------

In the start-up bench at tt, ref_out crept up with a time constant near 1 us and was still more than 2 mV
from its final level at 3 us, so settle_us read 3.1 us against 2 us. The DAC's reference diode carries
1 uA and drives the gates of 39 long units (several picofarads). The same node sets the slow code steps
at the ff corners.

The DAC trim search lost the comparator state in DC
---------------------------------------------------

The threshold bench first emulated each search step with a DC sweep from the preset code to the trial
code. The standard-cell buffers and the DAC switches change state within millivolts of their input, so
the DAC current jumped by up to 16 LSB between two points of the sweep. ngspice then restarted its
Newton iteration and landed in whichever comparator state it found, so both searches ended on code 21 at
tt. Each step is now a short transient whose operating point holds the preset code (code 0 or 31, where the
comparator state is unique) and which then applies the trial code, as the search logic does. The trip
points still come from DC sweeps of the light in 20 nA steps, which follow the hysteresis.

ngspice gives integrated noise as rms values
--------------------------------------------

The first noise bench took the square root of inoise_total and read 211 uA. ngspice's integrated totals
are already rms values (the spectra are in V per root hertz), so the bench now prints them directly.

Fine time steps made the PRBS benches too slow for CI
-----------------------------------------------------

With a 50 ps maximum step and reltol = 1e-4 one 50 Mb/s record took 346 s at tt. A 0.5 ns print step lets
the simulator choose its own steps at the edges. The figures moved by at most 0.02 ns (prbs_20u at tt,
the two settings compared on the same netlist), and the run takes about 90 s.
