Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was kept.

Distribution mirror
-------------------

Cascode bias from a scaled branch left the mirror in triode
   A diode-connected narrow nfet fed with 26 nA gave a cascode gate of 0.60 V at tt, the
   same as the mirror's own gate, so the mirror devices sat at 35 mV of drain voltage. In weak
   inversion a diode's gate voltage moves only n UT ln(ratio) with current density, about
   47 mV for a ratio of 4, so no practical ratio gives the 0.2 V that the stack needs.
   Fix: the cascodes are nfet_01v8_lvt devices whose gates share the mirror gate. The lower
   threshold puts the mirror drains at 0.10 V (tt) with no bias branch, which also saves the
   50 nA of the bias budget.

Mirror input not on the gate net
   The first netlist named the diode node apart from the itrim port, so the operating point
   had no path for itrim and the mirror gate stayed at 0 V. Fix: the input stack drains into
   the itrim port itself.

Control logic
-------------

Unknown-output checks failed on known vectors
   Icarus 13 returned 1 from ``$isunknown`` for fully known vectors, so every reset check
   failed. Fix: the bench tests reduction XOR against ``1'bx``.

EN-after-DONE case hung
   A delay computed from the DONE edge was negative because the wait had already passed that
   edge, so the case waited for the watchdog. Fix: the check runs 0.3 ns after each edge and
   delays from there.

Icarus co-simulation deadlocked
   One whole-circuit run at ff_hot hung with no CPU time for half an hour. Its two threads,
   ngspice in the Icarus shim's step and vvp in its own thread, each waited on a condition
   variable for the other, which the shim's handshake allows. The same bench had passed at
   every corner in earlier runs. Fix: d_cosim runs the logic as a Verilator model
   (vlnggen, with a wrapper of one input vector and one output vector), whose shim has no
   second thread. It found the same codes and frequencies at the three corners and runs the
   logic about four times faster. The logic bench still runs in Icarus.

Environment variable in the co-simulation path
   ngspice does not expand an environment variable inside d_cosim's ``sim_args``, so the
   compiled logic was not found and the outputs stayed stuck with only a warning. Fix: the
   path is a string parameter of the co-simulation subcircuit built from ``$ROOT``, which
   signoff substitutes in the deck text.

Synthesis target read from the SDC
   The stock flow takes its synthesis clock period from the SDC's first clock and reads it
   in ps, so CLK's 1000 ns became a 1000 ps target. Fix: ABC_CLOCK_PERIOD_IN_PS is set in
   flow/config.mk to the ring_clk period, the shortest of the two clocks.

Abandon cases landed one edge late
   The logic bench waited for an edge number with ``@(posedge clk)`` and a test of its edge
   counter, and could wake before the counter had moved, so every abandon ran one edge late.
   The search cases named "last cycle before DONE" and "300 ps before the DONE edge" dropped
   EN after DONE had risen and tested nothing of what they named. Fix: every such wait is
   ``wait (edges >= n)``. Both cases now land before the DONE edge and still pass.

Queue inside an automatic task crashed vvp
   Icarus 13's vvp ended with a segmentation fault on a queue declared inside an automatic
   task of the logic bench. Fix: the bench's queues are declared at module level.

Track reach of three steps fell back at ff_hot
   The first window row counted tracks from codes up to N - 1 = 3 steps from the search's code.
   At ff_hot the search keeps code 25, which reads 129.86 edges, and a track's window with a
   phase of its own mostly reads 130 there and steps on to 24. From code 28 that is four steps,
   so 42 of the 48 phase sets fell back to a search and the row read 10 windows against 4.
   Fix: the reach is N - 2 = 2 steps, because one window of the four is kept for the step past
   a search code at the top of the band. The rule that sets N gives it the same reason.

Reference and trim mirror
-------------------------

Long narrow devices abort the model
   pfet_01v8 at w = 0.42 um and l = 16 or 20 um, and nfet_01v8 at w = 0.42 um and l = 20 um,
   stop at ss with "Pclm not positive". Fix: long devices are kept to pfet l of 10 um and nfet
   l of 15 um at most.

