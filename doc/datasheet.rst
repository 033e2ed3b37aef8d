DOLF datasheet
==============

DOLF is a fully differential second-order Butterworth low-pass filter for SKY130 with a cutoff tuned by one voltage
from 2.5 to 7 MHz in two ranges. It is a MOSFET-C multiple-feedback biquad around one fully differential op-amp, with
a passband gain of 0 dB from INP-INN to OUTP-OUTN. The core (op-amp, CMFB and resistor array) is drawn, and every
figure here comes from its extracted netlists unless it says otherwise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     - one domain
   * - INP, INN
     - input
     - common mode 0.6 V +- 10 mV
     - 400 mVpp differential nominal, characterised from 100 ohm per side
   * - OUTP, OUTN
     - output
     - common mode equal to the input's
     - characterised with 2 pF per side
   * - VTUNE
     - analog input
     - 1.1 V to VDD
     - gates only, characterised through 10 kohm
   * - IBIAS
     - current input
     - 10 uA into the pin
     - from a PMOS mirror off VDD
   * - RANGE
     - digital input
     - VDD levels
     - 0 low range, 1 high range
   * - EN
     - digital input
     - VDD levels
     - 1 active, 0 power-down

Operation
---------

Each half of the biquad has three equal MOSFET resistors (R1 from the input to X, R2 from X to the opposite output, R3
from X to the summing node S), C1 = 9 pF from X to VSS and C2 = 2 pF from the opposite output to S. With an ideal op-amp
f0 = 1 / (2 pi R sqrt(C1 C2)) and Q = sqrt(C1/C2) / 3 = 0.707. Each resistor is a 5-finger nfet_01v8_lvt on VGA in
parallel with a 3-finger one on VGB, W/L 1.5 at L = 8 um for the large device. In the low range VGB is held at VSS, and
in the high range it follows VTUNE, which raises the conductance 1.6 times at the same VTUNE.

VGA and VGB each hang on 40 kohm from VTUNE. The decoupling (60 pF, MOS) sits on VTUNE ahead of those resistors, so
the gates follow the common mode of their channels above about 1 MHz while their DC value is VTUNE. A RANGE change
while enabled dips VGA by at most 1.13% and VGA is back within 1% after at most 0.6 us (wakeup bench, all five
corners). The settling of a VTUNE step has not been simulated.

The op-amp is a PMOS-input folded cascode (pair pfet_01v8_lvt, n-well on the common source) with NMOS common-source
class-A outputs, Miller capacitors of 2.74 pF and 970 ohm nulling resistors. The CMFB compares OUTP with INP and OUTN
with INN. A fast diode-loaded DDA sets CMC, and a slow integrating DDA trims it until the output common mode equals the
input's within 1.6 mV (5 mV over mismatch). The bias block mirrors the 10 uA IBIAS current into NBIAS and PBIAS and
makes the cascode gates from a beta multiplier with start-up.

EN low pulls every bias line to its rail, opens the IBIAS diode and stops the beta multiplier. ENB holds the class-A
drivers off, so the outputs float near the input common mode and the input pins draw under 0.02 uA. The tuning state
stays on the gates, and the CMFB's integrator capacitor is preset from the outputs. After EN rises the output is within
1% of its final value in at most 1.31 us.

Characteristics
---------------

