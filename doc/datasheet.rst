Suntrim datasheet
=================

Suntrim is a self-calibrating nanoamp bias core in SKY130 for the switched-capacitor converter of a wearable patch. A beta-multiplier reference on res_high_po sets a master current, a six-bit binary-weighted pfet mirror trims it, and a cascoded nfet mirror delivers four copies of the trimmed current at IOUT0 to IOUT3. A current-controlled ring oscillator, a replica of the converter's pulse generator, runs from a fifth copy. After reset the control logic counts the ring against a 1 MHz clock and searches for the code at which the ring runs at 2 MHz. The code is then held in an always-on register while the analog core sleeps, so the converter's bias follows the process corner of its own pulse generator.

Every figure in this datasheet comes from the sign-off run of 2026-12-22 (``signoff run signoff/suntrim.toml`` on the committed sources, the run that ``make check`` and CI make), unless the text names another run. The tables and the first four plots are made from that run's output by ``make datasheet`` (scripts/datasheet.py), and CI makes them again into ``build/datasheet``. "Extracted core" means Magic's extraction of the drawn suntrim_core with each group's parallel units merged (``make extract``). The distribution mirror, the ring and the logic are simulated from their schematics, and the reference's loop and start-up devices are probed on the schematic reference.

Function
--------

With EN and RST_N high, the search starts at code 100000 and decides one bit per step from the top. Each step sets the trial bit, waits 8 clock cycles for the currents to settle, and counts rising ring_clk edges for 64 cycles, against the 128 edges of a 2 MHz ring. A count of 130 or more means that the ring is too fast, and the trial bit is cleared. After the sixth step DONE rises, the ring stops and the code holds.

EN low turns every analog branch off and keeps CODE and DONE. EN high again brings the outputs back at the held code with no new search. EN low during a search abandons it at once, and EN high restarts it from code 100000. RST_N low clears DONE and loads code 100000.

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

These rows set no limit, except temperature_drift, a stretch row of the specification that is missed (see below).

.. include:: reported.inc

The drift over 0 to 70 C with the code held is 18% to 34%. The weak-inversion beta multiplier gives a current near n UT ln K / R, which rises with temperature, while the ring's charge barely moves. A search run again after a change of temperature tracks it.

The on-chip search found codes 25, 31 and 23 at tt, ss_cold and ff_hot, with the ring at 1.986, 2.008 and 1.997 MHz. At tt the model's search ends one code higher, at 26, whose counted window reads exactly 130 edges on transistors, so the on-chip search cleared that bit. Both results lie inside the limits.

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

   Trial code against time from the RST_N release, whole circuit at tt (system bench, extracted core, schematic distribution and ring, logic in d_cosim). The search ends at code 25.

Trim
----

The trim array is a base of 38 units and 2^k units for bit k, each unit a pfet_01v8 of W = 1 um, L = 12 um. The calibration bench fits the trim sweep of the extracted core to I(code) = Iu (B + code) with each group's error. It gives Iu = 3.96, 3.17 and 5.26 nA and B = 38.03 at tt, ss_cold and ff_hot, with every group within 0.013% of its weight and the fit within 0.001% of the swept currents. The ring's period fits T = Q / I + t0 within 0.79%. The trim range is 44.5% below and 41.2% above the untrimmed frequency at ss_cold, and more at the other corners.

.. figure:: trim_curve.png

   Ring frequency against code at the three corners (trim bench: the model's ring fit on the extracted core's current at every code).

The calibrated frequency is bounded by the model's step sweep (finding 1 of the design review). At each corner every code's frequency is moved across one whole trim step above the code found, in 48 points, and the search runs at 16 window phases shared by every step and 32 fixed-seed draws of one phase per step. The lowest and highest results are 1.979 and 2.031 MHz. The noise of a window acts on a decision as a change of phase does, so the sweep covers it too.

Output current and wake
-----------------------

IOUT0 to IOUT3 each carry a 1:1 copy of the trimmed current. At the code found it is 254, 219 and 321 nA at tt, ss_cold and ff_hot (calibration bench, Iu (B + code)), because the search sets the current that brings the ring to 2 MHz. Codes 0 and 63 bound it: 151 and 401 nA at tt.

.. figure:: wake_ss_cold.png

   The four outputs after EN rises at codes 0 and 63, ss_cold (wake bench, extracted core, schematic distribution). All are within 1% of final 13.0 us after EN.

A fast supply ramp overshoots the outputs (finding R8 of the design review). From a 1 us ramp the highest output current is 1.79 uA at tt (6.4 times its final value), 1.58 uA at ss_cold (7.1 times) and 1.98 uA at ff_hot (5.3 times), and the outputs settle within 1% in 10.4 us at worst. From a 10 ms ramp they do not overshoot. A next stage that must not see this peak can be held off until DONE.

Supply
------