EN edge coupled into the start-up sense node
   Three long injector pfets had their gates on the sense node. When en_b fell, their channels
   pulled sense to 0.69 V, the pull-down released at once and the injector stayed half on, so
   the wake took 8 us at tt. Fix: the injector gate is driven by an inverter, so only small
   gates sit on sense.

No start from a 1 us ramp at ss_cold
   The same injector gates coupled sense to 0.78 of VDDA during the ramp and the reference
   stayed off (itrim 0.4 nA). Fix: the driven injector gate and a 16 fF nfet moscap on sense,
   which then stays below 0.23 V during the ramp.

Reference current followed the supply
   The drains of the ratioed nfets sat on vbp and followed VDDA, so itrim moved 5.0% over the
   supply range at ss_cold. Fix: nfet cascodes biased from a cascode diode on the diode side,
   which bring it to 3.2%.

Weak pull-down after the cascode change
   With the wake pull-down returned into vbn or the cascode node its source rose, and the wake
   at ss_cold took 9.2 us. Fix: the pull-down returns to VSS (3.7 us), which is safe once the
   injector gate is driven.

Simulation time of the whole circuit
   With every trim unit carrying its own steer and dump switch and the reference devices
   written as 96 single units, the core held about 600 transistors and the system bench had
   not finished 480 us of search in 30 minutes. Fix: one switch pair a bit group, sized with
   the group, and the reference's parallel units as one kit device with ``mult`` and ``m``.
   The quiescent deck gives the same figures to five digits, and a counted window runs 2.3
   times faster.

Trim units of 1.05 um2 missed the major step
   With the first cut's units (pfet_01v8 w = 0.42 um, l = 2.5 um) the code 31 to 32 step had
   a sigma of 0.77 LSB over 30 fixed-seed samples at tt, and 5 of 30 samples reversed a major
   step. Fix: larger units, below.

Reference pair sized by W/L carried twice its share
   The second cut first drew the reference pair as 8 fingers of w = 2.67 um, l = 4 um, the W/L
   of 64 trim units. The trim units then carried 8.6 nA instead of 3.7 nA and the untrimmed
   ring ran at 5.6 MHz at tt. A w = 1 um, l = 12 um unit carries far more than its W/L share
   against wide or short devices, so W/L does not carry over between the two. Fix: reference
   fingers at the trim unit's own width (w = 1 um, l = 6 um), each measured at 2.12 trim units
   at tt and within 2.02 to 2.19 over the corners.

Base of 44 units left 6% at the low end
   With 44 base units the untrimmed ring at ff, 1.62 V, 70 C and low passives (3.38 MHz) came to
   1.88 MHz at code 0, 6% below 2 MHz, while 30 fixed-seed samples at tt gave the untrimmed
   frequency a sigma of 4.8% (14% at 3 sigma). The high end had 16% in hand. Fix: a base of 38
   units and 30 reference fingers, which leave 16% at code 0 at that crossing and 17% at code
   63 at ss, 1.98 V, 0 C and high passives.

Larger ring bias devices at the same W/L
   The ring's current sources were enlarged fourfold at the same W/L (pfet w = 2 um, l = 8 um;
   nfet w = 0.84 um, l = 15 um) to narrow the untrimmed spread. The ring then ran near 4 MHz
   and the untrimmed sigma rose to 8.5%, because width effects moved the pull-down copies
   against the pull-up copies. Reverted. The range of the array covers the spread instead.

