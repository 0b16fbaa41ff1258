Suntrim datasheet
=================

Suntrim is a self-calibrating nanoamp bias core in SKY130 for the switched-capacitor converter of a wearable patch. A beta-multiplier reference on res_high_po and a CTAT current, a gate-source voltage across res_high_po, sum into a master current that the outputs follow nearly flat over temperature. A six-bit binary-weighted pfet mirror trims it, and a cascoded nfet mirror delivers four copies of the trimmed current at IOUT0 to IOUT3. A current-controlled ring oscillator, a replica of the converter's pulse generator, runs from a fifth copy. After reset the control logic counts the ring against a 1 MHz clock and searches for the code at which the ring runs at 2 MHz. The code is then held in an always-on register while the analog core sleeps, so the converter's bias follows the process corner of its own pulse generator.

Every figure in this datasheet comes from the sign-off run of 2026-12-23 on a fresh clone (``signoff run signoff/suntrim.toml`` in CI, the run that ``make check`` makes), unless the text names another run. The tables and the first four plots are made from that run's output by ``make datasheet`` (scripts/datasheet.py), and CI makes them again into ``build/datasheet``. The three analog blocks are drawn, and "extracted" means Magic's extraction of each (capacitance only), the core's and the distribution mirror's with each group's parallel fingers merged (``make extract``). The wires between the blocks are still estimated in the analog top, the logic is simulated from its RTL, and the reference's loop and start-up devices are probed on the schematic reference.

Function
--------

With EN and RST_N high, the search starts at code 100000 and decides one bit per step from the top. Each step sets the trial bit, waits 8 clock cycles for the currents to settle, and counts rising ring_clk edges for 64 cycles, against the 128 edges of a 2 MHz ring. A count of 130 or more means that the ring is too fast, and the trial bit is cleared. After the sixth step DONE rises, the ring stops and the code holds.

EN low turns every analog branch off and keeps CODE and DONE. EN high again brings the outputs back at the held code with no new search. EN low during a search abandons it at once, and EN high restarts it from code 100000. RST_N low clears DONE and loads code 100000.

Modes
-----

With the code held, the ring follows temperature and supply. Two modes let the converter's controller refresh or restore the code without a whole search from reset.

.. list-table::
   :header-rows: 1
   :widths: 12 26 46 16

   * - Mode
     - Entered by
     - What the logic does
     - DONE
   * - search
     - RST_N released with LOAD low, EN high
     - the successive-approximation search from code 100000
     - low until the sixth step ends
   * - load
     - RST_N released with LOAD high
     - CODE takes CODE_IN on the first CLK edge after the release has passed its synchroniser, and the ring does not run
     - rises with the code
   * - hold
     - EN rises with DONE high and TRACK low
     - the outputs return at the held code
     - stays high
   * - track
     - EN rises with DONE high and TRACK high
     - the held code is refreshed by counted windows, one step a window
     - low until the track or its search ends

A track wakes the core and starts the ring at the held code, as a search does. Each window settles for 8 CLK cycles and counts ring_clk edges for 64. A count of 130 or more lowers the code by one, 125 or less raises it by one, and a count of 126 to 129 (1.969 to 2.031 MHz) ends the track. The code stops at 0 and at 63. A track whose fourth window still lies outside the band goes on as a full search from code 100000 with the ring running, so a large move of temperature or supply costs four windows more than a search and never leaves DONE high on a code outside the band. DONE rises one CLK cycle after the last code write, and the ring stops with it.

