DOLF datasheet
==============

DOLF is a fully differential second-order Butterworth low-pass filter for SKY130 with a cutoff tuned by one voltage
from 2.5 to 7 MHz in two ranges. It is a MOSFET-C multiple-feedback biquad around one fully differential op-amp, with
a passband gain of 0 dB from INP-INN to OUTP-OUTN. The whole filter is drawn as one cell, and every figure here
comes from its extraction unless it says otherwise.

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
the gates follow the common mode of their channels above about 1 MHz while their DC value is VTUNE. RANGE may change
while enabled; the filter's response settles within 1.12 us (section Integration). The settling of a VTUNE step has not
been simulated.

The op-amp is a PMOS-input folded cascode (pair pfet_01v8_lvt, n-well on the common source) with NMOS common-source
class-A outputs, Miller capacitors of 2.74 pF and 970 ohm nulling resistors. The CMFB takes the output common mode
from a divider of poly resistors between OUTP and OUTN, and the input common mode from one between INP and INN (each leg
three matched 1.89 x 18.6 um units, about 10.2 kohm, behind a 10 um switch). A fast diode-loaded pfet_01v8_lvt pair
compares the two midpoints and sets CMC, and a slow pair of 80 x 8 um devices on its own output divider drives an
integrator (2 x 4.5 pF) that trims CMC until the two common modes are equal. The output common mode is within 0.31 mV
of the input's at every corner, with a standard deviation of 0.66 mV over 30 mismatch samples at tt. The bias block
mirrors the 10 uA IBIAS current into NBIAS and PBIAS and makes the cascode gates from a beta multiplier with start-up.

EN low pulls every bias line to its rail, opens the IBIAS diode and stops the beta multiplier. ENB holds the class-A
drivers off, so the outputs float near the input common mode and the input pins draw under 0.02 uA. The tuning state
stays on the gates, and the CMFB's integrator capacitor is preset from the outputs. One leg of each divider stays on
(OUTN and INP, which sit at the same voltage while the filter is off), so the midpoints wake at the right voltage.
After EN rises the output is within 1% of its final value within the specification's 2 us (section Characteristics).

Integration
-----------

Input
   The input common mode must be 0.6 V within +-10 mV. The outputs follow it, and the range tops, THD and wake-up
   are characterised at both ends of that tolerance (rows below). At dc the source sees R1 of each half, a MOSFET resistor
   of about 1 / (2 pi f-3dB sqrt(C1 C2)), which is 15 kohm at 2.5 MHz and 5.4 kohm at 7 MHz, and the CMFB's input
   divider adds about 21 kohm between INP and INN (two legs of 10.2 kohm and their switches at tt). A source resistance
   Rs adds to R1, so the passband gain falls by Rs/R1 and Q rises slightly. Every figure here is taken from 100 ohm per
   side, which costs 0.16 dB at 7 MHz.

Output
   Each output drives the ADC's sampling capacitor, characterised at 2 pF per side, besides C2 and R2. A larger load
   lowers the op-amp's second pole and the phase margins, and has not been characterised, nor has a resistive load.
   The CMFB's two output dividers already load OUTP-OUTN with about 10 kohm, which the figures include.