Major step against the wake
   The trim units set both the code 31 to 32 step and the capacitance on vbp. Three unit sizes
   were run (trimstep, 30 samples at tt; wake at ss_cold, code 100000):

   ==========================  ====================  =========================
   Unit (pfet_01v8)            31 to 32 step sigma   Wake, outputs within 1%
   ==========================  ====================  =========================
   w = 1 um, l = 12 um         0.297 LSB             10.6 us
   w = 1.5 um, l = 12 um       0.244 LSB             about 20 us
   w = 2 um, l = 12 um         0.211 LSB             26.8 us
   ==========================  ====================  =========================

   The tail of the wake settles with C / (gm (1 - T)), where T is the reference's return ratio
   (about 0.35), and a 1 pF load on each output takes another 3 to 4 us to slew down from VDDA.
   The larger units miss wake_time, so the 12 um2 unit is kept. On the merged extraction that
   the sign-off simulates, the same seeds give 0.207 LSB and the row is met, but the figure
   moves with the draw and stays close to its limit. A faster wake needs more reference
   current or a pull-down held until the reference is near its final current.

Injector left on the loop's nfet diode
   With the master diode moved outside the loop, the injector that pushed current into
   loop_out no longer started the reference at tt (itrim 4.6 nA). The wake pull-down acted on
   the master and never reached the loop, the injection could not lift the cascode gate, and
   the sense tripped on the pull-down's own current. Fix: the four-nfet chain that was the
   wake pull-down now pulls the loop's pfet diode (vbp_loop), armed by the sense node as
   before. The PTAT copy carries the injected current too, so it drags the master down with it.

Injection into the cascode node
   The reference started, but the wake at ss_cold took 23.0 us (vbp 17.5 us). vbp_loop slewed
   on about 100 nA, the sense released before the loop was up, and the CTAT follower's gate
   charged on 15 nA. Fix: the pull on vbp_loop above.

CTAT sense device at a higher current density
   A sense nfet of w = 4 um, l = 1 um on two bias fingers fell by only 1.03 mV/K. It gave
   +8.5% at 94 segments and +5.3% at 70, and would have needed I_C / I_P near 2. Fix: four such
   devices on one 14 nA bias, deeper in weak inversion, at -1.21 mV/K.

CTAT loop with no compensation
   The sense nfet and the follower form a loop with about 40 dB of gain. With no added
   capacitance its phase margin was 22 degrees at a 3.9 MHz crossover. Fix: a 70 fF nfet
   moscap on the follower's gate, which gives 78 to 80 degrees at 0.55 to 0.66 MHz (ctatloop).

Trim units for a 0.21 LSB step
   Units of 24 um2 (w = 2 um) and 18 um2 (w = 1.5 um), with the master's fingers widened alike,
   gave a code 31 to 32 step sigma of 0.210 and 0.172 LSB on the schematic (30 samples at tt,
   against 0.297 for 12 um2), but a wake of 15.9 and 15.8 us at ss_cold against the 15 us
   target, and a stronger pull-down did not help (16.1 us). The wider units also lose most of
   their temperature gain on the master (9.9% at w = 1 um, 3.9% at 1.5 um, 1.6% at 2 um from
   0 C to 70 C), which moved the output drift by -6 and -8 points. The 12 um2 unit is kept.

Code 31 to 32 step missed on the extracted core
   With 12 um2 units the CI run of the third cut read a step sigma of 0.257 LSB on the merged
   extraction against 0.25 (0.210 on a schematic draw of the same seeds). Fix: units of
   w = 1.15 um, l = 13.8 um (15.9 um2), at the same W/L, which read 0.163 LSB on the extraction
   with a wake of 15.0 us at ss_cold.

Longer trim units at the same W/L
   The 15.9 um2 units carry 16% less current than the 12 um2 ones at the same W/L, which took
   the untrimmed frequency at tt from 2.06 to 1.74 MHz and the ff, 1.98 V, 70 C, high-passives
   crossing to 1.15 MHz, out of reach at code 63. Fix: the master diode has 18 fingers instead
   of 30 and the base 26 units instead of 38, set from the trim bench at the corners and the
   six crossings (T5 of the design review).

