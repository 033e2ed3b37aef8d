Working point of the extracted core
===================================

Symptom
-------

With the op-amp's extracted netlist in the top cell, the operating point of the THD, dynamic range and tuning decks
was found at some corners only after ngspice gave up on Newton's method, gmin stepping and source stepping and fell
back to a transient op ("Transient op started" in the log). The runner treats that fallback as a failed run, because a
state reached that way can be a second DC state of the op-amp (doc/notes/opamp_latch.rst), so those benches failed
although the circuit was sound.

Cause
-----

The extracted op-amp has each finger group as its own device, with the same nodes as the schematic's but a different
device order and many more branches, and the cold start from zero volts does not converge there. It is a solver
start-up problem, not a second state: the transient op lands on the expected working point in every case seen.

Fix
---

``dolf.runner.working_point`` runs one op of the filter in each range at mid VTUNE, allows the fallback there alone,
and checks the result: OUTP, OUTN and both summing nodes must sit within 50 mV of the input common mode. Its node
voltages then go into the analyses as .nodeset lines, and those analyses must converge without the fallback. The
response, THD, overload and dynamic range decks start from it. A failed check is a failed bench, so a latched op-amp
still fails the run.

The model's op-amp block (dolf.blocks.opamp, the op-amp with its bias and CMFB in its loop) met the same start-up
problem at ff_cold on its first run (``signoff sim signoff/dolf.toml model``). It allows the fallback too and checks
that the outputs and inputs rest within 50 mV of the input common mode before its ac and .noise runs are used.
