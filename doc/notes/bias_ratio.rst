Bias ratio of the op-amp
========================

Symptom
-------

While the second circuit fault was chosen, a PBIAS master mirror drawn with 2 units instead of 4 left the op-amp
resting with its outputs at 1.710 V at ss_hot (model bench, op-amp block), and a PBIAS diode of 3 units instead of 4
left them at 0.386 V at tt. In both cases the filter's coverage bench still ran and printed figures, rising instead of
falling (high range top 10.23 MHz at ss_hot with the halved PBIAS).

Cause
-----

The folding sinks run on NBIAS and the tail and the PMOS tops on PBIAS, so the ratio of the two sets the current left
in each folding branch. The CMFB's control devices absorb only a few percent of it. Scaling PBIAS alone in the model
bench's op-amp deck at ss_hot (runs outside CI) kept the working point only for a PBIAS to NBIAS ratio between about
0.9 and 1.07 of the design's. Scaling both together (the NBIAS diode at two units) keeps it at every corner, with the
gain-bandwidth at 10 MHz halved (122.6 to 70.2 MHz at tt).

Status
------

The design is unchanged. The 10 mismatch samples of the offset, THD and coverage rows hold, so the mirrors' mismatch
stays well inside that window. The op-amp block of the model checks that the outputs rest within 50 mV of the input
common mode, so a lost working point fails the model bench instead of giving figures. The planted fault
tests/faults/nbias_diode_two_units.patch uses the balanced slip, which the wake-up row catches at ff_hot.
