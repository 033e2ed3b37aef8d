Crossings
=========

The five locked corners put slow transistors with high passives at low supply and fast transistors with low passives
at high supply. The specification's ranges also allow the crossings below, which crossings/dolf_crossings.toml adds to
the locked corners. ``make crossings`` runs each block's shortest bench (coverage, thd, stability, wakeup, startup and
power) at each crossing, one corner at a time and without mismatch, and judges every row of signoff/dolf.toml there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ss_hot_low_rc
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.71 V
     - 125 C
     - typical
   * - ff_cold_high_rc
     - ff
     - 1.89 V
     - -40 C
     - high
   * - tt_low_vdd
     - tt
     - 1.71 V
     - 27 C
     - typical
   * - tt_high_vdd
     - tt
     - 1.89 V
     - 27 C
     - typical

Results
-------

The figures below come from the schematic, with the same loop of ``signoff sim crossings/dolf_crossings.toml BENCH
--corner CORNER --samples 0`` that the make target runs, before the core was drawn. Every row held at every crossing
(105 row checks, none missed). Wake-up is the slowest of the bench's input and twice it at input common modes of 0.59
and 0.61 V. Coverage is given at the input common mode of 0.6 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Low range (MHz)
     - High range (MHz)
     - THD low / high
     - Phase margin, differential / common mode
     - Wake-up
     - Bias current
     - Supply power
   * - ss_cold_low_rc
     - 0.025 to 11.97
     - 0.040 to 18.78
     - 0.42 / 0.71%
     - 77.2 / 60.3 degrees
     - 1.11 us
     - 10.3 uA
     - 1.983 mW
   * - ss_hot_low_rc
     - 0.302 to 6.10
     - 0.492 to 9.70
     - 0.10 / 0.34%
     - 78.9 / 58.9 degrees
     - 0.94 us
     - 14.8 uA
     - 2.088 mW
   * - ff_hot_low_vdd
     - 0.470 to 5.83
     - 0.766 to 9.28
     - 0.23 / 0.48%
     - 92.5 / 58.6 degrees
     - 1.06 us
     - 11.9 uA
     - 2.058 mW
   * - ff_cold_high_rc
     - 0.068 to 13.22
     - 0.111 to 19.98
     - 0.32 / 0.52%
     - 69.8 / 71.8 degrees
     - 1.04 us
     - 7.3 uA
     - 2.204 mW
   * - tt_low_vdd
     - 0.150 to 8.09
     - 0.245 to 12.69
     - 0.18 / 0.40%
     - 85.1 / 64.3 degrees
     - 0.97 us
     - 9.9 uA
     - 2.009 mW
   * - tt_high_vdd
     - 0.151 to 10.25
     - 0.245 to 15.86
     - 0.17 / 0.39%
     - 84.8 / 67.6 degrees
     - 0.97 us
     - 10.2 uA
     - 2.270 mW

THD with the input common mode at 0.59 V moved by at most 0.01 percentage points, the 2x overload recovered within
2 mV in 0.22 to 0.24 us, and the input pins drew under 0.01 uA in power-down at every crossing. No block stopped working
or missed a row there, so no crossing is kept as a row of signoff/dolf.toml.

Extracted core
--------------

``make crossings`` was run again with dolf_opamp, dolf_cmfb and dolf_resistors extracted from their layouts, which the
configuration's layout keys select (22 minutes of wall time on 8 cores). Every row held at every crossing (108 row
checks, none missed).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Low range (MHz)
     - High range (MHz)
     - THD low / high
     - Phase margin, differential / common mode
     - Wake-up
     - Bias current
     - Supply power
   * - ss_cold_low_rc
     - 0.024 to 11.90
     - 0.039 to 18.63
     - 0.42 / 0.74%
     - 79.9 / 59.6 degrees
     - 1.06 us
     - 10.3 uA
     - 1.969 mW
   * - ss_hot_low_rc
     - 0.296 to 6.08
     - 0.483 to 9.65
     - 0.10 / 0.33%
     - 81.3 / 58.0 degrees
     - 0.92 us
     - 14.8 uA
     - 2.075 mW
   * - ff_hot_low_vdd
     - 0.471 to 5.81
     - 0.767 to 9.24
     - 0.24 / 0.48%
     - 93.9 / 55.8 degrees
     - 1.31 us
     - 11.9 uA
     - 2.055 mW
   * - ff_cold_high_rc
     - 0.069 to 13.17
     - 0.113 to 19.84
     - 0.34 / 0.55%
     - 70.5 / 68.2 degrees
     - 1.21 us
     - 7.3 uA
     - 2.202 mW
   * - tt_low_vdd
     - 0.149 to 8.06
     - 0.243 to 12.62
     - 0.18 / 0.41%
     - 87.4 / 62.4 degrees
     - 1.19 us
     - 9.9 uA
     - 2.001 mW
   * - tt_high_vdd
     - 0.149 to 10.21
     - 0.243 to 15.75
     - 0.17 / 0.40%
     - 87.3 / 64.7 degrees
     - 1.20 us
     - 10.2 uA
     - 2.261 mW

THD with the input common mode at 0.59 V moved by at most 0.02 percentage points, the 2x overload recovered within
2 mV in 0.22 to 0.24 us, and the input pins drew under 0.02 uA in power-down at every crossing. The lowest common-mode
margin, 55.8 degrees, is at ff_hot_low_vdd, and fast hot transistors set it on the locked corners too (54.4 degrees at
ff_hot).
