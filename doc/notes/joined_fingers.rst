Simulation time of the extracted cells
======================================

Symptom
-------

With the rows over mismatch at the fast and slow corners, ``signoff run signoff/dolf.toml`` took 72 minutes on 8
cores, against 40 for the whole of CI. The dr bench alone took 12,000 CPU seconds and the function bench 8,900.

Cause
-----

Magic writes every finger of a drawn device as its own transistor, so the extracted op-amp has 395 transistors where
its schematic has 28. One THD transient of the whole filter took 16.8 s with the extracted op-amp and 2.4 s with its
schematic. The extracted CMFB (3.9 s) and resistor array (5.3 s) cost far less.

Fix
---

``make pex`` extracts each drawn cell with ``signoff extract`` from its own configuration, and dolf/fingers.py joins
the fingers that share model, length, finger width, gate and body and connect the same two nets as source and drain,
in either order. A joined device has the summed width and junction areas and perimeters and nf set to the finger
count, as the schematic writes it, so the kit's models see the same finger width, and the mismatch of the joined device
has the variance of the fingers' mean. The wiring capacitors are kept unchanged. signoff/dolf.toml names these netlists
as the cells' ``extracted`` views, and signoff checks that each matches its schematic and holds at least half of Magic's wiring
capacitance (here all of it) before it simulates it. The cells' own configurations keep Magic's netlists for their DRC, LVS and rows.

The op-amp goes from 395 transistors to 22, the CMFB from 51 to 25 and the resistor array from 72 to 13. The same
benches on both netlists at the five corners, nominal part (``signoff sim`` of thd, stability and coverage):

.. list-table::
   :header-rows: 1

   * - Figure
     - Fingers apart
     - Fingers joined
   * - THD, low / high range at 4 MHz, tt
     - 0.242 / 0.432%
     - 0.241 / 0.431%
   * - THD, low / high range at 4 MHz, ff_cold
     - 0.414 / 0.673%
     - 0.417 / 0.688%
   * - THD, low / high range at 4 MHz, ss_cold
     - 0.368 / 0.522%
     - 0.364 / 0.512%
   * - common-mode phase margin, tt / ff_hot
     - 61.50 / 56.42 degrees
     - 61.45 / 56.29 degrees
   * - differential phase margin, ss_cold
     - 68.99 degrees
     - 68.88 degrees
   * - low / high range top, ss_hot
     - 4.702 / 7.411 MHz
     - 4.709 / 7.421 MHz

The wake-up transient is not the same on the two netlists. It settles faster with the fingers joined.

The mismatch samples draw other values on the two netlists, because the instances differ. The output common mode's
standard deviation over the 30 samples at tt is 1.02 mV with the fingers apart and 0.66 mV with them joined on the
default seeds, and 0.76 and 0.57 mV (apart) and 0.91 and 0.76 mV (joined) on two further sets of 30 seeds
(``signoff sim ... offset --seed 2`` and ``--seed 3``). The cell's standard deviation is therefore about 0.78 mV,
and a 30-sample estimate of it scatters by about a fifth either way, which the 1 mV row has to absorb.

The whole filter
----------------

Since the whole filter is drawn, ``make pex`` prepares the top's extraction the same way (588 fingers joined into 96
devices) and also takes out the MIM plate capacitance that Magic counts as wiring (doc/notes/layout_dolf.rst).
signoff/dolf.toml names it as the extracted view of the top cell dolf. On this netlist the output common mode's
standard deviation over the 30 samples at tt is 0.90 mV, because the samples draw other values again.