Minimum, typical (tt) and maximum over the five locked corners (tt 1.8 V 27 C; ss 1.71 V and ff 1.89 V at -40 and
125 C, passives high at ss and low at ff), from ``signoff run signoff/dolf.toml`` with dolf_opamp, dolf_cmfb and
dolf_resistors extracted from their layouts (capacitance only) and the bias and range switch cells from their
schematics. Mismatch is 10 fixed-seed samples at tt, or at ss_hot for coverage.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - passband gain
     - 1 MHz, low range at 4 MHz
     - 0.11
     - 0.14
     - 0.18
     - dB
   * - stopband attenuation
     - 20 MHz against 1 MHz, same run
     - 29.1
     - 29.4
     - 29.7
     - dB
   * - stopband attenuation
     - 50 MHz against 1 MHz
     - 40.4
     - 41.9
     - 43.0
     - dB
   * - stopband attenuation
     - 100 MHz against 1 MHz
     - 38.6
     - 41.9
     - 44.7
     - dB
   * - f-3dB, low range
     - VTUNE = 1.1 V
     - 0.019
     - 0.149
     - 0.536
     - MHz
   * - f-3dB, low range
     - VTUNE = VDD
     - 4.74
     - 9.18
     - 17.1
     - MHz
   * - f-3dB, high range
     - VTUNE = 1.1 V
     - 0.031
     - 0.243
     - 0.873
     - MHz
   * - f-3dB, high range
     - VTUNE = VDD
     - 7.50
     - 14.3
     - 25.9
     - MHz
   * - f-3dB at VTUNE = VDD, input common mode 0.61 V
     - ss_hot, low / high range
     - 4.66 / 7.38
     -
     -
     - MHz
   * - f-3dB at VTUNE = VDD, mismatch
     - ss_hot, low range
     - 4.70
     -
     - 4.74
     - MHz
   * - peaking
     - low range at 2.5 / 4.5 MHz
     - 0.13 / 0.17
     - 0.17 / 0.22
     - 0.24 / 0.32
     - dB
   * - peaking
     - high range at 4 / 7 MHz
     - 0.32 / 0.40
     - 0.40 / 0.51
     - 0.55 / 0.71
     - dB
   * - THD
     - 1 MHz, 400 mVpp, low range at 4 MHz
     - 0.037
     - 0.177
     - 0.407
     - %
   * - THD
     - 1 MHz, 400 mVpp, high range at 4 MHz
     - 0.161
     - 0.398
     - 0.790
     - %
   * - THD, input common mode 0.59 V
     - ff_cold, low / high range at 4 MHz
     -
     -
     - 0.369 / 0.788
     - %
   * - THD, mismatch
     - tt, low / high range
     - 0.181 / 0.396
     -
     - 0.257 / 0.492
     - %
   * - overload recovery
     - 800 mVpp burst at 1 MHz, low range at 4 MHz, to 2 mV of the final value
     - 0.21
     - 0.24
     - 0.24
     - us
   * - dynamic range
     - low range at 2.5 / 4.5 MHz
     - 60.0 / 66.6
     - 65.9 / 72.3
     - 68.2 / 72.3
     - dB
   * - dynamic range
     - high range at 4 / 7 MHz
     - 61.8 / 67.0
     - 69.5 / 71.9
     - 71.1 / 71.9
     - dB
   * - output common mode minus the input's
     - dc
     - 0.69
     - 0.84
     - 1.54
     - mV
   * - output common mode minus the input's, mismatch
     - tt, dc
     - -2.16
     -
     - 4.95
     - mV
   * - differential output offset, mismatch
     - tt, dc
     - -2.91
     -
     - 5.72
     - mV
   * - supply power
     - enabled, idle, with the 10 uA reference
     - 1.95
     - 2.13
     - 2.33
     - mW
   * - power-down current, VDD
     - EN low
     -
     - 0.001
     - 0.31
     - uA
   * - power-down current, INP plus INN
     - EN low, high range at VTUNE = VDD, 100 mV per side
     -
     - 0.003
     - 0.012
     - uA
   * - wake-up
     - EN to 1%, 200 mV input, low range at 2.5 MHz
     - 0.98
     - 1.18
     - 1.28
     - us
   * - wake-up
     - 200 and 400 mV differential, input common mode 0.59 and 0.61 V
     - 0.84
     -
     - 1.31
     - us
   * - phase margin, differential
     - VTUNE 1.1 V and VDD, both ranges
     - 66.9
     - 87.3
     - 89.8
     - degrees
   * - phase margin, common mode
     - VTUNE 1.1 V and VDD, both ranges
     - 54.4
     - 63.7
     - 64.7
     - degrees
   * - beta-multiplier current
     - after a 100 us ramp and an EN toggle
     - 7.3
     - 10.0
     - 14.6
     - uA

