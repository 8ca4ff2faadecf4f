Crossing corners
================

The locked corners pair slow devices with high passives at 1.62 V and fast devices with low passives at 1.98 V. The crossings below break those pairings, and each block's short bench is run there once by ``make crossings`` (``crossings/crossings.toml``), on the extracted OTA and CMFB and the schematics of the other cells. The run is outside CI. The figures below come from one such run on the tree after commit eb16781, with no mismatch drawn.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 10 10

   * - Corner
     - Devices
     - VDDA (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - ss_cold_rcnom
     - ss
     - 1.62
     - −20
     - nominal
   * - ff_hot_lowv
     - ff
     - 1.62
     - 85
     - low
   * - ss_rclow
     - ss
     - 1.62
     - 85
     - low
   * - ff_rchigh
     - ff
     - 1.98
     - −20
     - high

Results
-------

Every block works at every crossing, and every figure that has a row in ``signoff/yanpipe.toml`` meets that row's limit. The startup bench was started at the four crossings and stopped before it finished, to free the machine for CI, so it has no result here. The comparator figure is the trip error of the worse of the m = 0 and m = 7 units with no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 14 14

   * - Figure (bench)
     - Limit
     - ss_cold_rcnom
     - ff_hot_lowv
     - ss_rclow
     - ff_rchigh
   * - switch on-resistance, worst (tgate)
     - ≤ 300 Ω
     - 214.3 Ω
     - 208.1 Ω
     - 269.3 Ω
     - 126.4 Ω
   * - switch on-resistance spread (tgate)
     - ≤ 150 Ω
     - 62.5 Ω
     - 12.7 Ω
     - 38.8 Ω
     - 8.3 Ω
   * - non-overlap (clkgen)
     -
     - 1.74 ns
     - 1.06 ns
     - 1.61 ns
     - 0.76 ns
   * - strobe after top-plate switch off (clkgen)
     - > 0
     - 0.24 ns
     - 0.16 ns
     - 0.22 ns
     - 0.11 ns
   * - main phase fall after strobe (clkgen)
     - decision + 0.5 ns
     - 4.17 ns
     - 2.34 ns
     - 2.83 ns
     - 3.55 ns
   * - slowest decision (comparator)
     -
     - 1.58 ns
     - 0.86 ns
     - 1.23 ns
     - 0.90 ns
   * - trip error, no mismatch (comparator)
     - ±37.5 mV
     - −10.2 mV
     - −10.3 mV
     - −10.3 mV
     - −10.3 mV
   * - DAC level errors (dac)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - OTA gain, lowest over ±0.6 V (ota_gain)
     - ≥ 66 dB
     - 83.3 dB
     - 72.7 dB
     - 78.2 dB
     - 87.5 dB
   * - MDAC1 loop phase margin (loop)
     - ≥ 60°
     - 85.5°
     - 84.1°
     - 84.7°
     - 85.6°
   * - SHA loop phase margin (loop)
     - ≥ 60°
     - 77.5°
     - 76.1°
     - 75.6°
     - 78.8°
   * - CMFB loop phase margin (loop)
     - ≥ 50°
     - 71.0°
     - 74.3°
     - 71.4°
     - 72.7°
   * - booster loop phase margin (loop)
     - ≥ 60°
     - 75.5°
     - 75.0°
     - 75.1°
     - 74.5°
   * - booster CMFB phase margin (loop)
     - ≥ 50°
     - 69.1°
     - 55.2°
     - 60.8°
     - 62.2°
   * - MDAC1 loop crossover (loop)
     - ≥ 32 MHz
     - 62.5 MHz
     - 51.9 MHz
     - 51.0 MHz
     - 62.1 MHz
   * - MDAC1 settling at 40 ns (settling)
     - ≤ 0.2 %
     - 0.0048 %
     - 0.0049 %
     - 0.011 %
     - 0.022 %

The lowest margins are the OTA's gain and the booster CMFB's phase margin with fast devices at 1.62 V and 85 °C, where the boosters' headroom is smallest. The settling bench's common-mode error eight periods after reset reaches 9.8 mV at ff_rchigh, which is the start-up of the switched-capacitor CMFB and not its steady state.
