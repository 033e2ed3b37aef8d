Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each row below is a failing case that they showed, how the plan or the circuit answers it, and the bench or run that covers it. Rows 10 and 11 come from a second reading of the plan and the specification. Rows 12 to 20 come from the review of the first circuit, which ran copies of the landed schematic. Rows 21 to 23 and 30 come from a review of the signed-off filter with mismatch at the fast corners (finding 24, on the drawn top, is answered with the whole filter's layout; 25 to 29 belong to the tuning loop). Rows 31 to 36 come from a review of the CMFB with resistive sensing, on copies of its schematic, and rows 37 and 38 from runs on the whole filter's extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - With the output common mode taken from a VDD/3 divider, R1 and R2 sit at different channel potentials and the passband gain moves by +2.3 dB at ff_cold and -1.7 dB at ss_cold. The typical corner hides it.
     - high
     - The CMFB compares OUTP with INP and OUTN with INN, so the outputs follow the input common mode. Poly dividers take the two common modes, one from OUTP and OUTN and one from INP and INN, and no fixed reference sets either.
     - function bench at every corner (function_passband); output_cm_v is printed
   * - 2
     - THD at the bottom of each range. N is pinned by the range tops at ss_hot, so the high range tuned to 4 MHz runs near 0.08 V effective overdrive at ff_cold, and the common-mode motion of X remodulates every resistor. Estimates reach 3.1% at ff_cold.
     - high
     - N is set at the coverage floor plus 5%. The remedies are tried as recorded attempts in the distortion note.
     - thd bench at every corner and 10 mismatch samples; dr bench; the distortion note
   * - 3
     - A resistor body on the common mode in a deep n-well lowers the threshold but steepens the body effect, adds no overdrive at a fixed cutoff and raises THD.
     - medium
     - Body on VSS, no deep n-well. The comparison is recorded.
     - thd bench; the body comparison in the distortion note
   * - 4
     - An input pair at 1.25 uA per square gives about 1.1 mS and 59 MHz GBW, which eats the coverage margin at the high range's top, and its n-well on VDD leaves 0.17 V of tail headroom at ss_cold.
     - medium
     - The pair runs near 0.2 uA per square with its n-well on the common source.
     - stability bench at the four tuning extremes; coverage at ss_hot; dr noise
   * - 5
     - The binding coverage case is the low range's top (N of at least 1.78), not the high range's.
     - medium
     - N is set from simulation of the low range's top at ss_hot plus 5%.
     - coverage bench at every corner
   * - 6
     - CI time. Rerunning the filter benches in every drawn cell's configuration and an undercosted dr bench would take CI to 35 to 41 minutes.
     - medium
     - Each drawn cell's configuration will carry one short row. The 1% THD input comes from a search by steps, one level a transient, confirmed to within 1% of THD, because the amplitude-squared law mispredicts it with the gate feed (doc/notes/dr_search.rst). With the rows over mismatch the filter's sign-off takes about 12 minutes on 8 cores, with each drawn cell's parallel fingers joined in its extracted netlist (doc/notes/joined_fingers.rst).
     - CI wall time in the README
   * - 7
     - At ff_hot with low capacitance the output noise is 158 to 163 uV, so 60 dB needs 0.46 Vpp at 1% THD.
     - low
     - Dynamic range is measured at each range end and corner.
     - dr bench at every corner
   * - 8
     - Pulling NBIAS to VSS in power-down leaves the 10 uA reference flowing into the IBIAS diode.
     - low
     - Power-down opens the IBIAS diode's gate connection and clamps NBIAS to VSS, so the pin carries no current. The bench feeds IBIAS from a PMOS mirror off VDD.
     - power bench (down_ua at ff_hot)
   * - 9
     - RANGE going high shares the charge of VGB with VGA and drops VGA by up to 37.5%, and a pfet_01v8 transmission gate barely conducts at ss_cold.
     - low
     - pfet_01v8_lvt in the transmission gates. VGA and VGB each hang on 40 kohm from VTUNE, and 60 pF (20 times the small devices' gates) sits on VTUNE ahead of them, so the dip stays near 1%.
     - range bench (range_settle, the tone through the filter; VGA and VGB printed)
   * - 10
     - Coverage binds on extracted transistors, but the coverage bench runs on schematics only. Parasitics of an interleaved resistor array at OUT, S and X can take the high range's top at ss_hot under 7 MHz with VTUNE already at VDD.
     - high
     - The coverage bench runs on the top cell with dolf_opamp, dolf_cmfb and dolf_resistors extracted from their layouts at every corner, against the same four limits. N keeps 5% over the floor for it. The range tops at ss_hot are 4.739 and 7.500 MHz there, and the bottoms at ff_hot 0.536 and 0.873 MHz.
     - coverage bench in signoff run signoff/dolf.toml (extracted core)
   * - 11
     - An input common mode of 0.65 V, inside the plan's +-50 mV, lowers the overdrive of every channel. At ss_hot the range tops fell to 4.31 and 6.82 MHz on the schematic.
     - high
     - The input common-mode tolerance is narrowed to +-10 mV, which the 5% coverage margin absorbs. The tops at 0.61 V are 4.64 and 7.31 MHz.
     - rows coverage_low_top_input_cm_high and coverage_high_top_input_cm_high in signoff/dolf.toml (ss_hot, input common mode 0.61 V)
   * - 12
     - The dynamic range at the range bottoms missed 60 dB at ff_hot (59.43 dB low at 2.5 MHz, 59.64 dB high at 4 MHz). A per-device noise summary there gave 179.5 uV at the output, 141 uV from the resistors and 110 uV from the op-amp, of which 66 uV was NMOS flicker noise in the folding sinks, the CMC devices and the NMOS cascodes.
     - high
     - The folding sinks and the NBIAS unit went to L = 2 um at the same W/L and the tail to 450 uA. The CMFB's slow path, which sat in triode at ff_hot, was resized, and that lowered THD at the range bottoms as well. The op-amp's part at ff_hot is 95 uV (the 60 uV aim is not reached, because NMOS thermal noise at this bias is about 2.5 times 4kT gm), and the dynamic range is at least 60.03 dB at every range end and corner, on the schematic and on the extracted core (the low range's bottom at ff_cold, where THD sets it). The 60.5 dB aimed at and the 66 dB stretch row at tt (65.86 dB extracted) are missed and stay in signoff/pending. Three attempts are recorded in doc/notes/dynamic_range.rst.
     - dr bench at every corner; the noise summary in the note
   * - 13
     - The gate feed's THD gain depends on the gate lines' capacitance, which layout sets: 0.754% at ff_cold in the high range with 60 fF, 0.929% with 0.5 pF, 1.096% with 1 pF.
     - high
     - Each drawn gate line carries at most 0.3 pF of wire capacitance, on high metal, with no grounded shield beside it. The budget is stated in the resistor array's note and checked on its extraction: VGA 99 fF, VGB 54 fF. THD in the high range at ff_cold is 0.790% on the extracted core.
     - thd bench on the extracted core
   * - 14
     - Coverage after extraction. 0.3 pF at X and 0.15 pF from OUT to S took the range tops at ss_hot to 4.448 and 7.034 MHz, and to 4.372 and 6.919 MHz with a 0.61 V input common mode.
     - high
     - Budgets of at most 2% of C1 at X (0.18 pF) and 3% of C2 between OUT and S (60 fF) are set in the notes of the resistor array and the op-amp and checked on their extractions (46.9 fF at X, 0 fF from OUT to S). The range tops at ss_hot are 4.739 and 7.500 MHz on the extracted core, 4.657 and 7.377 MHz at 0.61 V, so the resistors' W/L was not set again.
     - coverage rows on the extracted core, both input common modes
   * - 15
     - At enable VGA was kicked from 1.35 to 1.75 V and the differential output swung from -0.35 to +0.48 V before settling at 0.2 V. Wake-up met the row with a 20% margin that the drawn gate lines would take some of.
     - medium
     - The wakeup bench prints the gate kick and the output's overshoot of its step. The kick comes from the output common mode, which reaches VDD for about 0.1 us when PBIAS turns the output loads on before the first stage holds the drivers (doc/notes/wake_up.rst). On the extracted core VGA moves by at most 0.28 V and wake-up is at most 1.31 us.
     - wakeup bench at every corner and at the crossings
   * - 16
     - The stopband floors near -39 dB at 100 MHz, where feedthrough through the resistor network and the op-amp's falling gain take over from the biquad.
     - low
     - The function bench prints the attenuation at 50 and 100 MHz from its AC run, and the datasheet gives it.
     - function bench; datasheet
   * - 17
     - bench/stability.sp repeated the Tian-probe algebra four times in 234 lines.
     - low
     - One probed fixture subcircuit instanced four times and one loop over the four tuning cases, 107 lines, with the same figures at ff_hot and ss_cold.
     - stability bench
   * - 18
     - In power-down the class-A drivers conducted, so the input pins drove current through R1 and R2 into VSS (115 to 498 uA in the review's case) while VDD carried under 0.2 uA.
     - medium
     - Two switches on ENB hold the drivers' gates at VSS, so the outputs float at the input common mode. With 100 mV per side in the high range at VTUNE = VDD the input pins carried 55.9 to 71.3 uA before and carry under 0.01 uA now. The power bench prints it, with a row of the project's own at every corner.
     - power bench (power_down_input)
   * - 19
     - The review read the kit's res_high_po as silent in .noise, so the 40 kohm gate feeds, the Miller-zero resistors and the bias resistors would make no noise there.
     - low
     - The combined models that the sign-off simulations load give res_high_po thermal noise in both its head and body, and every poly resistor appears in the per-device noise summary. The gate feeds add about 1e-4 uV at the differential output. Their phase modulation of the 1% THD tone is a large-signal effect that .noise cannot show, and the review's estimate of it (about 0.1 dB) stands in the dynamic range note.
     - dr bench; doc/notes/dynamic_range.rst
   * - 20
     - Wake-up was set by the CMFB's integrator node TRIM climbing from about 6 mV to 0.86 V: 1.78 us at ss_cold with 400 mV differential and a 0.61 V input common mode.
     - medium
     - The integrator capacitor is split in two halves that power-down presets to the two outputs, and enable joins them, so TRIM starts at the input common mode. Wake-up is at most 1.30 us on the schematic and 1.31 us on the extracted core at every corner with 200 and 400 mV differential at 0.59 and 0.61 V.
     - wakeup bench (wakeup_margin, at most 1.6 us) at every corner and at the crossings
   * - 21
     - The output common mode minus the input's had a sigma of 2.26 mV over 10 samples at tt (worst 4.95 mV against +-5), set by the offset of the CMFB's slow pairs and mirror, and the passband gain follows it at about 0.07 dB per mV: at ff_cold the passband row spanned -0.03 to +0.47 dB over 20 samples.
     - high
     - Resistive common-mode sensing: the two common modes are taken from poly dividers, and one fast and one slow pair of 80 x 8 um lvt devices compare the midpoints (doc/notes/cmfb_offset.rst, seven recorded attempts). Sigma is 0.66 mV over 30 samples at tt on the extracted CMFB (0.57 to 1.02 mV over three sets of 30 seeds, doc/notes/joined_fingers.rst), -1.37 to +1.19 mV; the passband at ff_cold spans 0.03 to 0.23 dB over 20 samples, and 0.01 to 0.29 dB with the low range at 2.5 MHz. Common-mode margin 56.3 degrees (ff_hot), wake-up 1.34 us, power 2.137 mW at tt.
     - rows output_cm_mismatch (30 samples), output_cm_sigma, function_passband_mismatch and function_passband_bottom_mismatch (20 samples, ff_cold); the cell's own configuration signoff/dolf_cmfb.toml
   * - 22
     - The dynamic range at the low range's bottom at ff_cold was 60.03 dB, inside the +-5% THD window of the level search, and two mismatch samples gave 1.075 and 1.090% THD at the nominal 1% level. THD at 400 mVpp with the low range at 2.5 MHz was 1.17% at ff_cold, which no row checked.
     - high
     - The search steps the level and confirms 1% to within +-1% of THD (doc/notes/dr_search.rst). The resistive CMFB and its matched dividers raised the figure to 60.59 dB nominal and 60.17 to 60.71 dB over 10 samples (doc/notes/dynamic_range.rst, three recorded attempts); the other bottoms over mismatch keep at least 63.12 dB. THD at 400 mVpp at the low range's bottom is printed at every corner (1.063% at ff_cold) and stated in the datasheet with the gate feed's 0.1 dB derating.
     - dr bench; rows dr_low_bottom_mismatch and dr_high_bottom_mismatch (10 samples at ff_cold and ff_hot)
   * - 23
     - The RANGE toggle was timed on a 1% band of VGA, which near 2.5 MHz is 6 to 13% of f0, from a dc input and in one direction only.
     - medium
     - The range bench runs a 1 MHz tone through the filter with the low range tuned to 2.5 MHz from 10 kohm and times each RANGE edge until the tone's amplitude and phase stay within 1% and 1 degree of their final values: at most 1.12 us rising and 0.54 us falling at every corner. VGA comes within 0.5 mV of its final value after 2.82 to 3.19 us rising and 0.87 us falling. No VTUNE decoupling or gate-feed change was needed.
     - row range_settle (at most 2 us, every corner)
   * - 24
     - Only the core was extracted: dolf_bias and dolf_range_switch were schematic, C1, C2 and every route between cells were ideal or estimated, and no OUT-to-S coupling, gate-line coupling outside the array or MIM bottom-plate capacitance was modelled. The low range's top at ss_hot at 0.61 V on the worst sample was estimated at 4.615 MHz, 2.6% of margin, which about 100 fF from OUT to S would take.
     - medium
     - The whole filter is drawn (layout/dolf.py with the bias block and range switch drawn too) and every row runs on its extraction. OUT to S is 2.5 fF, X 65 fF beyond C1, the gate lines 120 and 76 fF. The low range's top at ss_hot is 4.680 MHz, 4.599 MHz at 0.61 V and 4.601 MHz on the worst of 10 samples at 0.61 V. Magic's extraction counted C1's and C2's plates once more as wiring (4.3%), which alone took the top to 4.498 MHz; the filter's netlist leaves that part out (doc/notes/layout_dolf.rst, a 'tool:' item in signoff/pending).
     - every row of signoff/dolf.toml on the top's extraction; row coverage_low_top_input_cm_high_mismatch; signoff/dolf_top.toml
   * - 30
     - THD of the high range at 4 MHz at ff_cold spanned 0.73 to 0.96% over 10 samples (nominal 0.79%): mismatch between the halves added up to 0.55% of HD2 to the HD3, so a 3 sigma part exceeded 1%. The THD rows over mismatch ran at tt only.
     - high
     - With the resistive CMFB the samples' HD2 came mostly from its dividers: a leg's resistor mismatch put part of the differential output on the midpoint, and the common-mode loop moved the outputs at the tone (0.63% of HD2 on the worst sample with 0.35 x 11 um legs). Divider legs of three matched 1.89 x 18.6 um units and 10 um switches leave 0.65 to 0.81% (high) and 0.40 to 0.49% (low) at ff_cold, and at most 0.60% at ss_cold, over 10 samples.
     - rows thd_low_mismatch_cold and thd_high_mismatch_cold (10 samples at ff_cold and ss_cold), aim rows at 0.9%
   * - 31
     - The divider switches at w = 1 um, l = 0.15 um were 2.9 to 3.6 kohm at the slow corners, a third of a leg, with 8 to 13% spread between parts: at ss_cold 4 of 10 samples had THD over 1% (2.08% at worst, nearly all HD2), and with 400 mV of differential dc input the output common mode spread from -10 to +12 mV over 30 samples.
     - high
     - Switches at w = 10 um, l = 0.5 um, 0.45 kohm at ss_cold: 0.47 to 0.56% THD on the same samples and -1.6 to +1.2 mV with the differential input on the schematic; -1.65 to +1.39 mV over 10 samples at ss_cold and ss_hot in the run.
     - rows thd_high_mismatch_cold and output_cm_differential_mismatch
   * - 32
     - Wake-up over mismatch at ss_cold with 400 mV of differential input reached 1.45 us on one sample, against the 1.6 us margin row, which runs on the nominal part.
     - medium
     - None beyond the switch resize of row 31: that sample keeps 0.15 us to the 1.6 us margin and 0.55 us to the specification's 2 us, and the nominal worst is 1.34 us. Wake-up has no row over mismatch.
     - wakeup_margin row (nominal, every corner and both input common modes)
   * - 33
     - The switches' resistance varied with the signal, a second-order term on the midpoints.
     - low
     - The larger switches of row 31 make it about a twentieth of a leg.
     - thd rows over mismatch
   * - 34
     - THD near the range tops rose with the resistive CMFB (model bench's check point, high range at 7.06 MHz, tt, 400 mVpp: 0.197% on transistors against 0.121% before), so the dynamic range at the tops fell by 4 to 5 dB.
     - low
     - None: every top keeps at least 65.56 dB (ff_hot) against 60; the cause is not separated by a run (doc/notes/dynamic_range.rst).
     - dr bench at every corner
   * - 35
     - The CMFB's input divider loads the input pins: the differential input impedance at tt fell from 34.8 to 14.3 kohm, which costs 0.13 dB from 100 ohm sources.
     - low
     - Stated in the datasheet; every figure is taken from 100 ohm per side.
     - function bench (gain from the pins)
   * - 36
     - The passband at the low range's bottom reached +0.356 dB on one schematic sample at ff_cold, beside the plan's +-0.35 dB budget for the common-mode offset.
     - low
     - The row's limit is the specification's +-0.5 dB; the extracted core gives at most 0.29 dB over 20 samples.
     - row function_passband_bottom_mismatch
   * - 37
     - With the whole filter extracted, the model's f-3dB is up to 2.92% above the transistors' (ss_cold, high range at VTUNE = 1.1 V) against the 3% row, and about 1% above them over the rest of each range. The model's blocks come from the leaf cells' own extractions and the schematic's C1 and C2, so the routes between the cells and the drawn capacitor units are not in it.
     - low
     - None yet: the row is met with 0.08 percentage points to spare.
     - model bench at every corner (model_cutoff)
   * - 38
     - Wake-up settles later with the fingers apart, as Magic writes them, than on the joined netlist behind the datasheet's figures.
     - low
     - The datasheet asks users to allow the specification's 2 us.
     - wakeup rows, joined netlist only

Changes after design work
-------------------------

The first circuits changed the plan in the ways below. Each is covered by the benches named, and none has yet been
reviewed as the plan was.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Change
     - Reason
     - Covered by
   * - Resistors at L = 8 um and W/L 1.5, set from the low range's top at ss_hot plus 5%
     - THD falls with longer L at the same coverage (doc/notes/distortion.rst)
     - thd and coverage benches
   * - VGA and VGB fed through 40 kohm with no decoupling of their own; 60 pF on VTUNE instead
     - the gates follow the channel common mode, which lowers THD by 8% to 54% at tt, ss_cold and ff_cold in both ranges
     - thd, dr and wakeup benches
   * - CMFB with a slow integrating path beside the diode-loaded DDA; its NBIAS port is dropped
     - the diode-loaded DDA left the output common mode up to 46 mV low (doc/notes/cmfb_offset.rst)
     - function and stability benches
   * - Op-amp tail at 350 uA and PMOS cascode sources at 50 uA, with a clamp pair on NBIAS
     - the folding sinks dominate the op-amp's noise, and a second DC state existed at ss_cold (doc/notes/opamp_latch.rst)
     - stability, dr and function benches
   * - Input common-mode tolerance +-10 mV instead of +-50 mV
     - finding 11
     - the two input common-mode rows
   * - Folding sinks and the NBIAS unit at L = 2 um, tail at 450 uA
     - flicker and thermal noise of the op-amp at the range bottoms (finding 12)
     - dr and stability benches
   * - CMFB slow path with W/L 2 pairs of 32 um2, and a split integrator capacitor preset from the outputs in power-down; after the op-amp's extraction, mirror and steal device at W/L 8 and 2.5 uA tails
     - the slow path sat in triode at ff_hot, wake-up waited for TRIM (findings 12 and 20), and the extracted op-amp took the common-mode margin to 50.9 degrees
     - offset, function, stability and wakeup benches
   * - ENB ports on the op-amp and the CMFB; the bias block exports ENB
     - power-down isolation of the input pins and the integrator preset (findings 18 and 20)
     - power and wakeup benches
   * - CMFB with resistive common-mode sensing: output and input dividers of poly resistors, one fast diode-loaded pair and one slow 80 x 8 um pair comparing the midpoints, the slow pair on its own output divider; one leg of each divider on in power-down
     - the slow path's offset (findings 21, 22 and 30), and wake-up from the right midpoint voltages
     - offset, function, thd, dr, stability and wakeup benches; signoff/dolf_cmfb.toml
   * - Extracted cells simulated with their parallel fingers joined (make pex, dolf/fingers.py)
     - the rows over mismatch took the filter's sign-off to 72 minutes with every finger a transistor (doc/notes/joined_fingers.rst)
     - every bench of signoff/dolf.toml; the cells' own configurations keep Magic's netlists
   * - RANGE settling measured by its own bench on a tone through the filter, and the wakeup bench without a RANGE edge
     - finding 23
     - range bench
   * - The whole filter drawn: the bias block and range switch drawn, the top placing the five cells with C1 and C2 as MIM arrays, the estimated route capacitors gone from spice/dolf.sp, and every row run on the top's extraction
     - finding 24
     - every bench of signoff/dolf.toml; signoff/dolf_top.toml, dolf_bias.toml and dolf_range_switch.toml
   * - The stability bench cuts the op-amp's outputs in the top's flat extraction (dolf/cut.py) instead of keeping its own copy of the top, and the start-up bench runs the bias block inside the whole filter
     - a flat extraction has no op-amp instance to cut, and the bias block is no longer a netlist of its own
     - stability and startup benches
   * - The two circuit faults are made in the schematic and the layout alike, and a layout fault of the top is added
     - a drawn cell is simulated from its extraction, so a schematic patch alone changes nothing the benches see
     - faults of signoff/dolf.toml and signoff/dolf_top.toml
