Design review
=============

The plan was reviewed before any design work by reading and arithmetic, against the specification and its limits. Every finding below was fixed in the plan before the blocks were drawn up. A second reading of the plan added the cases S1 and S2, a reading of the first cut's netlists and waveforms added R1 to R9, a review of the revised plan added C1 to C5, a review of the second and third cuts added D1 to D6 and T1 to T5, the plan for drawing the distribution mirror and the ring added E4 and F1, and a review of the third cut's base and drift added E1 to E3 and F2. The status column gives the figures of the last ``signoff run signoff/suntrim.toml`` (or of the named make target) for the bench in the column before it. suntrim_core, suntrim_dist and suntrim_ring are drawn, so every bench that simulates them uses their extractions (Magic, capacitance only). The logic is simulated from its RTL, the wires between the three blocks are still estimated in the analog top, and the loop and refstate benches include the schematic reference directly.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - 1
     - The search kept the largest code with a count below 128, so it erred low only. At ff_hot one step is 1.2% to 1.4%, and a 0.25% model or settling error could read 124 counts, below the 1.94 MHz limit.
     - high
     - A count above the target clears the trial bit, and ring_mhz is taken from edge times, not from the count. The rule is now a count of 130 or more (C2).
     - calibration bench (ring_mhz, agree_pct, sweep_low_mhz, sweep_high_mhz) at all three corners; logic bench cases for counts of 129 and 130
     - Met: 2.014 MHz worst, agreement 0.21% at most. The model's sweep across one trim step and the window phase gives 1.973 to 2.031 MHz over the three corners (rows calibration_sweep_low and calibration_sweep_high).
   * - 2
     - The start-up device injected while vbn was low, and sleep clamps vbn low, so it drew 70 to 560 nA through sleep at ff_hot.
     - high
     - The injector and the wake pull-down pass through EN-gated devices and release once the mirror current passes about 1/12 of the diode current.
     - sleep deck at ff_hot (idd_na); refstate deck on the schematic reference (sleep_inject_na, start_inject_na); planted fault startup_armed_in_sleep
     - Met: 0.98 nA in sleep at ff_hot, with the injector at 6e-5 nA in sleep and 0.007 nA at most after start. The planted fault draws 1792 nA and fails sleep_current.
   * - 3
     - vbp fell about 1.0 V at ss_cold on 200 nA, so with 3 pF on vbp the wake took 22 to 27 us.
     - high
     - vbp carries 1.2 pF with the wire estimate, and an EN-armed pull-down of 1.0 to 1.8 uA acts until the reference conducts.
     - wake deck (settle_us, vbp_swing_v, vbp_settle_us) and startup deck with the 1 us ramp, at each corner
     - Met: wake 15.1 us at worst (ss_cold, code 0), start-up from a 1 us ramp 13.0 us at worst. vbp carries about 5 pF (C1).
   * - 4
     - The untrimmed frequency at the crossings asked 58 to 145 units against the 64 to 127 of the array.
     - high
     - Stage loads are thin-oxide gate capacitance, whose shift opposes the current's. B and the loads are set from the measured spread.
     - trim bench at the three corners; calibration bench at the crossings, outside CI
     - Met at the corners and crossings (R1 and the crossings table below): the searches end between codes 8 and 43.
   * - 5
     - EN falling during a search, with CLK stopped right after, left the ring running with the window gate open, and DONE could rise over a code 11% to 20% off.
     - high
     - EN low with DONE low resets the sequencer, counter, synchronisers, ring_run and ring_en asynchronously, released through a reset synchroniser.
     - logic bench: EN falling in every phase of the search with CLK stopped one cycle later, resumed in both orders
     - Met: 46 abandon cases end equal to an uninterrupted search; failures = 0.
   * - 6
     - A ring stopped mid-cycle kept three travelling edges, ran near 6 MHz and ended the search at code 000000.
     - medium
     - While ring_run is low every node is clamped to the alternating pattern, one stage having its input equal to its output. Stage 1 is a C-element that also blocks a second edge.
     - ringstart deck from a three-edge state with uic, at each corner (make ringstart)
     - Met in make ringstart: the single-edge period is reached after 0.34 us (tt), 0.80 us (ss_cold) and 0.32 us (ff_hot), against 2 us. The three-edge state also died without the C-element. A system run with a second search after DONE has not been run.
   * - 7
     - The ring was sized from f = I/(N C VDD), which ignores the overlap of the two switches and the running current.
     - medium
     - Stage capacitance is set from a ring bench at each corner and the model fits T = Q/I + t0.
     - trim bench (frequency against current) and ringsweep bench at each corner
     - The ring runs at 1.95 MHz from 250 nA at tt and 0 C with the gates of its own switches as the node load (ringtemp). The model fits the sweep within 0.49%.
   * - 8
     - The outputs sit about 0.51 V above ground at ss_cold, which a distribution mirror at gm/ID of 10 /V with its cascode cannot follow.
     - medium
     - Mirror devices at gm/ID near 19 /V with 32 um2 of gate. The cascodes are nfet_01v8_lvt devices on the mirror gate, which put the mirror drains near 0.1 V with no bias branch.
     - supply deck at each corner (change_pct, iout_low_v, cascode_margin_v)
     - Met: 1.77% at worst. At the crossings the outputs sit 0.48 V above ground with 0.39 V across the cascode at 1.62 V.
   * - 9
     - The quiescent table left out the trim units steered to the dump node.
     - low
     - Dump row added to the budget.
     - quiescent deck at tt at codes 0 and 63 (idd_ua); refstate deck (dump_na)
     - Met: 0.93 uA at both codes. The dump carries 270 nA at code 0 and 0.2 nA at code 63 (tt).
   * - S1
     - EN falling a few hundred picoseconds before the edge that raises DONE could reset the code to 100000, or partly, while DONE still rose, and sleep would keep that code.
     - high
     - EN low resets only the sequencer, counter, synchronisers and ring controls. The code is written on CLK only, loads 100000 when a search starts, and DONE rises one cycle after the last code write.
     - logic bench: EN falling 300 ps and 700 ns before the DONE edge, and a check that CODE equals the final code whenever DONE is high
     - Fixed: failures = 0.
   * - S2
     - Trim units of about 1 um2 give the code 31 to 32 step a sigma near 0.6 LSB, so about one part in 18 reverses there, and no bench applied mismatch to the units.
     - high
     - A fixed-seed mismatch run of the major code steps with its own rows. Units for a step sigma of 0.25 LSB need about 8 um2 each, which puts about 11 pF on vbp, so the unit, vbp capacitance, pull-down and wake must be budgeted again before layout.
     - trimstep deck, 30 fixed-seed samples at tt (major_step_lsb, min_step_lsb, worst_error_pct)
     - Met on the merged extraction (R2).

