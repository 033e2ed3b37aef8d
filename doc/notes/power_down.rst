Input current in power-down
===========================

Symptom
-------

With EN low the VDD pin carried under 0.2 uA, but the input pins did not: with 100 mV per side at a 0.6 V common mode,
high range, VTUNE = VDD, INP plus INN carried 55.9 uA at tt, 55.6 uA at ff_hot and 71.3 uA at ff_cold (power bench on
the first circuit).

Cause
-----

Power-down pulled PBIAS to VDD and NBIAS and NCAS to VSS, which left the op-amp's first-stage outputs firstp and firstn
floating. Leakage took them to 0.66 to 1.85 V, so the class-A drivers conducted and held the outputs near VSS, and the
input source drove current through R1 and R2 into them.

Fix
---

Two minimum NMOS switches on ENB hold firstp and firstn at VSS in power-down. The drivers are then off, the outputs
float, and each sits at the opposite input's potential through R1 and R2. The bias block exports ENB for them. INP plus
INN now carry under 0.01 uA at every corner, and a row of the project's own (power_down_input, at most 1 uA) holds it.
Wake-up starts from this state (doc/notes/wake_up.rst).
