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