VTUNE
   VTUNE drives only gates and 60 pF of MOS decoupling, and draws no dc current. It is characterised through 10 kohm.
   Its source impedance acts on THD through the gate feed (design review of the DOLF plan, section "Review of the
   first circuit": 0.706% at 1 ohm, 0.754% at 10 kohm and 0.784% at 100 kohm, high range at ff_cold, schematic). The
   settling of a VTUNE step has not been simulated.

RANGE
   A RANGE change while enabled connects VGB to the VTUNE node (0 to 1) or pulls it to VSS (1 to 0). The range bench
   runs a 1 MHz tone through the filter with the low range tuned to 2.5 MHz and VTUNE fed through 10 kohm, and times
   each edge until the tone's amplitude and phase stay within 1% and 1 degree of their final values: at most 1.12 us
   for 0 to 1 and 0.54 us for 1 to 0 at every corner. The tone is measured over one period centred on each instant,
   so no figure can fall under half a period (0.5 us), and 1 to 0 is at that floor. Charge sharing moves VGA by 9.0 to 11.8 mV on 0 to 1, and VGA comes within 0.5 mV of its final
   value after 2.82 to 3.19 us; on 1 to 0 it moves under 0.9 mV. The tail is the 60 pF on VTUNE recharging through the
   source, so the time grows with the VTUNE source's impedance. At tt:

   .. list-table::
      :header-rows: 1

      * - VTUNE source
        - Tone settled, 0 to 1 / 1 to 0
        - VGA within 0.5 mV, 0 to 1 / 1 to 0
      * - 1 kohm
        - 0.66 / 0.54 us
        - 0.96 / 0.69 us
      * - 10 kohm
        - 1.06 / 0.54 us
        - 2.96 / 0.69 us
      * - 100 kohm
        - 3.64 / 0.54 us
        - 8.92 / 7.23 us

   From ``signoff sim signoff/dolf.toml range --corner tt --at rtune=1k,100k`` and the 10 kohm case of
   ``signoff run signoff/dolf.toml``. Allow 1.2 us after a RANGE edge before sampling from a source of 10 kohm or
   less, and about 4 us from 100 kohm.

EN and power-down
   With EN low the supply draws at most 0.31 uA and the input pins at most 0.02 uA. IBIAS may stay connected. The
   tuning state stays on the gates, and after EN rises the output settles to 1% within the specification's 2 us at
   every corner and at both ends of the input common-mode tolerance, with 200 and 400 mV of differential input. The
   wake-up figures in Characteristics come from the netlist with parallel fingers joined. With the fingers apart, as
   Magic writes them, the output settles later, so allow 2 us after EN before sampling.

Stopband
   The attenuation is 44.4 dB or more at 50 MHz and 51.9 dB or more at 100 MHz, where it falls more slowly than the
   biquad's 40 dB per decade, because the signal feeds through the resistor network and the op-amp's falling gain. An
   ADC that samples above about 100 MHz sees that slope.

Characteristics
---------------

Minimum, typical (tt) and maximum over the five locked corners (tt 1.8 V 27 C; ss 1.71 V and ff 1.89 V at -40 and
125 C, passives high at ss and low at ff), from one ``signoff run signoff/dolf.toml`` (44 of 44 rows met) on the
extraction of the whole drawn filter (capacitance only, parallel fingers joined and the MIM plates that Magic counts
as wiring taken out, doc/notes/layout_dolf.rst). The row at 0.61 V over mismatch comes from ``signoff sim
signoff/dolf.toml coverage --corner ss_hot`` on the same netlist. Rows over mismatch give the least and greatest of
their fixed-seed samples at the corner named, beside the nominal part's rows.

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
     - 0.09
     - 0.11
     - 0.14
     - dB

   * - passband gain, 20 mismatch samples
     - ff_cold, 1 MHz, low range at 4 MHz
     - function
     - 0.04
     -
     - 0.23
     - dB

   * - passband gain
     - 1 MHz, low range at 2.5 MHz, pin to pin (ac)
     - function
     - 0.09
     - 0.12
     - 0.15
     - dB

   * - passband gain, 20 mismatch samples
     - ff_cold, 1 MHz, low range at 2.5 MHz, pin to pin (ac)
     - function
     - 0.00
     -
     - 0.30
     - dB

   * - stopband attenuation
     - 20 MHz against 1 MHz, same run
     - function
     - 29.3
     - 29.7
     - 30.0
     - dB

   * - stopband attenuation
     - 50 MHz against 1 MHz
     - function
     - 45.3
     - 45.5
     - 45.7
     - dB

   * - stopband attenuation
     - 100 MHz against 1 MHz
     - function
     - 51.3
     - 52.7
     - 54.0
     - dB

   * - f-3dB, low range
     - VTUNE = 1.1 V
     - coverage
     - 0.019
     - 0.149
     - 0.531
     - MHz

   * - f-3dB, low range
     - VTUNE = VDD
     - coverage
     - 4.68
     - 9.07
     - 16.9
     - MHz

   * - f-3dB, high range
     - VTUNE = 1.1 V
     - coverage
     - 0.031
     - 0.241
     - 0.860
     - MHz

   * - f-3dB, high range
     - VTUNE = VDD
     - coverage
     - 7.39
     - 14.1
     - 25.6
     - MHz

   * - f-3dB at VTUNE = VDD, input common mode 0.61 V
     - ss_hot, low / high range
     - coverage
     - 4.60 / 7.27
     -
     -
     - MHz

   * - f-3dB at VTUNE = VDD, 10 mismatch samples
     - ss_hot, low / high range
     - coverage
     - 4.68 / 7.39
     -
     - 4.71 / 7.46
     - MHz

   * - f-3dB at VTUNE = VDD, input common mode 0.61 V, 10 mismatch samples
     - ss_hot, low range
     - coverage
     - 4.60
     -
     - 4.63
     - MHz

   * - peaking
     - low range at 2.5 / 4.5 MHz
     - peaking
     - 0.11 / 0.14
     - 0.14 / 0.19
     - 0.19 / 0.27
     - dB

   * - peaking
     - high range at 4 / 7 MHz
     - peaking
     - 0.26 / 0.34
     - 0.33 / 0.43
     - 0.43 / 0.60
     - dB

   * - THD
     - 1 MHz, 400 mVpp, low range at 4 MHz
     - thd
     - 0.104
     - 0.239
     - 0.412
     - %

   * - THD
     - 1 MHz, 400 mVpp, high range at 4 MHz
     - thd
     - 0.225
     - 0.426
     - 0.671
     - %

   * - THD
     - 1 MHz, 400 mVpp, low range at 2.5 MHz
     - dr
     - 0.206
     - 0.470
     - 1.052
     - %

   * - THD
     - 1 MHz, 400 mVpp, low range at 4.5 MHz / high range at 7 MHz
     - dr
     - 0.091 / 0.086
     - 0.208 / 0.197
     - 0.384 / 0.362
     - %

   * - THD, input common mode 0.59 V
     - ff_cold, low / high range at 4 MHz
     - thd
     -
     -
     - 0.412 / 0.665
     - %

   * - THD, 10 mismatch samples
     - tt, low / high range at 4 MHz
     - thd
     - 0.238 / 0.419
     -
     - 0.255 / 0.451
     - %

   * - THD, 10 mismatch samples
     - ff_cold, low / high range at 4 MHz
     - thd
     - 0.412 / 0.649
     -
     - 0.441 / 0.726
     - %

   * - THD, 10 mismatch samples
     - ss_cold, low / high range at 4 MHz
     - thd
     - 0.356 / 0.475
     -
     - 0.373 / 0.549
     - %

   * - THD, 10 mismatch samples
     - ff_cold, 400 mVpp, low range at 2.5 MHz
     - dr
     - 1.049
     -
     - 1.085
     - %

   * - overload recovery
     - 800 mVpp burst at 1 MHz, low range at 4 MHz, to 2 mV of the final value
     - thd
     - 0.06
     - 0.23
     - 0.23
     - us

   * - dynamic range
     - low range at 2.5 / 4.5 MHz
     - dr
     - 60.7 / 66.2
     - 68.0 / 67.4
     - 70.5 / 72.9
     - dB

   * - dynamic range
     - high range at 4 / 7 MHz
     - dr
     - 63.9 / 65.6
     - 72.1 / 67.3
     - 74.0 / 72.3
     - dB

   * - dynamic range, 10 mismatch samples
     - ff_cold, low range at 2.5 MHz / high range at 4 MHz
     - dr
     - 60.4 / 66.4
     -
     - 60.7 / 67.9
     - dB

   * - dynamic range, 10 mismatch samples
     - ff_hot, low range at 2.5 MHz / high range at 4 MHz
     - dr
     - 67.1 / 63.5
     -
     - 70.2 / 64.3
     - dB

   * - output common mode minus the input's
     - dc
     - offset
     - -0.31
     - -0.13
     - -0.05
     - mV

   * - output common mode minus the input's, 30 mismatch samples
     - tt, dc; standard deviation 0.90 mV
     - offset
     - -2.44
     -
     - 1.29
     - mV

   * - output common mode minus the input's, 10 mismatch samples
     - ss_cold and ss_hot, 200 mV differential dc input
     - offset
     - -1.42
     -
     - 1.96
     - mV

   * - differential output offset, 30 mismatch samples
     - tt, dc
     - offset
     - -4.94
     -
     - 3.35
     - mV

   * - supply power
     - enabled, idle, with the 10 uA reference
     - power
     - 1.96
     - 2.14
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
     - 0.008
     - 0.020
     - uA

   * - wake-up
     - EN to 1%, 200 mV input, low range at 2.5 MHz, fingers joined
     - wakeup
     - 0.93
     - 1.00
     - 1.29
     - us

   * - wake-up
     - 200 and 400 mV differential, input common mode 0.59 and 0.61 V, fingers joined
     - wakeup
     - 0.87
     -
     - 1.32
     - us

   * - RANGE settling, tone within 1% and 1 degree
     - 0 to 1 / 1 to 0, low range at 2.5 MHz, VTUNE through 10 kohm
     - range
     - 0.94 / 0.52
     - 1.06 / 0.54
     - 1.12 / 0.54
     - us

   * - phase margin, differential
     - VTUNE 1.1 V and VDD, both ranges
     - stability
     - 68.8
     - 89.9
     - 92.3
     - degrees

   * - phase margin, common mode
     - VTUNE 1.1 V and VDD, both ranges
     - stability
     - 55.5
     - 61.0
     - 63.4
     - degrees

   * - beta-multiplier current
     - after a 100 us ramp and an EN toggle, inside the filter
     - startup
     - 7.3
     - 10.0
     - 14.5
     - uA


The supply power row of the specification is judged at tt alone; the other corners are printed by the same bench. The
differential offset is printed only, with no row. The attenuation at 50 and 100 MHz and the gain with the low range at
2.5 MHz come from AC runs at the part's working point; the other passband and stopband figures from one transient.

Dynamic range is the 1 MHz input at 1% THD in rms over the output noise from 1 kHz to 50 MHz divided by the passband
gain. It binds at the low range's bottom at ff_cold (60.66 dB nominal, 60.44 dB on the worst of 10 samples), where THD
is 1.05% at the nominal 400 mVpp and reaches 1% just under 0.1 V peak per side (doc/notes/dynamic_range.rst). The
gate feeds' own noise modulates the tone's phase, which .noise cannot show; by estimate it lowers every dynamic range
figure by about 0.1 dB, so the binding figure is about 60.6 dB nominal and 60.3 dB on the worst sample.

The output common mode's standard deviation is 0.90 mV over the 30 samples on this netlist, against 0.66 mV on the
earlier netlist of the drawn core. The samples draw other values on each netlist; three further sets of 30 seeds on
the core gave 0.57 to 1.02 mV (doc/notes/joined_fingers.rst), so the cell's standard deviation is about 0.8 mV.

Layout
------

The whole filter is drawn as one cell, dolf, of 174.0 x 530.3 um (0.092 mm2), by ``layout/dolf.py`` from the five
leaf cells, C1 and C2 as MIM arrays and straps on fixed tracks. The resistor array sits on the bottom edge, C1 over
the range switch's decoupling, then the op-amp, the CMFB and the bias block, with the two halves mirrored about the
vertical axis. ``make views`` writes build/gds/dolf.gds and its abstract build/lef/dolf.lef (each pin on its own
metal, every metal blocked elsewhere). The pins are on the boundary:

=======  =====  ======  ==================
Pin      Layer  Edge    Centre (um)
=======  =====  ======  ==================
VDD      m3     left    (0.5, 379.40)
VSS      m4     top     (1.0, 529.28)
INP      m3     left    (0.5, 330.40)
INN      m3     right   (173.5, 330.40)
OUTN     m3     left    (0.5, 4.0)
OUTP     m3     right   (173.5, 4.0)
VTUNE    m2     right   (173.5, 101.48)
RANGE    m2     right   (173.5, 103.48)
IBIAS    m2     right   (173.5, 475.63)
EN       m2     right   (173.5, 481.38)
=======  =====  ======  ==================

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Own row (cell configuration)
     - Extracted
   * - dolf (top)
     - 174.0 x 530.3 um
     - parasitic budgets of the routes, LEF judged
     - see below
   * - dolf_opamp
     - 76.4 x 136.2 um
     - gain-bandwidth into the filter's load, at least 100 MHz
     - 174.1 MHz at tt
   * - dolf_cmfb
     - 96.8 x 116.5 um
     - bandwidth of the fast path, at least 50 MHz
     - 162.4 MHz at tt
   * - dolf_resistors
     - 57.6 x 56.7 um
     - one resistor at VTUNE = VDD in the high range, at most 5.36 kohm
     - 4.39 kohm at tt
   * - dolf_range_switch
     - 110.6 x 85.5 um
     - VGA and VGB within 1 mV of VTUNE where they follow it, VGB under 10 mV in the low range
     - under 0.002 mV / 0.1 mV
   * - dolf_bias
     - 49.8 x 67.4 um
     - one NBIAS unit's current for 10 uA in, 9.5 to 10.5 uA
     - 9.73 to 9.78 uA

The rows come from ``signoff run signoff/CELL.toml`` for each cell (signoff/dolf_top.toml for the top), each on its
cell's extracted netlist, and each cell passes DRC in KLayout and Magic and LVS in netgen in the same runs. Magic's
antenna rules from the kit's tech file find no violation in the whole filter; the worst gate reaches 0.48 of its
limit (``make antenna``). The parasitic budgets, checked on the extractions (MIM plates left out, see
doc/notes/layout_dolf.rst):

.. list-table::
   :header-rows: 1

   * - Net or pair
     - Budget
     - Extracted
   * - XP, XN in the whole filter (2% of C1)
     - 180 fF
     - 64.9 / 65.0 fF
   * - OUTN to SP, OUTP to SN in the whole filter (3% of C2)
     - 60 fF
     - 2.5 fF
   * - VGA, VGB in the whole filter (each gate line)
     - 300 fF
     - 120.4 / 75.5 fF
   * - VGA, VGB in the resistor array
     - 300 fF
     - 99.0 / 54.0 fF
   * - VGA, VGB in the range switch
     - 50 fF
     - 1.1 / 1.4 fF
   * - INP to OUTN, INN to OUTP in the op-amp
     - 20 fF
     - 0 fF
   * - CMC in the CMFB
     - 10 fF
     - 8.8 fF
   * - OUTP, OUTN / INP, INN in the CMFB
     - 15 fF
     - 3.8 / 1.5 fF
   * - OUTP to INP, OUTN to INN in the CMFB
     - 1 fF
     - 0.007 fF
   * - CMFB midpoints: CMO, CMI, SCMO
     - 25, 40, 40 fF
     - 11.7, 18.9, 38.4 fF

.. image:: layout_dolf.png

dolf, the whole filter: the resistor array and C2 at the bottom, C1 over the range switch, the op-amp, the CMFB and
the bias block at the top right.

.. image:: layout_dolf_opamp.png

dolf_opamp, from the tail at the bottom to the Miller capacitors at the top. The input pair is common-centroid in the
second band, with dummies and its own tap ring, and the two halves are mirrored about the vertical centre line.

.. image:: layout_dolf_cmfb.png

dolf_cmfb, with the divider columns and their switches at the top centre, the fast pair under them, the mirror and
the tails at the sides, the slow pair across the full width and the two integrator capacitors across the bottom.

.. image:: layout_dolf_resistors.png

dolf_resistors, the twelve devices as 48 unit fingers in twelve rows inside a guard ring, each row ending in dummies,
with VGA and VGB on m4.

.. image:: layout_dolf_range_switch.png

dolf_range_switch, the VTUNE decoupling in four rows, which C1 covers in the top, and the switches and gate feeds
along its left edge.

.. image:: layout_dolf_bias.png

dolf_bias, the four decoupling capacitors at the top and the matched mirror, beta-multiplier and resistor rows under
them. The pictures are made by ``make plots`` (doc/layout_plots.py) from build/gds.

Crossings
---------

The crossings that the specification's ranges allow beyond the locked corners (ss at 1.71 V with low passives at -40
and 125 C, ff at 1.71 V and 125 C, ff at 1.89 V and -40 C with high passives, tt at 1.71 and 1.89 V) were run once
outside CI with ``make crossings`` on the extracted core inside the schematic top, before the whole filter was drawn, for the coverage, THD, stability, wake-up, start-up and power
benches. Every row held there. The range tops are at least 5.76 and 9.10 MHz, THD at most 0.60%, the phase margins at
least 73.1 (differential) and 57.8 degrees (common mode), and wake-up at most 1.23 us (doc/notes/crossings.rst).

