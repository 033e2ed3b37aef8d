Model cutoff against the transistors
====================================

The model bench compares the model's f-3dB with the whole filter's on the extracted core at five VTUNE per range, and
the specification allows 3% at every corner. Two first cuts missed it. All figures below are from
``signoff sim signoff/dolf.toml model`` (five corners) on the extracted core.

Fitted channel law
------------------

Symptom
   With each range's resistor described by a charge-based law (inversion charge from ln(1 + exp(u)), slope factor n
   for the body effect, one mobility term), fitted to the swept currents, the model was 7.65% fast at VTUNE = 1.275 V
   in the low range at tt and 7.12% in the high range. The fit itself was 58% off the swept conductance at VG = 1.0 V
   and up to 8% off between 1.15 and 1.35 V.

Cause
   At L = 8 um and VTUNE near 1.1 to 1.3 V the resistors sit in moderate inversion with a channel potential of
   0.6 V, where the law's interpolation between weak and strong inversion and its linear body effect do not follow the
   kit's device. Adding a square-root body effect and a second mobility term left the same pattern of errors.

Fix
   The conductance is now the surface that the block simulation sweeps (gate voltage in 25 mV steps, midpoint
   potential 0.3 to 0.9 V in 25 mV steps, seven drain-source steps of both signs), and ln G is a polynomial in
   vds^2 through the smallest step. The body effect, temperature and process are then those of the kit.

Two-pole op-amp
---------------

Symptom
   With the op-amp as a0 / ((1 + s/w1)(1 + s/w2)) fitted up to three times its unity-gain frequency, the model was
   3.05% fast at the top of the high range at ss_cold (14.80 against 14.37 MHz).

Cause
   The op-amp's measured gain has a phase lead above 10 MHz (86 degrees of lag at 10 MHz, 79 at 50 MHz at ss_cold)
   and a flat stretch before the second pole, which two poles cannot follow. The fit put 15.8 against 13.7 of gain at
   10 MHz.

Fix
   The linear analyses use the op-amp's gain as measured in its loop, interpolated in log frequency. The time domain
   uses a pole-zero-pole fit up to 100 MHz.

Channel potential at the range bottom
-------------------------------------

Symptom
   With the surface in place, the model was still 3.04% fast at VTUNE = 1.1 V at ss_cold (19 kHz).

Cause
   There the resistors are in weak inversion, where the conductance changes by about 5% per mV of channel potential
   at -40 C. The output common mode sits 0.7 to 1.5 mV above the input's, so R2 and R3 see a higher channel potential
   than 0.6 V.

Fix
   The op-amp block prints its output common mode, and the model sets each resistor's channel potential from it
   (R3 carries no dc current, so X and S sit halfway between the two common modes). The largest error is now 1.27%
   (ss_cold, low range at 1.1 V).