DONE falls on the fourth CLK edge after EN rises, so the controller reads DONE no earlier than 5 us after it raises EN with TRACK. TRACK must be stable from before EN rises until DONE has fallen. EN low during a track abandons it at once and leaves DONE low, so the next wake runs a search. LOAD and CODE_IN are read only on the first CLK edge after RST_N's release, so a change on CODE_IN never reaches a running search. With EN high during a load, the outputs follow the loaded code as soon as it is written.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - analog core, 1.62 to 1.98 V
   * - VDD
     - supply
     - always-on logic and code register, same range, tied to VDDA at the chip level
   * - VSS
     - ground
     - common ground
   * - EN
     - input
     - high turns the analog core on; low turns every analog branch off and holds CODE and DONE
   * - RST_N
     - input
     - low clears DONE and sets CODE to 100000; a search starts once RST_N and EN are both high
   * - CLK
     - input
     - 1 MHz clock of the search
   * - IOUT0 to IOUT3
     - output
     - trimmed bias current, sunk from the next stage's pfet diode input
   * - DONE
     - output
     - high once a search has finished, held through sleep until the next reset
   * - CODE[5:0]
     - output
     - trim code from the always-on register
   * - TRACK
     - input
     - high at an EN rise with DONE high: the held code is refreshed by counted windows (see Modes); low: the held code is kept
   * - LOAD
     - input
     - high at the release of RST_N: CODE takes CODE_IN and DONE rises with no search
   * - CODE_IN[5:0]
     - input
     - code to load, read on the first CLK edge after the release of RST_N only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Corners simulated
   * - VDDA, VDD
     - 1.62 to 1.98 V
     - 1.8 V (tt), 1.62 V (ss_cold), 1.98 V (ff_hot); the supply benches sweep the whole range at each corner
   * - Temperature
     - 0 to 70 C
     - 27 C (tt), 0 C (ss_cold), 70 C (ff_hot)
   * - Process
     - sky130A
     - tt; ss with high passives; ff with low passives
   * - CLK
     - 1 MHz
     - driven through 1 kohm and a sky130_fd_sc_hd__buf_2 with 2 ns edges
   * - Output load
     - pfet_01v8 diode, W = 2 um, L = 2 um, with 1 pF
     - every bench

Electrical characteristics
--------------------------

Each row is a row of the specification or of the project's own configuration, with its worst figure over the corners that the row names (its range in parentheses), the corner of the worst, and the netlist or model behind it. Rows with samples are fixed-seed mismatch runs of 30 samples at tt.

.. include:: characteristics.inc

Reported figures
----------------

These rows set no limit, except temperature_drift, a stretch row of the specification (see Temperature).

.. include:: reported.inc

The on-chip search found codes 23, 21 and 27 at tt, ss_cold and ff_hot, with the ring at 1.993, 2.006 and 2.008 MHz. The model's search on the block benches found 24, 21 and 27. At tt the model puts code 24 at 2.0285 MHz, 0.2 edges below the clearing count, while a counted window on transistors at code 24 reads 131 edges, so the on-chip search clears that bit.

Temperature
-----------

The weak-inversion beta multiplier gives a PTAT current near n UT ln K / R, which rises about 20% from 0 C to 70 C. A CTAT current, the gate-source voltage of a weak-inversion nfet across 86 res_high_po segments, falls about 25% over the same range, and both sum on the master diode that the trim array mirrors, with I_C / I_P = 0.92 at tt (116 and 126 nA). The CTAT branch is biased from the reference's loop diode, so it has no zero state of its own, and its follower loop has a phase margin of 75.9 degrees at worst (ctatloop bench). The trim units gain about 5% on the master over the range and the ring alone loses about 5%, so the outputs are set to rise about 4%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - From 0 C to 70 C, code held
     - tt
     - ss_cold
     - ff_hot
   * - Output current at code 100000 (outtemp)
     - +3.37%
     - +3.70%
     - +3.15%
   * - Ring alone at 250 nA (ringtemp, extracted distribution and ring)
     - -4.27%
     - -0.05%
     - -4.41%
   * - Ring at the code found, span over 0, 35 and 70 C (calibration, temperature_drift)
     - 1.16%
     - 2.52%
     - 1.16%