Model
-----

dolf/model.py describes the filter at one corner from short block simulations that the model bench runs on the
leaf cells' own extractions at that corner (build/pex, made by ``make pex``): a dc sweep of dolf_resistors (each range's secant conductance against gate voltage,
channel potential and drain-source voltage), an ac sweep of its channel and gate-line capacitance, a dc run of the
range switch's gate feeds, the two MIM capacitors of the top cell, and the op-amp with its bias and CMFB in its loop
(differential gain, input capacitance, output common mode and .noise). The biquad is solved with each resistor as a
uniform RC line, the output noise from 4kTG of every resistor and the op-amp's input-referred density, and THD from
the periodic steady state of the nonlinear differential circuit with its gate lines. Nothing is typed in from a log.

The bench compares the model's f-3dB with the whole filter's at five VTUNE in each range, and the specification
allows 3% at every corner. At one point (high range at mid VTUNE) it also prints Q, noise and THD against the
transistors. From ``signoff sim signoff/dolf.toml model`` (``make records``), the transistors on the extracted filter:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest f-3dB error
     - Q error
     - Noise error
     - THD, model / transistors
     - Op-amp gain-bandwidth at 10 MHz
   * - tt
     - 2.49%
     - -0.6%
     - +5.6%
     - 0.105 / 0.197%
     - 121.6 MHz
   * - ss_hot
     - 2.83%
     - -0.4%
     - +5.5%
     - 0.195 / 0.238%
     - 90.7 MHz
   * - ss_cold
     - 2.92%
     - -0.3%
     - +6.0%
     - 0.243 / 0.386%
     - 137.4 MHz
   * - ff_hot
     - 2.32%
     - -0.8%
     - +5.5%
     - 0.054 / 0.148%
     - 90.8 MHz
   * - ff_cold
     - 1.64%
     - -1.1%
     - +5.6%
     - 0.086 / 0.149%
     - 160.5 MHz

