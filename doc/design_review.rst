Design review
=============

The plan was reviewed before any design work by reading and arithmetic, against the specification and its limits. Every finding below was fixed in the plan before the blocks were drawn up. A second reading of the plan added the cases S1 and S2, a reading of the first cut's netlists and waveforms added R1 to R9, and a review of the revised plan added C1 to C5. The status column gives the figures of the last ``signoff run signoff/suntrim.toml`` (or of the named make target) for the bench in the column before it. suntrim_core is drawn, so every bench that simulates it uses its extraction (Magic, capacitance only). The distribution mirror, the ring and the logic are schematics, and the loop and refstate benches include the schematic reference directly.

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
     - A count above 128 clears the trial bit, centring the result between 2 MHz less one step and 2.016 MHz. ring_mhz is taken from edge times, not from the count.
     - calibration bench (ring_mhz, agree_pct) at all three corners; logic bench cases for counts of 128 and 129; the model sweep across one trim step belongs to the full model
     - Met at tt: 2.006 MHz, agreement 0.26%. The model sweep is pending with the full model.
   * - 2
     - The start-up device injected while vbn was low, and sleep clamps vbn low, so it drew 70 to 560 nA through sleep at ff_hot.
     - high
     - The injector and the wake pull-down pass through EN-gated devices and release once the mirror current passes about 1/12 of the diode current.
     - sleep deck at ff_hot (sleep_inject_na, idd_na); startup deck (start_inject_na); planted fault startup_armed_in_sleep
     - Met: 1.4 nA in sleep at ff_hot with the injector at 7e-8 nA; 0.008 nA after start at ss_cold. The planted fault draws 570 nA and fails sleep_current.
   * - 3
     - vbp fell about 1.0 V at ss_cold on 200 nA, so with 3 pF on vbp the wake took 22 to 27 us.
     - high
     - vbp carries 1.2 pF with the wire estimate, and an EN-armed pull-down of 1.0 to 1.8 uA acts until the reference conducts.
     - wake deck (settle_us, vbp_swing_v, vbp_settle_us) and startup deck with the 1 us ramp, at each corner
     - Met: wake 4.8 us at ss_cold with a vbp swing of 0.83 V reached in 2.3 us; start-up from a 1 us ramp 4.0 us at ss_cold.
   * - 4
     - The untrimmed frequency at the crossings asked 58 to 145 units against the 64 to 127 of the array.
     - high
     - Stage loads are thin-oxide gate capacitance, whose shift opposes the current's. B and the loads are set from the measured spread.
     - trim bench at the three corners; calibration bench at the crossings, outside CI
     - At the three corners the untrimmed frequency needs codes inside the array (trim range above 36% each way at ff_hot). At the crossings the ring alone moves -10% and +12% at a fixed current and the reference gives 211 and 314 nA (the ringsweep and loop decks run once with plain ngspice outside CI). The calibration run at the crossings is pending.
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
     - Met in make ringstart: the single-edge period is reached after 0.41 us (tt), 0.83 us (ss_cold) and 0.49 us (ff_hot), against 2 us. The three-edge state also died without the C-element. A system run with a second search after DONE has not been run.
   * - 7
     - The ring was sized from f = I/(N C VDD), which ignores the overlap of the two switches and the running current.
     - medium
     - Stage capacitance is set from a ring bench at each corner and the model fits T = Q/I + t0.
     - trim bench (frequency against current) and ringsweep bench at each corner
     - The ring needs about 10.5 fF a stage for 2.0 MHz at 250 nA at tt and draws 0.88 uA running. The model fits the sweep within 0.8%.
   * - 8
     - The outputs sit about 0.51 V above ground at ss_cold, which a distribution mirror at gm/ID of 10 /V with its cascode cannot follow.
     - medium
     - Mirror devices at gm/ID near 19 /V with 32 um2 of gate. The cascodes are nfet_01v8_lvt devices on the mirror gate, which put the mirror drains near 0.1 V with no bias branch.
     - supply deck at each corner (change_pct, iout_low_v, cascode_margin_v)
     - Met: 3.5% at ss_cold, with V(IOUT) 0.53 V and 0.44 V across the cascode at 1.62 V.
   * - 9
     - The quiescent table left out the trim units steered to the dump node.
     - low
     - Dump row added to the budget.
     - quiescent deck at tt (dump_na, idd_ua)
     - Met: 0.83 uA in all with 81 nA dumped at code 100000.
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
     - trimstep deck, 30 fixed-seed samples at tt (major_step_lsb, min_step_lsb)
     - Open and pending: 0.77 LSB sigma, and 5 of 30 samples reverse a major step.

Changes since the review
------------------------

The distribution mirror takes its cascode bias from nfet_01v8_lvt cascodes on the mirror gate instead of a scaled bias branch. In weak inversion a diode's gate voltage moves only about 47 mV for a fourfold change in current density, so no practical branch gives the 0.2 V that the stack needs. The change removes the 50 nA of the cascode bias budget and was checked against findings 3 and 8 by the wake and supply decks above.

The trim array steers each bit group with one switch pair whose width follows the group, and the reference's 96-unit devices are simulated as one kit device with ``mult`` and ``m``. Both are electrically the same as the units drawn one by one, and the quiescent deck gives the same figures to five digits. Every trim source unit stays its own instance, so the trimstep deck draws its mismatch unit by unit.

suntrim_trim has a vss port after vdda, which the plan's port list lacked. The block makes its own code complements and returns the dumped units to ground, and both need it.

EN low no longer sets the code to 100000, as case S1 requires. The code is loaded with 100000 when a search starts and by RST_N, so an abandoned search still restarts from 100000.
