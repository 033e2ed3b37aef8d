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

Integration
-----------

Input
   The input common mode must be 0.6 V within +-10 mV. The outputs follow it, and the range tops, THD and wake-up
   are characterised at both ends of that tolerance (rows below). At dc the source sees R1 of each half, a MOSFET resistor
   of about 1 / (2 pi f-3dB sqrt(C1 C2)), which is 15 kohm at 2.5 MHz and 5.4 kohm at 7 MHz. A source resistance Rs
   adds to R1, so the passband gain falls by Rs/R1 and Q rises slightly. Every figure here is taken from 100 ohm per
   side, which costs 0.16 dB at 7 MHz.

Output
   Each output drives the ADC's sampling capacitor, characterised at 2 pF per side, besides C2 and R2. A larger load
   lowers the op-amp's second pole and the phase margins, and has not been characterised, nor has a resistive load.

VTUNE
   VTUNE drives only gates and 60 pF of MOS decoupling, and draws no dc current. It is characterised through 10 kohm.
   Its source impedance acts on THD through the gate feed (design review of the DOLF plan, section "Review of the
   first circuit": 0.706% at 1 ohm, 0.754% at 10 kohm and 0.784% at 100 kohm, high range at ff_cold, schematic). The
   settling of a VTUNE step has not been simulated.

RANGE
   A RANGE change while enabled connects VGB to the VTUNE node, and charge sharing dips VGA by at most 1.13%. VGA is
   back within 1% of its value after at most 0.6 us at every corner (wakeup bench, extracted core). The output then
   settles to the new cutoff, so about 1 us should be allowed after a RANGE edge before sampling.

EN and power-down
   With EN low the supply draws at most 0.31 uA and the input pins at most 0.012 uA. IBIAS may stay connected. The
   tuning state stays on the gates, and after EN rises the output settles to 1% within 1.31 us at every corner and at
   both ends of the input common-mode tolerance, with 200 and 400 mV of differential input.

Stopband
   The attenuation rises to about 40 dB near 50 MHz and then stops falling, because the signal feeds through the
   resistor network and the op-amp's falling gain (38.6 dB at 100 MHz, ff_hot). An ADC that samples above about
   100 MHz sees that floor, not the biquad's 40 dB per decade.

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
     - Bench
     - Min
     - Typ
     - Max
     - Unit
   * - passband gain
     - 1 MHz, low range at 4 MHz
     - function
     - 0.11
     - 0.14
     - 0.18
     - dB
   * - stopband attenuation
     - 20 MHz against 1 MHz, same run
     - function
     - 29.1
     - 29.4
     - 29.7
     - dB
   * - stopband attenuation
     - 50 MHz against 1 MHz
     - function
     - 40.4
     - 41.9
     - 43.0
     - dB
   * - stopband attenuation
     - 100 MHz against 1 MHz
     - function
     - 38.6
     - 41.9
     - 44.7
     - dB
   * - f-3dB, low range
     - VTUNE = 1.1 V
     - coverage
     - 0.019
     - 0.149
     - 0.536
     - MHz
   * - f-3dB, low range
     - VTUNE = VDD
     - coverage
     - 4.74
     - 9.18
     - 17.1
     - MHz
   * - f-3dB, high range
     - VTUNE = 1.1 V
     - coverage
     - 0.031
     - 0.243
     - 0.873
     - MHz
   * - f-3dB, high range
     - VTUNE = VDD
     - coverage
     - 7.50
     - 14.3
     - 25.9
     - MHz
   * - f-3dB at VTUNE = VDD, input common mode 0.61 V
     - ss_hot, low / high range
     - coverage
     - 4.66 / 7.38
     -
     -
     - MHz
   * - f-3dB at VTUNE = VDD, mismatch
     - ss_hot, low range
     - coverage
     - 4.70
     -
     - 4.74
     - MHz
   * - peaking
     - low range at 2.5 / 4.5 MHz
     - peaking
     - 0.13 / 0.17
     - 0.17 / 0.22
     - 0.24 / 0.32
     - dB
   * - peaking
     - high range at 4 / 7 MHz
     - peaking
     - 0.32 / 0.40
     - 0.40 / 0.51
     - 0.55 / 0.71
     - dB
   * - THD
     - 1 MHz, 400 mVpp, low range at 4 MHz
     - thd
     - 0.037
     - 0.177
     - 0.407
     - %
   * - THD
     - 1 MHz, 400 mVpp, high range at 4 MHz
     - thd
     - 0.161
     - 0.398
     - 0.790
     - %
   * - THD, input common mode 0.59 V
     - ff_cold, low / high range at 4 MHz
     - thd
     -
     -
     - 0.369 / 0.788
     - %
   * - THD, mismatch
     - tt, low / high range
     - thd
     - 0.181 / 0.396
     -
     - 0.257 / 0.492
     - %
   * - overload recovery
     - 800 mVpp burst at 1 MHz, low range at 4 MHz, to 2 mV of the final value
     - thd
     - 0.21
     - 0.24
     - 0.24
     - us
   * - dynamic range
     - low range at 2.5 / 4.5 MHz
     - dr
     - 60.0 / 66.6
     - 65.9 / 72.3
     - 68.2 / 72.3
     - dB
   * - dynamic range
     - high range at 4 / 7 MHz
     - dr
     - 61.8 / 67.0
     - 69.5 / 71.9
     - 71.1 / 71.9
     - dB
   * - output common mode minus the input's
     - dc
     - offset
     - 0.69
     - 0.84
     - 1.54
     - mV
   * - output common mode minus the input's, mismatch
     - tt, dc
     - offset
     - -2.16
     -
     - 4.95
     - mV
   * - differential output offset, mismatch
     - tt, dc
     - offset
     - -2.91
     -
     - 5.72
     - mV
   * - supply power
     - enabled, idle, with the 10 uA reference
     - power
     - 1.95
     - 2.13
     - 2.33
     - mW
   * - power-down current, VDD
     - EN low
     - power
     -
     - 0.001
     - 0.31
     - uA
   * - power-down current, INP plus INN
     - EN low, high range at VTUNE = VDD, 100 mV per side
     - power
     -
     - 0.003
     - 0.012
     - uA
   * - wake-up
     - EN to 1%, 200 mV input, low range at 2.5 MHz
     - wakeup
     - 0.98
     - 1.18
     - 1.28
     - us
   * - wake-up
     - 200 and 400 mV differential, input common mode 0.59 and 0.61 V
     - wakeup
     - 0.84
     -
     - 1.31
     - us
   * - phase margin, differential
     - VTUNE 1.1 V and VDD, both ranges
     - stability
     - 66.9
     - 87.3
     - 89.8
     - degrees
   * - phase margin, common mode
     - VTUNE 1.1 V and VDD, both ranges
     - stability
     - 54.4
     - 63.7
     - 64.7
     - degrees
   * - beta-multiplier current
     - after a 100 us ramp and an EN toggle
     - startup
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

Model
-----

dolf/model.py describes the filter at one corner from short block simulations that the model bench runs on the
extracted core at that corner: a dc sweep of dolf_resistors (each range's secant conductance against gate voltage,
channel potential and drain-source voltage), an ac sweep of its channel and gate-line capacitance, a dc run of the
range switch's gate feeds, the two MIM capacitors of the top cell, and the op-amp with its bias and CMFB in its loop
(differential gain, input capacitance, output common mode and .noise). The biquad is solved with each resistor as a
uniform RC line, the output noise from 4kTG of every resistor and the op-amp's input-referred density, and THD from
the periodic steady state of the nonlinear differential circuit with its gate lines. Nothing is typed in from a log.

The bench compares the model's f-3dB with the whole filter's at five VTUNE in each range, and the specification
allows 3% at every corner. At one point (high range at mid VTUNE) it also prints Q, noise and THD against the
transistors. From ``signoff sim signoff/dolf.toml model`` (``make records``), extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest f-3dB error
     - Q error
     - Noise error
     - THD, model / transistors
     - Op-amp gain-bandwidth at 10 MHz
   * - tt
     - 0.78%
     - -1.8%
     - +4.6%
     - 0.107 / 0.121%
     - 122.6 MHz
   * - ss_hot
     - 0.76%
     - -1.5%
     - +4.3%
     - 0.205 / 0.176%
     - 91.7 MHz
   * - ss_cold
     - 0.81%
     - -1.2%
     - +5.0%
     - 0.248 / 0.421%
     - 137.3 MHz
   * - ff_hot
     - 0.84%
     - -2.2%
     - +4.5%
     - 0.056 / 0.135%
     - 91.4 MHz
   * - ff_cold
     - 0.85%
     - -2.4%
     - +4.6%
     - 0.086 / 0.116%
     - 161.8 MHz

A THD point takes about 0.5 s on the model against about 9 s for one transistor THD transient at the same point, a
ratio of 14 to 18 over the corners (one run of the bench on this machine, 8 cores, one ngspice thread a run). The
model's THD misses the ripple that the CMFB leaves on the output common mode at twice the tone
(doc/notes/model_distortion.rst), so its THD and DR curves below are estimates of the accuracy shown in the table.
The THD and DR rows of the specification are judged on transistors. The first cuts of the model and how they were
mended are in doc/notes/model_cutoff.rst.

.. image:: model_f0.png

f-3dB against VTUNE at every corner on the model, with the transistor points of the model bench as markers. The
specified spans of the low (shaded) and high (hatched) ranges are marked.

.. image:: model_thd.png

THD against the input amplitude (1 MHz, peak per input side) at the four range ends, model. 0.1 V is the nominal
400 mVpp differential input.

.. image:: model_dr.png

Dynamic range across each range's specified span, model: the input at 1% THD over the input-referred noise from
1 kHz to 50 MHz. Where THD stays under 1% up to 0.4 V the swing sets the signal. The model's DR is lowest at the low
range's bottom at ff_cold (58.2 dB), where its THD is higher than the transistors'. The dr bench gives 60.03 dB there
on transistors.

.. image:: model_noise_tt.png

Differential output noise density at the four range ends at tt, model.

The tables behind these plots are in records/ with the command that wrote them (``make records``).

Curves
------

.. image:: response_tt.png

Response at tt of the whole filter at five VTUNE from 1.1 V to VDD in each range (model bench, extracted core).

.. image:: wakeup_tt.png

Wake-up at tt (wakeup bench, extracted core): EN rises at 2 us with 200 mV of differential dc input and the low range
tuned to 2.5 MHz, and RANGE goes high at 8 us, which joins VGB to VTUNE. Both plots are made by ``make plots``
(doc/plots.py).