The supply power row of the specification is judged at tt alone; the other corners are printed by the same bench. The
differential offset is printed only, with no row. The attenuation at 50 and 100 MHz comes from the function bench's
AC run. Above about 50 MHz the stopband no longer falls, because feedthrough through the resistor network and the
op-amp's falling gain take over from the biquad, so the floor is near 39 dB at ff_hot.

Dynamic range is the 1 MHz input at 1% THD in rms over the output noise from 1 kHz to 50 MHz divided by the passband
gain. At the low range's bottom it binds at ff_cold (60.03 dB), where THD reaches 1% at 88 mV peak per side, and at
tt it is 65.86 dB, short of the 66 dB stretch row (doc/notes/dynamic_range.rst).

Drawn core
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Own row (cell configuration)
     - Extracted
   * - dolf_opamp
     - 76.4 x 136.2 um
     - gain-bandwidth into the filter's load, at least 100 MHz
     - 130.8 MHz at tt
   * - dolf_cmfb
     - 79.2 x 82.0 um
     - bandwidth of the fast path, at least 50 MHz
     - 194.7 MHz at tt
   * - dolf_resistors
     - 57.6 x 56.7 um
     - one resistor at VTUNE = VDD in the high range, at most 5.36 kohm
     - 4.39 kohm at tt

The own rows come from ``signoff run signoff/dolf_opamp.toml`` (and dolf_cmfb, dolf_resistors), each on its cell's
extracted netlist. Each cell passes DRC in KLayout and Magic and LVS in netgen in the same runs. The parasitic budgets
of the layout, checked on the extractions (rows of signoff/dolf_resistors.toml and signoff/dolf_opamp.toml):

.. list-table::
   :header-rows: 1

   * - Net or pair
     - Budget
     - Extracted
   * - VGA, VGB (each gate line)
     - 300 fF
     - 99.0 / 54.0 fF
   * - XP, XN (2% of C1)
     - 180 fF
     - 46.9 fF
   * - OUTN to SP, OUTP to SN (3% of C2)
     - 60 fF
     - 0 fF
   * - INP to OUTN, INN to OUTP in the op-amp
     - 20 fF
     - 0 fF

.. image:: layout_dolf_opamp.png

dolf_opamp, from the tail at the bottom to the Miller capacitors at the top. The input pair is common-centroid in the
second band, with dummies and its own tap ring, and the two halves are mirrored about the vertical centre line.

.. image:: layout_dolf_cmfb.png

dolf_cmfb, with the four cross-coupled lvt pairs along the top, the trim mirror in the middle and the two integrator
capacitors across the bottom.

.. image:: layout_dolf_resistors.png

dolf_resistors, the twelve devices as 48 unit fingers in twelve rows inside a guard ring, each row ending in dummies,
with VGA and VGB on m4. The three pictures are made by ``make plots`` (doc/layout_plots.py) from build/gds.

Crossings
---------

The crossings that the specification's ranges allow beyond the locked corners (ss at 1.71 V with low passives at -40
and 125 C, ff at 1.71 V and 125 C, ff at 1.89 V and -40 C with high passives, tt at 1.71 and 1.89 V) were run once
outside CI on the extracted core with ``make crossings``, for the coverage, THD, stability, wake-up, start-up and power
benches. Every row held there. The range tops are at least 5.81 and 9.24 MHz, THD at most 0.74%, the phase margins at
least 69.8 (differential) and 55.8 degrees (common mode), and wake-up at most 1.31 us (doc/notes/crossings.rst).

Curves
------

.. image:: response_tt.png

Response at tt with each range tuned to both of its ends (peaking bench, extracted core).

.. image:: tuning_tt.png

f-3dB against VTUNE at tt (peaking bench sweep, extracted core). Both plots are made by ``make plots`` (doc/plots.py).