Fourth cut, first attempt: trim units of w = 1 um
   A base of 34 units of w = 1 um, l = 12.6 um under a 20-finger master was meant to lower the
   unit current by 14%, but the unit current stayed at 5.49 nA at tt. At w = 1 um the unit
   falls in another model bin with a lower threshold, so it carries 18% more current than its
   W/L gives and sits deeper in weak inversion. The code 31 to 32 step sigma rose to 0.259 LSB
   on the schematic (30 samples at tt, limit 0.25), against 0.205 for the third cut's units on
   the same kind of draw. The worst calibrated error read 2.22% and the core 21,826 um2. The
   wake, drift and quiescent benches were not run on it. Fix: units stay at w = 1.15 um.

Fourth cut, second attempt: the ring's bias devices moved the base
   Units of w = 1.15 um, l = 12.75 um under a 24-finger master, with the ring's bias devices
   and the reference's diode and copy made of series and parallel units, read a worst
   calibrated error of 1.96%, a step sigma of 0.172 LSB and an untrimmed sigma of 3.65% on the
   extracted blocks (30 samples at tt), and a core of 21,886 um2. The wake, drift and quiescent
   benches were not run on it. The trim bench at the corners
   and crossings then left code 0 only 12.1% below 2 MHz at ss, 1.62 V, 0 C, low passives,
   against 16% for 3 sigma and 5%, while code 63 had 21.9% in hand. The nine-unit diodes (three
   chains of three) conduct about 3.6% less than a single unit at the same gate voltage, so
   each single-unit copy carries 3.6% more than before, and the ring ran about 7.5% faster for
   the same input current. Fix: 26 master fingers and units of l = 12 um, which lower
   the unit current by another 2% and balance the two ends (third and fourth attempts).

Fourth cut, third attempt: the distribution mirror's input and ring copy enlarged
   With the input diode and the ring copy each made 16 fingers (eight chains of two), the
   untrimmed sigma fell to 2.49% and both end margins were near 16%. The wake at ss_cold rose
   to 16.53 us at code 0 (15.90 us with the third cut's distribution mirror), above the 16 us
   budget: the input and the ring copy doubled the gate area on itrim, whose tail settles on
   the input's gm at 125 nA. The block grew from 4,204 to 6,126 um2. The trimstep bench was
   not run on it; its core is the fourth attempt's. Reverted. The distribution mirror is the
   third cut's, and its ring copy stays the largest share of the spread (table in
   doc/design_review.rst).

Held bias, first attempt: pfet join switch and a proportional pull-down
   The bus vbp was cut from the master diode in sleep by a T of two pfets whose middle node a
   pfet-input follower held, and at a wake an error current above 90% of the master was
   mirrored 25 times onto the bus. With their well at VDDA the pfets barely conduct at a bus
   of 0.8 V, so the joined bus sat 84 mV from the master at tt. The pull-down's error node
   discharged too slowly, and the bus passed the master by 74 mV at a cold wake (595 nA at
   code 0, against 146 nA final). The follower's tail had no headroom at 1.62 V. Fix in the
   next attempt: nfet switches, an nfet-input follower, and a unity-gain amplifier from the
   master to the bus instead of the pull-down.

Held bias, second attempt: a charge timer and a bus amplifier
   The join waited for a master finger to charge a capacitor, and an amplifier drove the bus to
   the master while the bus carried under 90% of it. The reference's start-up drives the master
   past its final current by 2.6 times at tt, 10 times at ss_cold and 36 to 44 times at ff_hot
   for 2 to 4 us, which inflates the charge timer exactly where the master is slowest. The
   amplifier then acted on a held bus and the join closed on a master still moving: held wakes
   of 10.0 to 11.7 us and a peak of 1.14 times final at ss_cold, cold wakes of 14.5 to 16.8 us
   (schematic core, wake deck of two wakes, 2026-12-23). An injector of four l = 20 um nfets
   instead of l = 10 um left the overshoot at 4 times and broke the operating point at
   ss_cold. A cold path that ran the amplifier while the bus carried under a thirtieth (and
   then a hundredth) of the master from EN on took a held bus for a cold one at ff_hot, where
   the overshoot is 44 times: peak 1.46 after a 20 us sleep.

