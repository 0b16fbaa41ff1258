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

Environment variable in the co-simulation path
   ngspice does not expand an environment variable inside d_cosim's ``sim_args``, so the
   compiled logic was not found and the outputs stayed stuck with only a warning. Fix: the
   path is a string parameter of the co-simulation subcircuit built from ``$ROOT``, which
   signoff substitutes in the deck text.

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

Ring oscillator
---------------

Squarer keeper too strong
   An nfet keeper at l = 4 um outdrove the two series pfets, so the squarer output stuck at
   0.58 V and ring_clk never toggled. Fix: no keeper. The node floats for two stage delays,
   where leakage is a few pA.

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
   The ring benches use 1 ns. The calibration decks keep 5 ns in both the sweep and the
   counted window, so the model agreement is not affected, and the absolute figure may read
   up to 0.4% low.

Measurement
-----------

Trapezoidal ringing in the output ammeters
   With the 1 pF load between the ammeter and the pfet diode, the current read through the
   ammeter moved by 2% from step to step while every node voltage stayed put, so the wake
   deck never settled. Fix: the 1 pF sits on the output pin and the ammeter reads the diode
   current alone.