After the first cut
-------------------

The first cut's netlists, decks and logic were read as a designer reads them at a review, together with the start-up, wake, supply and search waveforms of its sign-off run, and its calibration bench was run once at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R1
     - The trim range ran out at a crossing. At ff, 1.98 V, 70 C with high passives the search ended at code 63 with 1.960 MHz, and two other crossings ended at codes 61 and 5.
     - high
     - A base of 38 units and a unit of 3.7 nA at tt (the second cut), set from the untrimmed frequency at every corner and crossing with 3 sigma of its own mismatch in hand at both ends.
     - ``make crossings`` outside CI; trim bench at the corners; untrimmed bench (30 samples at tt)
     - Met: the searches end between codes 7 and 44 at the crossings and at codes 20 to 25 at the corners. The untrimmed sigma is 4.9% of the mean.
   * - R2
     - The code 31 to 32 step had a sigma of 0.77 LSB, and 5 of 30 samples reversed a major step.
     - high
     - Trim units of 12 um2 (pfet_01v8, w = 1 um, l = 12 um), with the larger units that a smaller sigma needs ruled out by the wake (doc/failures.rst).
     - trimstep rows over every step where a bit group changes, and the model search on each sample's 64 levels
     - Met on the merged extraction: 0.200 LSB sigma, smallest step 0.51 LSB, worst calibrated error 2.30% (fourth cut, rows now at 0.21 LSB and 2.4%).
   * - R3
     - The rows taken after trim ran at code 100000 only, while the search ends anywhere in the array.
     - medium
     - Wake, supply and quiescent run at codes 0 and 63, which bound every code that the search finds, and print the worse.
     - wake, supply and quiescent decks
     - Met (figures in findings 3, 8 and 9).
   * - R4
     - supply_change was 3.5% at ss_cold against 4%, from the channel-length modulation of the l = 2.5 um trim units.
     - medium
     - Units of l = 12 um and reference fingers of l = 6 um. Target 2.5%.
     - supply deck at both codes
     - Met: 1.77% at worst, 1.83% at worst over the crossings.
   * - R5
     - The squarer is a dynamic C-element whose output floats for two stage delays, and the ring's charge per cycle over the trim range is not shown.
     - medium
     - A keeper on the squarer output whose pull-up and pull-down are copies of iring, and a bench that prints the charge per cycle at codes 0 and 63.
     - ringcharge deck at each corner; ``make ringstart``; the calibration and trim benches at the crossings
     - Done. The charge per cycle is 0.477 and 0.465 pC at codes 0 and 63 at tt, 0.374 and 0.404 pC at ss_cold and 0.616 and 0.574 pC at ff_hot, so the consumption follows the frequency within 10% over the trim range. ``make ringstart`` reaches the single-edge period in 0.34, 0.80 and 0.32 us at tt, ss_cold and ff_hot.
   * - R6
     - The loop bench instantiates the schematic reference, so its figure stays the schematic's once the core is drawn.
     - low
     - The title line of the loop deck and the README say that its loop is the schematic's.
     - loop deck
     - Done: -9.25 dB at worst, schematic reference.
   * - R7
     - The counted windows ran with a 5 ns maximum step, which reads the ring up to 0.6% low.
     - low
     - A 1 ns step in the counted window and the ring sweep (doc/failures.rst).
     - calibration bench
     - Done. At tt with reltol = 1e-5 the window reads 2.0279, 2.0281 and 2.0281 MHz at 1, 0.5 and 0.25 ns, and the bench's 1 ns run reads 2.0282 MHz, within 0.01% of them.
   * - R8
     - A 1 us supply ramp at ss_cold drives each output to about 1.6 uA, 8 times its final value, for about 1 us. No row limits it.
     - low
     - Reported in the datasheet.
     - startup deck (peak_na, stretch row startup_peak)
     - Done: from a 1 us ramp the highest output current is 1.79 uA at tt (6.4 times final), 1.58 uA at ss_cold (7.1 times) and 1.98 uA at ff_hot (5.3 times); the datasheet reports it.
   * - R9
     - Two empty scratch files were committed at the root.
     - low
     - Removed.
     - none needed
     - Done.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - C1
     - With units large enough for 0.25 LSB, vbp carries 7 to 9 pF, and a pull-down released at 10% of the final current leaves a wake of 21 to 29 us at ss_cold.
     - high
     - The pull-down is to stay armed until about 70% of the final current. The second cut keeps vbp near 5 pF with 12 um2 units and a reference pair of 30 fingers at l = 6 um (a sixth of the gate area of 64 units), and its sense releases the pull-down near the final current at ss_cold, so the release point was not moved. Units of 18 and 24 um2 missed the wake (doc/failures.rst).
     - wake deck at codes 0 and 63 and startup deck with the 1 us ramp, at each corner and crossing
     - Met: wake 15.1 us at worst, 16.3 us over the crossings; start-up 13.0 us, 13.4 us over the crossings.
   * - C2
     - With the lowest codes stepping near 2.6%, a count above 128 clearing the bit lets the result fall to 1.9397 MHz.
     - high
     - A count of 130 or more clears the trial bit, in the RTL, the model's search and the logic bench together.
     - logic bench cases for counts of 129 and 130; a test that runs the RTL search and the model's search on the same tables; trimstep's worst calibrated error
     - Met: logic bench failures = 0; the model and the RTL agree on every table; worst calibrated error 2.30%; the model's sweep over one step and the window phase stays within 1.979 to 2.031 MHz at the three corners.
   * - C3
     - A segmented array exchanges as many units at its 7 to 8 step as the binary array and carries twice the sigma there.
     - high
     - No segmented array. The binary array of the specification.
     - trimstep rows
     - Met (R2).
   * - C4
     - A 6% end margin covers under 2 sigma of the untrimmed frequency's own mismatch.
     - medium
     - End margins from a fixed-seed run of the untrimmed frequency. Larger ring bias devices at the same W/L made the spread worse (doc/failures.rst), so the range covers it instead.
     - untrimmed bench (30 samples at tt); ``make crossings``
     - Met: sigma 3.13% with the fourth cut (E1, F2). Code 0 lies 13.8% below 2 MHz at ss, 1.62 V, 0 C, low passives and code 63 19.2% above it at ff, 1.98 V, 70 C, high passives, so a part 16.0% fast or 16.1% slow still reaches 2 MHz, against 9.4% at 3 sigma.
   * - C5
     - Magic's flat extraction holds every drawn unit and dummy (516 devices), and the system bench's time follows the device count.
     - medium
     - Every bench simulates Magic's extraction with each group's parallel units merged into one kit device with ``mult`` and ``m`` and the tied-off dummies dropped, its wiring capacitance kept (``make extract``, scripts/merge_extracted.py, signoff's ``extracted`` key). The kit divides each mismatch draw by the root of ``mult``, so a merged group keeps the statistics of its summed current.
     - the whole CI run
     - Done. CI took 34.9 minutes on Magic's flat extraction (with other runs beside it) and 7.3 and 8.3 minutes in two runs on the merged one. With the third cut's reference ``make check`` takes 14 minutes on 8 cores (80 CPU minutes), and ``.ci/run`` on a fresh clone, with ``make calibrate`` beside it, 16.2 minutes (96 CPU minutes). With the track and load modes ``.ci/run`` took 54.4 minutes (348 CPU minutes) on a machine whose system bench takes 17 minutes at tt when run alone and 28 to 31 minutes beside the other runs. The track and trackmodel benches take about 100 of those CPU minutes. With the distribution mirror and the ring drawn, ``.ci/run`` took 54.8 minutes on a fresh clone (354 CPU minutes), with all four configurations ending SIGNOFF PASS, against 51.0 minutes (332 CPU minutes) before. The whole-circuit benches run about 10% slower on the extracted blocks (ringcharge at tt, side by side with the schematics: 381 against 345 s), and the KLU solver gave no gain there. The spec group took 48 minutes. With the fourth cut ``.ci/run`` took 33.3 minutes on a fresh clone with an empty HOME (201 CPU minutes), the spec group of suntrim.toml 27.2 minutes and its faults 3.2 minutes; a system run took up to 15.4 minutes and a track run up to 7.5 minutes. A second run on the next commit, with the same figures, took 30.7 minutes (183 CPU minutes). Both are over the 30 minute aim. The run is bound by CPU: its bench runs took about 180 CPU minutes on 8 cores, 145 of them in the system, track, calibration, ringsupply and trackmodel benches, while ``make calibrate`` ran the system bench once more beside it.

Review of the third cut
-----------------------

The second and third cuts of the reference were read again together with their sign-off runs (D1 to D6), and the plan of the third cut was checked by arithmetic (T1 to T5). D3 and T1 to T3 are closed by the track and load modes of the control logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - D1
     - On a fresh clone ``make calibrate``, the main command, stopped at once: the drawn core's merged extraction did not exist, because the target built only the virtual environment and the RTL. CI ran ``make check``, which extracts first, so it never met this.
     - high
     - ``make calibrate`` depends on ``extract``. ``.ci/run`` clones the repository into a temporary folder and runs ``make calibrate`` there beside ``make check``, and fails if it fails.
     - ``.ci/run``
     - Done: on a fresh clone ``make calibrate`` builds the extraction and ends at code 22 with 2.002 MHz at tt.
   * - D2
     - temperature_drift was 18% to 34% with no attempt recorded. The master current rose about 30% from 0 C to 70 C, and the ring's own change spread from -7.6% to +2.5% over the corners.
     - high
     - Third cut of the reference: a CTAT current summed with the PTAT one on a master diode outside the loop, and the ring's own spread narrowed (doc/failures.rst, attempts 1 and 2).
     - calibration bench (drift_pct), ringtemp and outtemp at each corner; ``make crossings``
     - Met: 1.84%, 1.86% and 1.91% at tt, ss_cold and ff_hot, and 1.10% to 1.97% over the crossings.
   * - D3
     - The calibrated frequency holds only where the search ran. With the code held the ring moved 22% to 34% over 0 C to 70 C (second cut) and 21% to 27% over the supply range, and a wake after such a change had no way back but RST_N and a whole 468 us search.
     - medium
     - TRACK and LOAD inputs. EN rising with DONE and TRACK high refreshes the held code by counted windows, one step a window, and LOAD at the release of RST_N takes CODE_IN with no search.
     - track bench at each corner, two steps on either side of the search's code; trackmodel bench; logic bench cases of both modes
     - Met: the track bench ends at 1.958 to 2.004 MHz at every corner, in two or three windows (171 to 245 us from EN to DONE). The model's tracks from every code end within 1.967 to 2.020 MHz over the three corners.
   * - D4
     - The outputs rose about 30% from 0 C to 70 C at a held code, and no figure of the datasheet said so.
     - low
     - outtemp bench and a curve of output current against temperature in the datasheet.
     - outtemp bench (stretch row output_temp_drift)
     - Done: +3.75%, +4.11% and +3.48% at tt, ss_cold and ff_hot, plotted in the datasheet.
   * - D5
     - trim_major_step_mismatch had little margin (0.207 to 0.269 LSB on different draws against 0.25), and with the third cut's reference the CI's draw read 0.257 LSB.
     - low
     - Units of w = 1.15 um, l = 13.8 um (15.9 um2) at the W/L of the old ones. 18 and 24 um2 units missed the wake (doc/failures.rst).
     - trimstep (30 samples at tt); wake deck at ss_cold
     - Met: 0.163 LSB, with a wake of 15.1 us at ss_cold, 0.1 us over the 15 us budget.
   * - D6
     - The drawn core was 82.0 by 180.5 um with the lower 40% of its box mostly empty.
     - low
     - The resistor banks sit beside the nfet rows, folded over three banks of matched segments with dummy ends.
     - core_area; DRC, LVS and extraction in signoff/suntrim_core.toml
     - Done: 116.2 by 165.9 um (19,269 um2, aspect 1.43) with the CTAT resistor and the larger units, under the 22,000 um2 budget. DRC, LVS and extraction pass.
   * - T1
     - A track of a fixed number of windows cannot follow a move of the supply: a search at 1.62 V followed by a wake at 1.98 V is 14 steps away at tt, and after 8 or 9 windows the ring would still be 7% slow with DONE high.
     - high
     - A track whose fourth window still reads outside 126 to 129 counts goes on as a full search from 100000. The model sets N = 4: a move over 0 C to 70 C at a held code (2.06% at worst) takes two steps of at least 1.5%, one window reads in the band, and one more covers a search code at the top of the band, where a track's window reads 130 and steps once more. Four windows (320 us) stay shorter than a search (468 us).
     - trackmodel bench at each corner (a search at one end of the supply and temperature ranges and a track at the other, both ways); tests/test_track_rtl.py (the RTL against the model's track)
     - Met: a move between 1.62 V, 0 C and 1.98 V, 70 C is 14 codes at tt and always falls back to a search, which ends within the search's own band. A move over 0 C to 70 C needs two or three windows. Every track, fall-backs included, ends at 1.963 to 2.031 MHz.
   * - T2
     - The outputs move by a step at every track window. With DONE high during a track, an EN edge at 60 us of a three-step track would leave a code 5% off with DONE high, and later hold wakes would keep it.
     - medium
     - DONE falls on the fourth CLK edge after EN rises and stays low for the whole track. It rises one cycle after the last code write. EN low during a track abandons it at once and leaves DONE low, so the next wake searches. wake_time is taken on hold wakes.
     - logic bench: EN falling in 38 phases of a track, CLK stopped one cycle later, both orders of EN and CLK coming back; planted fault logic_track_step_reversed
     - Met: failures = 0. The planted fault gives 43 failures.
   * - T3
     - With DONE high during a track, EN falling about 1 ns before the CLK edge that writes a step across a carry (011111 to 100000) could leave any mixture of the six bits with DONE high.
     - medium
     - Covered by T2: DONE is low over every code write of a track, and only FINISH raises it.
     - logic bench: EN falling 300 ps and 700 ns before a track's raise across the carry, with a continuous check that DONE is high only over a code that a finished track, search or load wrote
     - Met: failures = 0.
   * - T4
     - One CTAT current cannot bring every corner within 5% while the ring's own change spreads over 10 points, because the compensated current keeps a spread of its own.
     - medium
     - I_C / I_P of 0.90 at tt, and the ring's own spread narrowed by its switches. Quiescent and area budgets of 1.4 uA and 22,000 um2.
     - ringtemp, outtemp and calibration at each corner; quiescent; core_area
     - Met: the ring's own change is -4.27%, -0.05% and -4.41%, the outputs move +3.37%, +3.70% and +3.15%, the drift (span over 0, 35 and 70 C) is 1.16% to 2.52%. Quiescent 0.93 uA at tt, sleep 1.03 nA at ff_hot, ctat loop phase margin 75.9 degrees at worst (fourth cut).
   * - T5
     - Compensation takes the top end of the trim range: the ff, 1.98 V, 70 C, high-passives crossing needed code 57 to 63.
     - high
     - A base of 26 units and a master of 18 fingers (a unit of 5.49 nA at tt), set from the trim bench's untrimmed frequency at the three corners and six crossings with 3 sigma of the untrimmed bench at both ends.
     - ``make crossings``; trim bench; untrimmed bench (30 samples at tt)
     - Set again by the fourth cut (E1): a base of 34 units and a master of 26 fingers, on the three drawn blocks. Untrimmed 1.562 to 3.145 MHz over the crossings, searches ending at codes 6 to 49.

Review of the drawn blocks
--------------------------

The plan for drawing the distribution mirror and the ring was read against the core's layout script and the ring's node loads (E4 and F1). F1's second half, setting the trim array's base again on the three extracted blocks, is done by the fourth cut (E1).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - E4
     - The core's layout script was 785 lines with its drawing primitives mixed into its placement, and two more blocks were to be drawn.
     - low
     - layout/primitives.py holds the layers, contacts and vias, the horizontal transistor strip and the upright strip, the device row with one met2 track a net above it, the tap strip and the met3 spines with the port labels. Each block's script holds its placement alone (core 565 lines, distribution 105, ring 193).
     - DRC, LVS and extraction in signoff/suntrim_core.toml, suntrim_dist.toml and suntrim_ring.toml
     - Done: the core's GDS is polygon for polygon the same as before the move (19,269 um2), and all three configurations pass.
   * - F1
     - The ring's node loads were set with an estimated 1.5 fF of wire a node, about a sixth of a node's load, and a plain row of seven cells would make the return from stage 7 to stage 1 60 to 80 um long.
     - high
     - The stages are drawn as identical columns folded in the order 1, 7, 2, 6, 3, 5, 4, so that every stage reaches the next one across at most two columns, the return included. The drawn nodes carry 1.9 to 5.4 fF (n3, which also feeds the C-element and the squarer, is the longest at 27.9 um), and the ring ran 14% to 16% slower at 250 nA. The pfet switches were shortened from 2.5 to 1.9 um, which brings the frequency at 250 nA back within 1% at every corner.
     - ring bench (signoff/suntrim_ring.toml); ringsweep; calibration and system at each corner; ``make crossings``
     - Done for the layout: 1.906, 2.201 and 1.549 MHz at 250 nA at tt, ss_cold and ff_hot on the extracted ring, against 1.913, 2.185 and 1.565 MHz on the schematic with estimated wires. The searches find the same codes as before (22, 20 and 25). The fourth cut's nine-unit bias devices make the ring 7.5% faster at 250 nA (2.049, 2.349 and 1.668 MHz), and its base was set on the drawn blocks with them (E1).

Review of the fourth cut
------------------------

The third cut's base was read against the calibrated frequency under mismatch, the drift bench and the two searches (E1 to E3), and the plan to narrow the untrimmed spread was checked against the kit's mismatch coefficients (F2). The fourth cut was then set on the three extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - E1
     - The base of 26 units reopened C2. The lowest codes stepped 3.85%, so the search's band at code 0 was 1.941 to 2.031 MHz, and trim_calibration_under_mismatch read 2.90% on the CI's draw and 2.96% on another fixed-seed draw, against 3%.
     - high
     - The untrimmed spread narrowed first (F2), then a base of 34 units of w = 1.15 um, l = 12 um under a master of 26 fingers of w = 1 um, l = 6 um (4.29 nA a unit at tt), set from the trim bench's frequency at codes 0 and 63 at the three corners and six crossings, with 3 sigma of the untrimmed spread and 5% to spare at both ends. The current steps 2.86% from code 0 to 1 and 1.03% from code 62 to 63 (trim bench).
     - trimstep rows (30 samples at tt); untrimmed bench; trim bench at the corners and crossings; ``make crossings``
     - Met: trim_calibration_under_mismatch 2.30%, the code 31 to 32 step sigma 0.200 LSB, untrimmed sigma 3.13% (CI run of 2026-12-23, trimstep and untrimmed benches at tt on the extracted blocks). Code 0 lies 13.8% below 2 MHz at ss, 1.62 V, 0 C, low passives and code 63 19.2% above it at ff, 1.98 V, 70 C, high passives, so a part 16.0% fast or 16.1% slow still reaches 2 MHz, against 9.4% at 3 sigma (trim bench, nominal).
   * - E2
     - temperature_drift was taken from the two ends of the range. At sf, 1.62 V the ends differed by 0.14% while the ring moved 0.72% over 0 C to 70 C.
     - low
     - The calibration bench counts a short window at 0, 35 and 70 C with the code held and takes the span of the three frequencies over the calibrated frequency (model.drift_span_pct). It prints the three frequencies.
     - calibration bench; tests/test_model.py, a bowed curve whose ends are equal, both orders, and bad input
     - Done: 1.16%, 2.52% and 1.16% at tt, ss_cold and ff_hot. At ss_cold the ring rises 2.5% from 0 C to 35 C and 0.4% more to 70 C.
   * - E3
     - At ff_hot the RTL's search on the model's table ended at code 24 and the model's search at 25, with no note of why.
     - low
     - No fault. The calibration bench's model searches with every window at phase 0, while each window of the RTL starts where the running ring leaves it. A trial whose frequency lies less than one count below the clearing count (2.016 to 2.031 MHz) can be cleared by the RTL and kept by the model, or the other way. Both codes lie within the band that the step sweep bounds. The bench prints logic_code beside code.
     - calibration bench (code, logic_code); tests/test_search_rtl.py: the model's search with the RTL bench's window phases gives the RTL's code on every table, and a table with 129.6 counts at the first trial parts the two searches at phase 0 only
     - Done. In the fourth cut the codes are 24 and 24 at tt, 21 and 21 at ss_cold, and 27 and 26 at ff_hot, where the model's frequency at code 27 is 2.0244 MHz (129.6 counts) and the counted window on transistors read 130 edges.
   * - F2
     - The listed devices could not take the untrimmed sigma from 5.3% to 3%, and the ring's current sources, once enlarged fourfold at the same W/L, ran the ring near 4 MHz with an 8.5% sigma.
     - medium
     - Each group's share was measured by rerunning the untrimmed bench's 30 samples with the mismatch of every other device switched off (scripts/shares.py gives them mult = 1e12, which the kit's models use only to scale the mismatch draw). The two largest were enlarged as series and parallel units of their present size, so that the W/L stays that of one unit: the ring's three bias devices to nine units each (three chains of three), and the reference's diode and PTAT copy to four units each (two chains of two). The K pair was left as it was. Enlarging the distribution mirror's input and ring copy fourfold took the sigma to 2.49% but the wake at ss_cold to 16.5 us, and was reverted (doc/failures.rst).
     - untrimmed bench; scripts/shares.py (tests/test_shares.py); the table below
     - Met: sigma 3.13% against the 3.5% budget (4.91% before).

Each share is sigma over mean of the untrimmed frequency at code 100000 with mismatch on that group alone, over the untrimmed bench's 30 samples at tt (the CI's seeds), on the extracted core, distribution mirror and ring. The shares add in squares to about the whole. The second column is the third cut as drawn, the third the fourth cut, where the groups that had under 0.4% were not run again. The groups that are left are the distribution mirror's input and ring copy, whose enlargement cost the wake (F2), and the loop mirror, which sits in the core's mirror array beside the master.

.. list-table::
   :header-rows: 1

   * - Group
     - Third cut, %
     - Fourth cut, %
   * - All devices
     - 4.91
     - 3.13
   * - Ring's bias devices (iring diode, its vbn copy, vbn diode)
     - 3.75
     - 1.29
   * - Reference's nfet diode and PTAT copy
     - 2.30
     - 0.90
   * - Distribution mirror's input and ring copy
     - 2.05
     - 1.77
   * - Reference's pfet loop mirror
     - 1.33
     - 1.49
   * - Master diode against the trim array
     - 1.08
     - 0.90
   * - Ring's stage current copies
     - 0.66
     - 0.84
   * - Reference's K pair (ratio devices)
     - 0.22
     - 0.24
   * - CTAT branch
     - 0.21
     - 0.19
   * - Distribution mirror, other devices
     - 0.39
     - not run
   * - Ring, other devices
     - 0.25
     - not run
   * - Other core devices (start-up, switches, clamps)
     - 0.08
     - 0.10
   * - Reference cascodes, logic buffers
     - 0.08 each
     - not run

Review of the plan beyond the specification
-------------------------------------------

The plan to hold the bias through sleep was checked against the fourth cut's wake waveforms (G1 and H1 to H3), and the whole-circuit benches were read again for what their rows cannot see: the numerical settings of the decks and the constants that stand in for the search (G3 and G4). The held bias is not built yet. Its three schematic attempts are in doc/failures.rst, and the figures below come from the wake bench on the present circuit, whose bus is clamped to VDDA in sleep (``signoff sim`` at each corner on the extracted core and distribution mirror, 2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - G1
     - Every wake overshoots. The wake rebuilds vbp from VDDA, and the start-up's pull drives it past its final value, so the outputs peak at 2.96, 2.25 and 3.72 times their final current at tt, ss_cold and ff_hot (code 63 the worst) for 2 to 4 us, into the next stages at every burst. No gating row bounds the peak.
     - high
     - A held bias through sleep with a join by current comparison (architecture, "A held bias for a fast wake"). Attempted three times on the schematic (doc/failures.rst). The best attempt peaked at 1.03 to 1.05 times final.
     - wake bench: wake_peak, printed with its limit of 1.2 until the held bias is built
     - Open: 2.96 / 2.25 / 3.72 times. held_bias stands in signoff/pending.
   * - H1
     - A held wake cannot be faster than the next stage's 1 pF node and itrim. On the present circuit every wake is a cold one, 13.3, 16.0 and 12.0 us at tt, ss_cold and ff_hot (code 0 the worst), itrim settling in 8.5 / 10.6 / 7.8 us and the load nodes in 8.8 / 11.6 / 7.5 us.
     - high
     - The held wake's budget of 9 us. The best attempt read 8.7, 10.3 and 9.8 us on the schematic with tight integration tolerances. Its held bus came back within 0.3 mV (under 1%) once the copies on the bus were cut by EN alone and the integration error was taken out, and the held wake then waited only for itrim and the loads at tt and ff_hot, and for the join at ss_cold.
     - wake bench after sleeps of 20 us, 1 ms and 100 ms: held_wake, wake_itrim_settle and wake_load_settle
     - Open: 13.3 / 16.0 / 12.0 us against 9 us.
   * - H2
     - A floating bus sees gmin across every junction in ngspice, and a 100 ms sleep at the default step limit takes millions of points. The attempts also showed that the integration error at the default tolerances moves a held bus by 0.7 mV over a sleep and a wake, and that the bus drifts toward vss (-1.3 to -3.5 mV over 100 ms at ff_hot) once nfet switches put n+ junctions on it.
     - high
     - The wake deck lowers gmin to 1e-15 S, gives tran a 10 us maximum step, and holds the step under 100 ns through every wake with pacing sources that connect to nothing. The held bias needs reltol = 1e-4 and chgtol = 1e-17 in that deck, and a bus whose only n+ junction is the inner switch's.
     - wake bench: held_bus_droop (from 20 us after EN falls, once the cut drains have risen); a copy of the deck at a 10 ns step, whose cold and 20 us held wakes agree within 0.05 us
     - Open with the held bias. On the present circuit the bus sits at VDDA in sleep and droops by under 0.01 mV.
   * - H3
     - A cold bus joined only through the master diode slews on the master's 200 nA. The attempts showed a second limit: the reference's start-up drives the master to 2.6, 10 and 36 to 44 times its final current at tt, ss_cold and ff_hot, so nothing that compares with the master can act for 5 to 6 us, and a held bus can look cold in the meantime.
     - high
     - The cold wake's budget of 18 us, with the specification's 20 us on the slower wake. The best attempt's cold wake read 16.6 to 19.5 us on the schematic, too close to 20 us to draw. The next lever is a start-up that does not overshoot, so that the join can wait on a comparison instead of a timer.
     - wake bench: cold_wake, printed with its budget, and wake_time
     - Cold wake 13.2 / 15.9 / 12.0 us on the present circuit.
   * - G3
     - The decks that run the ring on the whole circuit (system, track, ringsupply and ringcharge) kept ngspice's default chgtol of 10 fC, about a ring node's whole swing, so their time step did not follow the ring's node charge. In a trial the ringsupply figure moved 2.4% when the step limit went from 1 ns to 10 ns. The ringsupply deck and the code 63 run of the ringcharge deck also lost their reltol of 1e-4 to the reset before each run.
     - medium
     - Every one of the four decks sets chgtol = 1e-16, the ring bench's, after each reset, because a reset brings back the defaults. ringsupply and ringcharge also keep reltol = 1e-4 in every run. The system and track decks keep the default reltol: 1e-4 there moved the search's frequency by 0.05% (2.0040 against 2.0029 MHz at tt) and doubled their run time.
     - ``signoff sim`` at tt of each deck and of a copy with its step limit and print step halved, on the current extracted blocks (table below)
     - Met: no figure moved by more than 0.04%. The on-chip search at tt ends at 2.003 MHz at code 23, against 1.993 MHz at the default chgtol. A system run takes 19 minutes at tt and a track run at both offsets 12 minutes, with four runs at once (15.4 and 7.5 minutes before), so their time-outs were raised to 90 and 60 minutes.
   * - G4
     - The track bench loads a code two steps from a constant that stands for the search's code at each corner (21, 23 and 27 at ss_cold, tt and ff_hot). A design change that moves the search's code leaves the constant behind, and the bench then runs another track while every row still passes.
     - medium
     - The deck writes its found code and the row's offset to track_code.txt. The post checks that they add up to the loaded code and prints found_error, the final code less the found code, and code_shift, the final code less the loaded one. The project row track_found_code holds found_error within one code either way, because the track's band (126 to 129 counts) and the search's clearing count of 130 can end one code apart.
     - track bench at each corner and both offsets (track_found_code); tests/test_post_track.py (tracks back to the found code from both sides, a track one code short, stale codes of both signs, a found code and offset that disagree with the load, a missing or garbled code file); a copy of the deck whose found code is two codes high
     - Met at tt, where ss_cold and ff_hot are left to the CI run: with the system deck's chgtol both tracks end at code 23 (found_error 0, three windows each). The copy with a found code of 25 at tt loads code 23, makes no step and meets track_frequency at 2.004 MHz, while track_found_code reads -2 codes and fails.

The step test of G3 ran each deck once at its own step limit and once at half of it, at tt with ``signoff sim`` on the merged extractions of the core and the distribution mirror and the ring's own extraction. The system and track figures are printed to five digits, so their changes are bounded by the last digit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Step limit, ns
     - At the step limit
     - At half of it
     - Change, %
   * - system
     - ring_mhz
     - 10
     - 2.0029 MHz
     - 2.0031 MHz
     - +0.01
   * - track, from code 21
     - ring_mhz
     - 10
     - 2.0029 MHz
     - 2.0030 MHz
     - +0.005
   * - track, from code 25
     - ring_mhz
     - 10
     - 2.0029 MHz
     - 2.0031 MHz
     - +0.01
   * - ringsupply
     - spread_pct
     - 1
     - 26.879%
     - 26.887%
     - +0.028
   * - ringcharge, code 0
     - charge_code0_pc
     - 1
     - 0.48257 pC
     - 0.48246 pC
     - -0.022
   * - ringcharge, code 63
     - charge_code63_pc
     - 1
     - 0.45980 pC
     - 0.45965 pC
     - -0.032

Crossings
---------

``make crossings`` ran once on 2026-12-23, outside CI, on the fourth cut and the three drawn blocks: the merged extractions of the core and the distribution mirror and Magic's extraction of the ring. Its loop runs failed on a device probe that still named the reference's single nfet diode, so the loop bench was run again at the six crossings once its deck read the two chains, and the table was made from both logs. Every row holds at every crossing, and temperature_drift, a stretch row, is within 5% at each of them. The untrimmed frequency is the trim bench's, at code 100000. The code is the one that the model's search finds, and the RTL code the one that the RTL finds on the model's table (E3).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Calibrated MHz
     - Code
     - RTL code
     - Model against transistors, %
     - Drift 0, 35, 70 C, %
     - Untrimmed MHz
     - Trim down, %
     - Trim up, %
     - Wake, us
     - Supply change, %
     - Start-up (1 us ramp), us
     - Loop, dB
     - Sleep, nA
   * - ss, 1.98 V, 0 C, high passives
     - 2.030
     - 37
     - 36
     - 0.26
     - 0.56
     - 1.876
     - 49.6
     - 50.1
     - 13.0
     - 1.77
     - 11.2
     - -8.93
     - 0.98
   * - ss, 1.98 V, 0 C, low passives
     - 2.036
     - 18
     - 17
     - 0.25
     - 0.43
     - 2.612
     - 50.0
     - 51.4
     - 10.6
     - 1.81
     - 8.9
     - -8.84
     - 0.98
   * - ff, 1.62 V, 70 C, low passives
     - 2.040
     - 12
     - 12
     - 0.76
     - 1.10
     - 2.945
     - 49.6
     - 50.2
     - 13.4
     - 1.49
     - 11.6
     - -8.85
     - 0.75
   * - ff, 1.62 V, 70 C, high passives
     - 2.035
     - 29
     - 29
     - 0.77
     - 1.27
     - 2.119
     - 49.3
     - 49.3
     - 16.4
     - 1.49
     - 14.5
     - -8.94
     - 0.75
   * - ss, 1.62 V, 0 C, low passives
     - 2.010
     - 6
     - 6
     - 0.29
     - 2.76
     - 3.145
     - 45.2
     - 38.9
     - 13.4
     - 1.81
     - 11.8
     - -8.82
     - 0.62
   * - ff, 1.98 V, 70 C, high passives
     - 2.006
     - 49
     - 49
     - 0.04
     - 1.51
     - 1.562
     - 50.4
     - 52.7
     - 14.9
     - 1.49
     - 13.2
     - -8.97
     - 1.03

The searches end between codes 6 and 49, against 7 and 44 with the third cut. The calibrated frequency is 2.006 to 2.040 MHz, and the drift over 0, 35 and 70 C with the code held is 0.43% to 2.76%. Code 63 reaches 19.2% above 2 MHz at the slowest crossing (ff, 1.98 V, 70 C, high passives) and code 0 13.8% below it at the fastest (ss, 1.62 V, 0 C, low passives), so a part 16.1% slow or 16.0% fast still reaches 2 MHz, against 9.4% at 3 sigma of the untrimmed spread (3.13%) and 5% to spare. The wake at ff, 1.62 V, 70 C, high passives is 16.4 us, against 20 us.

Model, noise and logic flow
---------------------------

scripts/model.py holds the equations that the calibration bench fits at each corner: the trim array I(code) = Iu (B + code) with each group's error, the ring period T = Q / I + t0, the count of the 64-cycle window with its phase, and the search with a count of 130 or more clearing the bit. The bench takes its parameters from the trim sweep and the ring sweep of the same corner (decks under benches/model, filled in with the corner's header and the extracted core). The model's search agrees with one counted window on transistors within 0.57%. The step sweep of finding 1 moves every code's frequency across one whole step above the code found, at 16 shared window phases and 32 fixed-seed draws of one phase per step, and ends between 1.979 and 2.031 MHz at the three corners.

The reference-noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The refnoise deck runs .noise on itrim and on iring at codes 32 and 26, and its post script weights the density by the sinc response of one 64 us window above 1/468 us. With the fourth cut's reference the count sigma is 0.030 to 0.032 counts, and a decision within one count of the threshold flips with a chance of 1.2% to 1.3%. With the third cut's single-device nfet diode and PTAT copy it was 0.040 to 0.043 counts, and those two carried 83% of the density at 1 kHz. The 101 res_high_po segments do make noise in the run: 4.7% of the density at 1 kHz and 9.4% at 100 kHz. The second cut's check of their share against 4kTR through the loop was not repeated. The estimate leaves out the ring's own jitter, clock jitter, mismatch and noise below 1 Hz.

The control logic goes through the stock OpenROAD flow for sky130hd (``make flow``, the flow bench) with the slow and fast Liberty corners and a 5% derate. With the track and load modes it gives a setup slack of 15.3 ns, a hold slack of 0.085 ns and no violation. The second circuit fault, trim_bit5_two_units_short, puts two bit 5 units on the base drain in the schematic and the layout script alike, so the 31 to 32 step falls by one unit, and trim_monotonic catches it at every corner.

Changes since the review
------------------------

The distribution mirror takes its cascode bias from nfet_01v8_lvt cascodes on the mirror gate instead of a scaled bias branch. In weak inversion a diode's gate voltage moves only about 47 mV for a fourfold change in current density, so no practical branch gives the 0.2 V that the stack needs. The change removes the 50 nA of the cascode bias budget and was checked against findings 3 and 8 by the wake and supply decks above.

The trim array steers each bit group with one switch pair whose width follows the group, and the reference's 96-unit devices are simulated as one kit device with ``mult`` and ``m``. Both are electrically the same as the units drawn one by one, and the quiescent deck gives the same figures to five digits. Every trim source unit stays its own instance, so the trimstep deck draws its mismatch unit by unit.

suntrim_trim has a vss port after vdda, which the plan's port list lacked. The block makes its own code complements and returns the dumped units to ground, and both need it.

EN low no longer sets the code to 100000, as case S1 requires. The code is loaded with 100000 when a search starts and by RST_N, so an abandoned search still restarts from 100000.

The second cut draws the reference pair as 30 fingers of w = 1 um, l = 6 um on each side instead of units of the trim array. A finger carries 2.12 trim units at tt (2.02 to 2.19 over the corners), so a trim unit carries about 1/64 of the reference current, and the pair puts a sixth of the gate area of 64 units on vbp. The base is 38 units, below the 42 to 48 of the plan, because the measured untrimmed spread (4.4% sigma at tt) and the crossings asked for a range of about 2.7 to 1.

The third cut sums a CTAT current with the PTAT copy on a master diode of 18 fingers outside the loop. The CTAT current is a weak-inversion gate-source voltage across 86 res_high_po segments, held by a follower, and it is biased from the loop diode so that it has no zero state of its own. The loop resistor is 15 segments. The trim array has a base of 26 units of 15.9 um2, and the base and the master's finger count were set from the untrimmed frequency at the corners and crossings (T5). The ring's node load is now the gate of its own switches.

suntrim_core lost its estimated wire capacitors once drawn, and every bench simulates its merged extraction. Device currents inside the core cannot be probed there, so the injector, pull-down and dump currents come from the refstate deck, which includes the schematic reference and trim array directly.

The planted fault startup_armed_in_sleep changes the schematic and the layout script alike, because the sleep bench simulates the extracted core.

The system bench runs the control logic in d_cosim as a Verilator model instead of Icarus, because the Icarus shim's two threads deadlocked in one whole-circuit run (doc/failures.rst). The logic bench and the model's reset-to-done run stay in Icarus.

The ring's squarer holds its output with a keeper whose pull-up and pull-down are copies of iring (R5). It moved the ring's frequency at 250 nA by 0.11%, so the node loads were kept. The on-chip search at tt now ends at code 25 (1.986 MHz) where it ended at code 26 before, because the window at code 26 reads exactly 130 edges.