Held bias, third attempt: integration error on the held bus
   Every held wake came back 0.9 to 1.6 mV off the bus voltage that it had before sleep, 3% to
   5% of the current, so the held wake waited for the join. Copies that stopped conducting at
   the join (the comparator's and the follower's bias) moved the bus by their channel charge,
   and the amplifier's floating internal nodes charged the bus in sleep. Changed in that netlist:
   EN alone cuts the bus copies, the follower is always on, and the amplifier reaches the bus
   only through the inner switch. The remaining 0.94 mV at tt was two thirds integration error:
   reltol = 1e-4 and chgtol = 1e-17 in the wake deck left 0.27 mV (0.8%). With both fixes the
   held wake read 8.6, 10.8 and 7.3 us at tt, ss_cold and ff_hot, peaks of 1.01 to 1.03 and a
   drift of -1.3 mV over 100 ms at ff_hot (toward vss, through the inner nfet's junction), but
   the cold wake read 18.9, 18.7 and 22.6 us with peaks up to 1.15 (schematic core, wake bench,
   2026-12-23). With half that amplifier tail, still on its own switch to the bus, the held
   wake read 8.7, 10.3 and 9.8 us, the cold wake 16.6 to 19.5 us and the peaks 1.03 to 1.05.
   Not kept: the cold wake, which the specification's wake_time holds to 20 us,
   lies within 0.5 us of it on the schematic at ff_hot before any wiring, and the held wake
   misses 9 us at ss_cold. The cold wake is a chain of the timer (5 to 6 us, set by the
   start-up's overshoot), the amplifier's slew (1.5 to 4 us), the master diode's final approach
   after the join (about 3 us) and itrim with the loads (5 to 6 us). The reference with its
   sleep clamp stays as it was, and the held bias is listed as not built in signoff/pending.

Ring oscillator
---------------

Squarer keeper too strong
   An nfet keeper at l = 4 um, sized by its ratio to the stack alone, outdrove the two series
   pfets, so the squarer output stuck at 0.58 V and ring_clk never toggled. The first cut then
   had no keeper and let the node float for two stage delays. Fix: the keeper's pull-up and
   pull-down are copies of iring from the stage source units. At ss_cold the stack outdrives
   them more than 20 times over, and at ff_hot they carry over 10^4 times the off stack's
   leakage of 3 to 8 pA. The keeper adds about 2.3% to the ring's charge per cycle at tt.

Charge bench lost its first figure
   Vectors made with let belong to the plot of the transient that made them, so after the
   second transient the charge at code 0 was gone and the ratio failed. Fix: the code 0
   charge is carried over as a string variable.

Current sources inside the switches
   Sized for matching (pfet 2/2, nfet 1/2), the sources' own parasitics gave a 543 ns period at
   tt with no load added, too slow for 2 MHz. Small copies mismatched by 10 to 14% each. Fix:
   the sources sit at the rails with long l, which keeps their channel charge off the ring
   nodes.

Start from an initial condition
   With ``uic`` the supplies started at 0 V, and their step kicked the ring nodes to 2.8 V and
   erased the initial state, while the bias nodes at 0 V starved the ring for 0.3 us. Fix:
   ``.ic`` on the supplies, the bias nodes and the ring nodes.

Three-edge state at rail levels
   A pattern of 0011001 collapsed within 50 ns because two of its edges start two stages apart,
   so it was no fair test. Fix: the bench starts from a snapshot of the evenly spaced
   three-edge state.

Time step
   A maximum step of 5 ns read the ring frequency 0.4% low against 1 ns with reltol of 1e-4.
   The ring benches use 1 ns. The calibration decks kept 5 ns in both the sweep and the
   counted window, which read 0.62% below a 0.5 ns run at tt.

Time step of the counted window
   At tt, on the first cut, the counted window read 2.00564 MHz at 5 ns, 2.01489 at 2 ns,
   2.01596 at 1 ns, 2.01816 at 0.5 ns and 2.02532 at 0.25 ns. The figures walk with the step
   because the default reltol leaves a truncation error of its own. With reltol = 1e-5 the
   second cut's window at tt reads 2.02785 MHz at 1 ns, 2.02806 at 0.5 ns and 2.02810 at
   0.25 ns, and the default reltol at 1 ns reads 2.02821, within 0.01% of those. Fix: 1 ns in
   the counted windows and the ring sweep alike, which reads the ring within 0.1%.

Calibration windows too long for the crossings
   With the 1 ns step, the calibration bench's three 72 us windows ran past signoff's 20-minute
   allowance at four crossings on a loaded machine. Fix: the two drift windows at 0 C and 70 C
   count 16 cycles instead of 64, because they need a frequency and not a count, and the
   bench's allowance is 40 minutes.

Temperature drift
-----------------

Each attempt at temperature_drift (the ring frequency over 0 C to 70 C with the code held, at
the code that the model's search finds) is recorded here with the drift at each corner, the
output current's change at code 100000 (outtemp) and the ring's own change at a fixed 250 nA
(ringtemp), all from 0 C to 70 C at the corner's own process and supply.

Second cut, no attempt
   The beta multiplier's current rose +30.6%, +32.4% and +29.2% at tt, ss_cold and ff_hot,
   and the ring's own frequency moved -6.5%, +2.5% and -7.6%. Drift 21.7%, 34.2% and 18.0%.

Attempt 1: compensated current, second-cut ring
   A CTAT current (a weak-inversion gate-source voltage across 72 res_high_po segments) summed
   with the PTAT one on a master diode outside the loop. Output current +2.49%, +3.61% and
   +1.60%, ring as above. Drift 4.28%, 5.30% and 6.15% (calibration bench on the schematics,
   run outside CI). The ring's own coefficients spread over 10 points, and the compensated
   current keeps a spread of its own in the wrong direction for the ring (about 1.1 points
   higher at ss_cold and 0.9 lower at ff_hot than at tt, at any CTAT ratio), so no one ratio
   brings all three corners within 5%: the best would leave about 6% at two of them.

Attempt 2: ring narrowed, compensation retuned
   The ring's node load is now the gates of its own switches: pfet switches of l = 2.5 um and
   nfet_01v8_lvt switches of l = 0.5 um, with the gate loads removed. Its own change at
   250 nA became -5.25%, -1.53% and -5.33% (ringtemp). The loop resistor was shortened to 15
   segments and the CTAT resistor lengthened to 86, for I_C / I_P = 0.90 at tt (129 and 116 nA),
   which keeps the master current within 1% and moves the outputs to +3.79%, +4.12% and +3.54%
   (outtemp). With the trim array set again (15.9 um2 units, a base of 26, a master of 18
   fingers), the drift is 1.81%, 1.67% and 1.99% at tt, ss_cold and ff_hot (calibration bench,
   extracted core with schematic distribution and ring, signoff run of 2026-12-22). Met.

Drawn core
----------

Flat extraction too slow for CI
   Magic's flat extraction holds every drawn unit, switch strip and dummy (516 devices). With it
   every bench simulated the drawn core, and the CI run took 34.9 minutes with the crossings
   running beside it. Fix: the benches simulate the extraction with each group's parallel units
   merged into one kit device with mult and m, the tied-off dummies dropped and every wiring
   capacitor kept (66 transistors). The nominal figures agree with the flat extraction to four
   digits, and the CI run takes 7 to 8 minutes.

Planted fault lost once the core was drawn
   The fault startup_armed_in_sleep patched the schematic reference only. Once the benches
   simulated the extracted core it no longer moved sleep_current. Fix: the patch changes the
   schematic and the layout script alike and rebuilds the extraction, and then draws 569 nA in
   sleep at ff_hot.

Estimated wire capacitors refused by LVS
   suntrim_core kept its estimated wire capacitors on vbp and itrim, which LVS refuses as ideal
   elements. Fix: they are removed, since the extraction now carries the wiring.

Spare units refused by LVS
   A spare trim unit with its gate on vbp and its source and drain on vdda is not dropped by
   netgen, so the array has no spare units and its corner cells are empty. Dummies are fully
   tied off.

Drawn distribution mirror and ring
----------------------------------

Short gates too close to their neighbours' stubs
   The shared transistor strip placed the gate contact of an l = 0.15 um device (the ring-copy
   switch) with no poly pad under it, and its met1 stub 0.1 um from the source and drain
   stubs. Fix: a gate under 0.5 um gets a poly pad, and its source and drain stubs step 0.35 um
   outwards, in the shared primitives.

Tap contacts at the strip ends
   The first ring layout placed the licons of its tap strips 0.1 um from the strip ends, under
   Magic's 0.12 um enclosure. Fix: the cuts start 0.2 um in. Those taps were later replaced by
   li straps.

Poly neck over the diffusion
   A trial of the ring with side contacts on its 0.15 um gates ran the poly neck to the contact
   over the diffusion, and LVS read a 0.34 um wide device. Fix: the neck leaves from the gate's
   end cap, off the diffusion.

Metal notch at a jog
   The stop line of the preset column jogged beside a contact pad and left a met1 notch under
   the minimum spacing. Fix: the jog overlaps the pad.

Ring 22% slow on the first extraction
   The first drawn ring ran at 1.480 MHz at 250 nA at tt against 1.913 MHz with the estimated
   wire loads, because its nodes carried 2.3 to 8.4 fF. The switch gates are the only other
   load, so the wiring weighs heavily. Fix: li straps in place of the tap bands between the
   rows, 0.14 um met1 lines, a 0.8 um track pitch, narrow poly necks, the squarer beside
   stage 4 and a 1.3 um column pitch, which brought it to 1.633 MHz (nodes of 2.0 to 5.7 fF).
   The remaining 14% to 16% at every corner was taken back by shortening the pfet switches
   from 2.5 to 1.9 um, which gives 1.906, 2.201 and 1.549 MHz at tt, ss_cold and ff_hot
   against 1.913, 2.185 and 1.565 MHz before.

Trapezoidal ringing on the extracted outputs
   With the distribution mirror extracted, the ammeter currents of the wake deck alternated
   from one time step to the next by up to 0.8% at code 0 (tt), so the tail never held within
   half of the 1% band and the wake had no figure at tt. The extraction couples each output to
   the mirror's source nodes by about 5 fF. Fix: the wake deck integrates with the Gear method,
   which gives 12.6 us at tt and 15.1 us at ss_cold.

Ring bench options lost at each reset
   ``option reltol`` set once before the sweep was undone by the ``reset`` of every point, so
   the sweep ran at the default tolerances. Fix: the options are set after each ``reset``.

Ring frequency moved with the time step
   With the default chgtol of 10 fC, about a ring node's whole swing, the time step did not
   follow the node charge and the frequency moved by 0.3% with the step limit. Fix: the ring
   bench sets chgtol to 1e-16, and the figures then agree within 0.01% over step limits.

Measurement
-----------

Trapezoidal ringing in the output ammeters
   With the 1 pF load between the ammeter and the pfet diode, the current read through the
   ammeter moved by 2% from step to step while every node voltage stayed put, so the wake
   deck never settled. Fix: the 1 pF sits on the output pin and the ammeter reads the diode
   current alone.

Share script keyed on the trim unit's length
   scripts/shares.py first put a pfet on vbp into the master's group only at l = 6 or 13.8 um,
   the master's and the third cut's unit lengths, so with the fourth cut's 12 um units the
   master's share was run against a silent array (0.92%). Fix: every pfet on vbp of 6 um or
   longer belongs to the group, and the test has a unit of 12 um; the group reads 0.90%.