The drift row holds within 5% at every corner, and at 0.43% to 2.76% over the six crossings (``make crossings``). It is the span of the ring's frequency at 0, 35 and 70 C over the calibrated frequency, so a curve that bows between the ends counts in full. Each corner keeps its own supply and passives over the sweep. The drift over the supply range is much larger (see Supply), so the calibrated frequency holds only near the supply at which the search ran.

.. figure:: temperature_curve.png

   IOUT0 against temperature at code 100000 with EN high and the ring off, at the three corners (outtemp bench, extracted core and distribution).

In the third cut the compensation cost 0.11 uA of quiescent current (1.01 uA at tt against 0.90 uA in the second cut's sign-off run, whose reference was uncompensated) and 4,480 um2 of drawn area (19,269 um2 against 14,790 um2), most of it in the 86 CTAT segments and in larger trim units. With the fourth cut's smaller units the quiescent current is 0.93 uA at tt, and the core is 21,584 um2.

Timing of a search
------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Phase
     - CLK cycles
     - Time at 1 MHz
   * - RST_N release through its synchroniser
     - 2
     - 2 us
   * - reference and ring start, ring preset
     - 22
     - 22 us
   * - each of six steps: settle, count, read
     - 8 + 64 + 2
     - 74 us
   * - reset release to DONE
     - 468
     - 468 us

The system bench measured 467.3 us from the RST_N release to DONE at every corner, and the logic bench with the model's ring gave 468 cycles.

.. figure:: search_trace.png

   Trial code against time from the RST_N release, whole circuit at tt (system bench, extracted core, distribution and ring, logic in d_cosim). The search ends at code 23.

Timing of a track and a load
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Phase
     - CLK cycles
     - Time at 1 MHz
   * - EN rise through its synchroniser, DONE falls
     - 4
     - 4 us
   * - reference and ring start, ring preset
     - 20
     - 20 us
   * - each window: settle, count, read
     - 8 + 64 + 2
     - 74 us
   * - EN rise to DONE, track of k windows
     - 24 + 74 k
     - 98, 172, 246 or 320 us
   * - EN rise to DONE, four windows and the fall-back search
     - 24 + 74 x 10
     - 764 us
   * - RST_N release to DONE, load
     - 3
     - 3 us

The track bench loads a code two steps below and two steps above the one that the search finds at each corner, then wakes with TRACK. The tracks end in two or three windows, 171.3 or 245.3 us after EN rises, with the ring at 1.972 to 2.007 MHz. A track from below can end one code short of the search's code, because a count of 126 already lies in the band. The model's tracks from every code, after a move over 0 to 70 C and after a move between the two ends of the supply and temperature ranges, end within 1.956 to 2.031 MHz at the three corners (trackmodel bench). A move over 0 to 70 C takes two or three windows, and a move across the supply range always falls back to a search.

.. figure:: track_trace.png

   CODE against time from EN rising for tracks from codes 21 and 25 at tt (track bench, extracted core, distribution and ring, logic in d_cosim). The dashed lines mark DONE.

Trim
----

The trim array is a base of 34 units and 2^k units for bit k, each unit a pfet_01v8 of W = 1.15 um, L = 12 um (13.8 um2), mirrored from a master diode of 26 fingers of W = 1 um, L = 6 um. The calibration bench fits the trim sweep of the extracted core to I(code) = Iu (B + code) with each group's error. It gives Iu = 4.29, 3.85 and 4.90 nA and B = 34.03 at tt, ss_cold and ff_hot, with every group within 0.009% of its weight and the fit within 0.001% of the swept currents. The current steps 2.86% from code 0 to code 1 and 1.03% from code 62 to code 63 (trim bench). The ring's period fits T = Q / I + t0 within 1.27%. The trim range is 46.0% below and 40.8% above the untrimmed frequency at ss_cold, and more at the other corners.

The base, the unit and the master's finger count were set on the three extracted blocks from the trim bench's frequency at codes 0 and 63 at the three corners and the six crossings. Code 0 lies 13.8% below 2 MHz at the fastest crossing (ss, 1.62 V, 0 C, low passives) and code 63 19.2% above it at the slowest (ff, 1.98 V, 70 C, high passives), so a part 16.0% fast or 16.1% slow still reaches 2 MHz. The untrimmed frequency has a sigma of 3.13% at tt (untrimmed bench), so both ends keep 3 sigma and 6.6% more. Over the whole range of untrimmed frequencies the model's search on each mismatch sample's 64 levels ends at worst 2.30% from 2 MHz (trimstep bench), 0.70 points inside the specification's 3%, and the code 31 to 32 step has a sigma of 0.200 LSB.

.. figure:: trim_curve.png

   Ring frequency against code at the three corners (trim bench: the model's ring fit on the extracted core's current at every code).

The calibrated frequency is bounded by the model's step sweep (finding 1 of the design review). At each corner every code's frequency is moved across one whole trim step above the code found, in 48 points, and the search runs at 16 window phases shared by every step and 32 fixed-seed draws of one phase per step. The lowest and highest results are 1.979 and 2.031 MHz. The noise of a window acts on a decision as a change of phase does, so the sweep covers it too.

Output current and wake
-----------------------

IOUT0 to IOUT3 each carry a 1:1 copy of the trimmed current. At the code found it is 249, 212 and 299 nA at tt, ss_cold and ff_hot (calibration bench, Iu (B + code)), because the search sets the current that brings the ring to 2 MHz. Codes 0 and 63 bound it: 146 and 417 nA at tt (quiescent bench).

.. figure:: wake_ss_cold.png

   The outputs and vbp after EN rises at codes 0 and 63, ss_cold, for the cold wake (vbp at VDDA) and for the wake after a sleep of 100 ms (wake bench, extracted core and distribution, ``signoff sim`` of 2026-12-23). vbp is clamped to VDDA in sleep, so the two wakes are alike.

In sleep vbp is clamped to VDDA, and every wake rebuilds it from the rail. The wake bench wakes the core four times with the code held: cold (vbp set to VDDA), then after sleeps of 20 us, 1 ms and 100 ms. The outputs are within 1% of final within 13.3, 16.0 and 12.0 us at tt, ss_cold and ff_hot, code 0 the slowest, against the specification's 20 us. The start-up's pull on vbp overshoots, so the outputs peak at 2.96, 2.25 and 3.72 times their final current, code 63 the highest, for 2 to 4 us. itrim settles within 8.5, 10.6 and 7.8 us and the output nodes within 8.8, 11.6 and 7.5 us. A held bias, which would wake within 9 us with no peak above 1.2 times final, is not built yet (signoff/pending, doc/failures.rst).

A fast supply ramp overshoots the outputs (finding R8 of the design review). From a 1 us ramp the highest output current is 1.81 uA at tt (6.4 times its final value), 1.59 uA at ss_cold (6.3 times) and 2.00 uA at ff_hot (6.1 times), and the outputs settle within 1% in 14.0 us at worst. From a 10 ms ramp they do not overshoot. A next stage that must not see this peak can be held off until DONE.

Supply
------

The output current changes by 1.77% at worst over 1.62 to 1.98 V with the code held (supply bench, worse of codes 0 and 63). The ring itself is much more sensitive to the supply, because both switches of a stage conduct between the two starving points: with the code held at 100000 its frequency spans 23% to 29% of its 1.8 V value over the same range. The calibrated frequency therefore holds only at the supply at which the search ran.

.. figure:: supply_curve.png

   Left: mean output current against VDDA at codes 0 and 63 (supply bench). Right: ring frequency against VDDA with the code held at 100000 (ringsupply bench). Both at the three corners, extracted core, distribution and ring.

Ring charge per cycle
---------------------

The ring's supply charge per cycle is printed by the ringcharge bench with the ring on its own supply. It is 0.482 and 0.460 pC at codes 0 and 63 at tt, 0.378 and 0.394 pC at ss_cold, and 0.629 and 0.572 pC at ff_hot, so the ring's consumption follows its frequency within 10% over the trim range.

Sleep and retention
-------------------

With EN low the analog core draws 1.03 nA at ff_hot (sleep bench), and the start-up injector carries 6e-5 nA (refstate bench, schematic reference). The seven sky130_fd_sc_hd__dfrtp_1 registers that hold CODE and DONE leak 0.94 nA at ff_hot (sleep bench, the kit's cell netlists). The quiescent current with EN high and the ring off is 0.93 uA at tt and 1.08 uA at ff_hot, the same at codes 0 and 63.

Reference noise (estimate from .noise)
--------------------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of a search is an estimate from .noise at a held code (refnoise bench, extracted core into the extracted distribution). The noise current of itrim, weighted by the sinc response of one 64 us window from 1/468 us upwards, is 0.022% to 0.024% rms of the current, a count sigma of 0.030 to 0.032 counts. A decision whose noiseless count lies within one count of the threshold flips with a chance of 1.21% to 1.29%, and 7.0% to 7.5% if all six decisions lie there. Noise below 1/468 us is 0.026% to 0.028% rms and acts as an offset of the whole search. The copy that feeds the ring (iring) carries 1.34 times the noise of itrim: 0.042 counts at tt.

The core's transistors carry 95% of the density at 1 kHz and 91% at 100 kHz (tt, code 26), and no single device more than 12.5%. In the third cut, whose reference's nfet diode and PTAT copy were single devices, those two carried 59% and 24% at 1 kHz and the count sigma was 0.040 to 0.043 counts. The fourth cut makes each of them four units, which quarters their flicker noise power. The second cut's uncompensated reference, with no PTAT copy, gave 0.024 to 0.029 counts in its sign-off run. The 101 res_high_po segments of the loop and CTAT resistors contribute 4.7% of the density at 1 kHz and 9.4% at 100 kHz. The estimate leaves out the ring's own jitter, the clock's jitter, mismatch and noise below 1 Hz.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 14 16 16

   * - Block
     - Transistors
     - Gate area (um2)
     - Resistors
     - Resistor area (um2)
     - Drawn area (um2)
   * - suntrim_bmref
     - 113
     - 737.8
     - 101
     - 1237.2
     -
   * - suntrim_trim
     - 305
     - 1383.7
     - 0
     - 0
     -
   * - suntrim_core
     - 418
     - 2121.5
     - 101
     - 1237.2
     - 21584 (134.5 by 160.5 um)
   * - suntrim_dist
     - 44
     - 217.6
     - 0
     - 0
     - 4204 (84.3 by 49.9 um)
   * - suntrim_ring
     - 76
     - 171.4
     - 0
     - 0
     - 637 (25.4 by 25.1 um)
   * - suntrim_ctrl
     - 313 cells and 108 taps
     -
     -
     -
     - 9486 (die of the stock flow)

The gate areas come from the schematics (``make area``), and the drawn areas from the layouts' bounding boxes. The logic's figures come from the stock OpenROAD flow (``make flow``). The three drawn blocks are not yet joined into a drawn top, so the wires between them are still estimated in suntrim_analog (30 fF on itrim and 40 fF on iring).

.. figure:: suntrim_core.png

   The drawn suntrim_core (``make layout-png``): the common-centroid trim array with its ring of dummies, the reference fingers and the res_high_po segments.

.. figure:: suntrim_dist.png

   The drawn suntrim_dist: four rows of l = 8 um mirror fingers, each stack split into four fingers in pairs about a shared drain, the upper two rows the lower two turned about the centre so that every output and the ring copy share the input's centroid, with a tied-off dummy at each end of every row. The lvt cascode fingers follow in one row in the order 0 1 in ring 2 3 and back, beside the enable logic.

.. figure:: suntrim_ring.png

   The drawn suntrim_ring: one column a stage, folded in the order 1, 7, 2, 6, 3, 5, 4 so that each stage's output reaches the next stage's input across at most two columns, the return from stage 7 to stage 1 included. n3 also runs to the C-element's second input in stage 1 and to the squarer, and is the longest ring node (27.9 um). The pull-up copies share one iring gate plate at the top and the pull-down copies one vbn plate at the bottom, with the bias devices at the left and the squarer, its keeper and the output inverter at the right, next to stage 4. Each bias device is three chains of three units: the six pfet chains run upright across three iring plates, the top one shared with the copies, and the nine nfet units stand on the vbn plate below them.

Figures moved by drawing the distribution mirror and the ring
-------------------------------------------------------------

The table compares the sign-off run of 2026-12-22, with the distribution mirror and the ring as schematics with estimated wire loads, with the CI run of 2026-12-23 on the three extracted blocks. The ring's drawn nodes carry 1.9 to 5.4 fF against an estimated 1.5 fF, and with its first switches the drawn ring ran 14% to 16% slower at 250 nA (1.633, 1.843 and 1.347 MHz at tt, ss_cold and ff_hot, ring bench on the extraction). Its pfet switches were shortened from 2.5 to 1.9 um to take that back. The distribution mirror puts 130 fF of wiring on itrim, against an estimated 20 fF, and its mirror devices are drawn as four fingers each.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Schematics, estimated wires
     - Three extracted blocks
   * - Ring at 250 nA, ring alone (tt, ss_cold, ff_hot)
     - 1.913, 2.185, 1.565 MHz
     - 1.906, 2.201, 1.549 MHz
   * - Whole-circuit search (tt, ss_cold, ff_hot)
     - 2.002, 1.996, 2.007 MHz at codes 22, 20, 25
     - 2.002, 2.002, 1.998 MHz at codes 22, 20, 25
   * - Wake at worst (ss_cold, code 0)
     - 15.0 us
     - 15.1 us
   * - Calibrated frequency (tt, ss_cold, ff_hot)
     - 2.018, 2.002, 2.025 MHz
     - 2.014, 2.012, 2.014 MHz
   * - temperature_drift (tt, ss_cold, ff_hot)
     - 1.81%, 1.67%, 1.99%
     - 1.84%, 1.86%, 1.91%
   * - Ring alone over 0 to 70 C (tt, ss_cold, ff_hot)
     - -5.25%, -1.53%, -5.33%
     - -5.37%, -1.40%, -5.36%
   * - Trim range at ss_cold, below and above
     - 51.7%, 43.6%
     - 52.5%, 45.4%
   * - Untrimmed spread, sigma over mean (tt)
     - 5.3%
     - 4.9%
   * - Output mismatch, sigma (tt)
     - 1.60%
     - 1.60%
   * - Supply change at worst (ss_cold)
     - 1.72%
     - 1.77%
   * - Ring charge per cycle at codes 0 and 63 (tt)
     - 0.477, 0.465 pC
     - 0.499, 0.477 pC
   * - Ring over 1.62 to 1.98 V (tt)
     - 24.8%
     - 25.9%
   * - Lowest track end, track bench
     - 1.961 MHz
     - 1.958 MHz

The other rows moved by less than 1% of their values, except the model's agreement with transistors (at most 0.18% before, 0.21% now), the output's change over 0 to 70 C (+3.54% to +4.12% before, +3.48% to +4.11% now), the powered-down current (0.97 to 0.98 nA), the trim range at tt and ff_hot (up by 1% to 5% of its value) and the tracks. The track bench's ends moved by up to 2%, its track from code 20 at tt now takes three windows, and the model's track ends span 1.967 to 2.020 MHz against 1.963 to 2.031 MHz. The searches at the six crossings end at codes 7 to 44 against 8 to 43 before.

Figures moved by the fourth cut of the trim array
-------------------------------------------------

The table compares the CI run of the third cut on the three extracted blocks with the CI run of the fourth cut, both of 2026-12-23. The fourth cut made the ring's three bias devices nine units each and the reference's nfet diode and PTAT copy four units each, as chains of series units, and set a base of 34 units of 1.15 by 12 um under a 26-finger master (see Trim). The nine-unit bias devices conduct about 3.6% less than one unit at the same gate voltage, so the ring runs 7.5% faster for a given iring (2.049, 2.349 and 1.668 MHz at 250 nA at tt, ss_cold and ff_hot, ring bench), and the base was set with that. The drift row is now the span over three temperatures.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Third cut
     - Fourth cut
   * - On-chip search, tt, ss_cold, ff_hot (system)
     - 2.002, 2.002, 1.998 MHz at codes 22, 20, 25
     - 1.993, 2.006, 2.008 MHz at codes 23, 21, 27
   * - Calibrated frequency, worst (calibration)
     - 2.014 MHz
     - 2.040 MHz
   * - Worst calibrated error under mismatch (trimstep)
     - 2.90%
     - 2.30%
   * - Code 31 to 32 step sigma (trimstep)
     - 0.163 LSB
     - 0.200 LSB
   * - Untrimmed spread, sigma over mean (untrimmed)
     - 4.9%
     - 3.1%
   * - Trim range at ss_cold, below and above (trim)
     - 52.5%, 45.4%
     - 46.0%, 40.8%
   * - Drift, tt, ss_cold, ff_hot (calibration)
     - 1.84%, 1.86%, 1.91% (0 C and 70 C)
     - 1.16%, 2.52%, 1.16% (span over 0, 35, 70 C)
   * - Wake at ss_cold (wake)
     - 15.1 us
     - 15.9 us
   * - Start-up from a 1 us ramp, worst (startup)
     - 13.0 us
     - 14.0 us
   * - Quiescent current at tt (quiescent)
     - 1.01 uA
     - 0.93 uA
   * - Reference loop return ratio, worst (loop)
     - -9.25 dB
     - -8.88 dB
   * - Count sigma from reference noise, worst (refnoise)
     - 0.043 counts
     - 0.032 counts
   * - Core and ring area
     - 19,269 and 491 um2
     - 21,584 and 637 um2

Logic implementation
--------------------

suntrim_ctrl is taken through the stock OpenROAD flow for sky130hd by ``flow/run.sh``, with the ss_100C_1v60 and ff_n40C_1v95 Liberty corners in one session and a derate of 5%. CLK is constrained at 1 MHz and ring_clk at 50 MHz. The ring runs at about 5 MHz at code 63 at the fast corner and 1.62 V (the crossing runs) and at three times that while three edges travel before its preset clears them. The two clocks are asynchronous, because the window gate crosses through a two-stage synchroniser and the count is read two CLK cycles after the gate closes. RST_N and EN reach only the asynchronous resets of the reset synchronisers and are timed against CLK, so recovery and removal are checked at both stages. TRACK, LOAD and CODE_IN are read in the CLK domain and get the same input delays. The worst setup slack is 15.3 ns (slow corner) and the worst hold slack 0.085 ns (fast corner), with no routing, antenna, DRC or electrical violation (``make flow`` with the track and load modes).

What was not run
----------------

The crossings of the supply, temperature and passives ranges are not run in CI. ``make crossings`` ran once on 2026-12-23 on the fourth cut and the three drawn blocks (its table is in doc/design_review.rst): every row held, the search ended at 2.006 to 2.040 MHz at codes 6 to 49, and the trim range was at least 38.9% each way with no reversal. The wires between the three blocks are estimated in the analog top (30 fF on itrim, 40 fF on iring) until the top is drawn, and the logic is not drawn. A track that falls back to a search is run by the logic bench and the model only, because the whole-circuit track bench stops at four windows to stay short. LOAD is run on the whole circuit only as the start of the track bench.