A THD point takes 1.1 to 1.9 s on the model against 3.5 to 4.1 s for one transistor THD transient at the same point
(extracted filter with its fingers joined), a ratio of 2 to 4 over the corners (one run of the bench on this
machine, 8 cores, one ngspice thread a run). The model's THD is 18 to 64% low at this point
(doc/notes/model_distortion.rst), and its f-3dB is about 1% high over each range and up to 2.9% at VTUNE = 1.1 V,
because the routes between the cells and the drawn capacitor units are not in its blocks (design review, row 37). Its THD and DR curves below are estimates of the accuracy shown in the table. The THD and DR rows of the specification are judged on transistors. The first cuts of the model and how they were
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
range's bottom at ff_cold (58.2 dB), where its THD is higher than the transistors'. The dr bench gives 60.66 dB there
on transistors.

.. image:: model_noise_tt.png

Differential output noise density at the four range ends at tt, model.

The tables behind these plots are in records/ with the command that wrote them (``make records``).

Curves
------

.. image:: response_tt.png

Response at tt of the whole filter at five VTUNE from 1.1 V to VDD in each range (model bench, extracted filter).

.. image:: wakeup_tt.png

Wake-up at tt (wakeup bench, extracted filter): EN rises at 2 us with 200 mV of differential dc input and the low range
tuned to 2.5 MHz. Both plots are made by ``make plots``
(doc/plots.py).