The output current changes by 1.67% at worst over 1.62 to 1.98 V with the code held (supply bench, worse of codes 0 and 63). The ring itself is much more sensitive to the supply, because both switches of a stage conduct between the two starving points: with the code held at 100000 its frequency spans 23% to 36% of its 1.8 V value over the same range. The calibrated frequency therefore holds only at the supply at which the search ran.

.. figure:: supply_curve.png

   Left: mean output current against VDDA at codes 0 and 63 (supply bench). Right: ring frequency against VDDA with the code held at 100000 (ringsupply bench). Both at the three corners, extracted core with schematic distribution and ring.

Ring charge per cycle
---------------------

The ring's supply charge per cycle is printed by the ringcharge bench with the ring on its own supply. It is 0.468 and 0.440 pC at codes 0 and 63 at tt, 0.363 and 0.371 pC at ss_cold, and 0.636 and 0.574 pC at ff_hot, so the ring's consumption follows its frequency within 10% over the trim range. The charge falls slightly at high codes because the frequency goes as the current less an offset of 12 to 19 nA.

Sleep and retention
-------------------

With EN low the analog core draws 1.07 nA at ff_hot (sleep bench), and the start-up injector carries 7e-8 nA (refstate bench, schematic reference). The seven sky130_fd_sc_hd__dfrtp_1 registers that hold CODE and DONE leak 0.94 nA at ff_hot (sleep bench, the kit's cell netlists). The quiescent current with EN high and the ring off is 0.90 uA at tt at both codes 0 and 63.

Reference noise (estimate from .noise)
--------------------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of a search is an estimate from .noise at a held code (refnoise bench, extracted core into the schematic distribution). The noise current of itrim, weighted by the sinc response of one 64 us window from 1/468 us upwards, is 0.018% to 0.021% rms of the current, a count sigma of 0.024 to 0.029 counts. A decision whose noiseless count lies within one count of the threshold flips with a chance of 0.97% to 1.16%, and 5.7% to 6.7% if all six decisions lie there. Noise below 1/468 us is 0.023% to 0.028% rms and acts as an offset of the whole search. The copy that feeds the ring (iring) carries 1.45 times the noise of itrim: 0.039 counts at tt.

At 1 kHz the reference's nfet diode dominates through its flicker noise. At 100 kHz the pfet diode on vbp, the trim units and the res_high_po segments dominate. The resistor segments do contribute in the .noise run: 7% of the density at 1 kHz and 17% at 100 kHz, and their share agrees with 4kTR through the loop to within 1%. The estimate leaves out the ring's own jitter, the clock's jitter, mismatch and noise below 1 Hz.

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
     - 105
     - 621.5
     - 8
     - 98.0
     -
   * - suntrim_trim
     - 317
     - 1258.8
     - 0
     - 0
     -
   * - suntrim_core
     - 422
     - 1880.3
     - 8
     - 98.0
     - 14790 (82.0 by 180.5 um)
   * - suntrim_dist
     - 20
     - 217.6
     - 0
     - 0
     -
   * - suntrim_ring
     - 66
     - 82.0
     - 0
     - 0
     -
   * - suntrim_ctrl
     - 198 cells and 77 taps
     -
     -
     -
     - 7157 (die of the stock flow)

The gate areas come from the schematics (``make area``), and the drawn area from the layout's bounding box. The logic's figures come from the stock OpenROAD flow (``make flow``).

.. figure:: suntrim_core.png

   The drawn suntrim_core (``make layout-png``): the common-centroid trim array with its ring of dummies, the reference fingers and the res_high_po segments.

Logic implementation
--------------------

suntrim_ctrl is taken through the stock OpenROAD flow for sky130hd by ``flow/run.sh``, with the ss_100C_1v60 and ff_n40C_1v95 Liberty corners in one session and a derate of 5%. CLK is constrained at 1 MHz and ring_clk at 50 MHz. The ring runs at about 5 MHz at code 63 at the fast corner and 1.62 V (the crossing runs) and at three times that while three edges travel before its preset clears them. The two clocks are asynchronous, because the window gate crosses through a two-stage synchroniser and the count is read two CLK cycles after the gate closes. RST_N and EN reach only the asynchronous resets of the reset synchronisers and are timed against CLK, so recovery and removal are checked at both stages. The worst setup slack is 14.6 ns (slow corner) and the worst hold slack 0.125 ns (fast corner), with no routing, antenna, DRC or electrical violation.

What was not run
----------------

The crossings of the supply, temperature and passives ranges are not run in CI. ``make crossings`` ran once on 2026-12-22 (its table is in doc/design_review.rst), and the calibration and trim benches ran again at the six crossings after the squarer gained its keeper: the search ended at 2.014 to 2.035 MHz and the trim range was at least 40.3% each way. The distribution mirror, the ring and the logic are not drawn, so their figures carry estimated wire loads only.
