Trim logic
==========

photorx_trim sets the 5-bit threshold DAC in production. It runs two successive-approximation searches on the receiver's output while a tester draws 2.5 uA out of itest, and presents the rounded mean of the two results on pins for fuse programming. In mission mode it passes the fuse code to the DAC.

Ports
-----

============== ===== =====================================================================
Port           Dir   Function
============== ===== =====================================================================
clk            in    Clock, 10 MHz at most
rst_n          in    Reset, asserted asynchronously and released on a clock edge
start          in    A high level sampled while ten is high starts a search
ten            in    Trim mode, from the tester
cmp            in    Receiver output (dout), asynchronous
fuse[4:0]      in    Fuse code for mission mode
dac[4:0]       out   Search code while ten is high, otherwise fuse
trim_code[4:0] out   Result of the last search
trim_done      out   The search has finished and trim_code is valid
trim_fail      out   The result is not usable
============== ===== =====================================================================

Search
------

Each search decides the five bits MSB first. Every trial is preceded by a preset, so the comparator enters each trial from a known side of its hysteresis:

* In the first search the preset is code 0, which leaves the comparator high. A bit is kept when the comparator is still high at the end of the trial, so the search finds the largest code at which the comparator stays high.
* In the second search the preset is code 31, which leaves the comparator low. A bit is kept when the comparator has gone high, so the search finds the largest code at which it goes high.

Each preset and each trial lasts 8 clocks, so a complete trim takes 160 clocks (16 us at 10 MHz). cmp passes through a two-flop synchroniser, and the decision is taken on the edge that ends the trial. The comparator must therefore settle within 6 clocks of the start of a trial (600 ns at 10 MHz).

When both searches are done, trim_code is set to (first + second + 1) >> 1 and trim_done is asserted. dac then holds the same code while ten is high. trim_fail is asserted with trim_done when either search ended at 0 or 31, or when the first result is below the second. The first result is normally above the second by the comparator's hysteresis, about 5 codes at tt (22 and 17 in the trim_cosim run at tt).

Using the trim
--------------

1. Assert ten and draw 2.5 uA out of itest.
2. Raise start for at least one clock.
3. Wait for trim_done (160 clocks after start is sampled).
4. Read trim_code and trim_fail, and program the fuses if trim_fail is low.
5. Set the itest current to zero, then release ten.

The result stays on trim_code, trim_done and trim_fail until the next search or reset, also while ten is low.

Special cases
-------------

* A start level held high starts one search only. start must be seen low on a clock edge after the search before it can start another.
* start is ignored while ten is low and while a search runs.
* If ten falls during a search, the search is abandoned. trim_done stays low and the search code returns to 0, so dac shows code 0 when ten is raised again.
* A new search clears trim_code, trim_done and trim_fail on its first clock.
* Reset clears every output register at once. Release takes two clock edges. If start is high at release and ten is high, a search starts.

Verification
------------

The testbench (benches/logic) wraps the logic around a behavioural comparator with two trip codes and a 250 ns delay, and compares every clock of dac and the final outputs with a reference model of the procedure. ``make logic`` runs it together with the reset test.

=============================== =====================================================================
Check                           What is run
=============================== =====================================================================
Trip code sweep                 Every pair of trip codes from -1 to 32 with hysteresis of 0 or more (595 searches), so every code is reached and both ends are passed
Known answers                   Six trip pairs with their expected code and trim_fail, including odd sums that round up
Drift between searches          Trips shifted by -6 to +6 codes before the second search, which gives a first result below the second
Comparator near a clock edge    Delays 1 ps either side of 1 to 5 clocks and 1 ps short of 6 clocks, which must be seen, and 1 ps past 6 clocks, which must be missed
Start held high                 One search only over 400 further clocks, and a start raised again during a search is ignored
dac multiplexer and fuses       All 32 fuse codes in both modes
Reset during a search           Outputs cleared at once, no search without start, and a start held through reset
ten low during a search         The search is abandoned and the next one is correct
Search length                   trim_done rises exactly 160 clocks after start is sampled
Reset test                      Every output bit known after reset, with and without a clock, with cmp unknown
=============================== =====================================================================

The flow bench (``make flow``) takes the logic through the stock OpenROAD flow for ihp-sg13g2 at 10 MHz, times the routed block at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, and runs the testbench and the reset test on the routed netlist with the PDK's cell models.

Results from ``signoff sim signoff/photorx.toml logic`` and ``signoff sim signoff/photorx.toml flow`` at commit b412bb5:

================================ ============
Figure                           Value
================================ ============
Testbench failures               0
Unknown outputs after reset      0
Setup slack, slow corner         58.74 ns
Hold slack, fast corner          0.074 ns
Route violations                 0
Standard cells after synthesis   253
Placed cells before fill         290
================================ ============
