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

The OTA's figures at the crossings are in the next section, from the present OTA.

OTA at the crossings of supply and temperature
----------------------------------------------

The OTA's benches were run on the tree of commit 08a836b, with the project's extraction of the OTA and CMFB and the schematics of the other cells, at every crossing of 1.62 and 1.98 V with −20 and 85 °C for tt devices with nominal passives, ss with high and ff with low (``signoff sim signoff/yanpipe.toml`` with ``--at``). The ota_gain bench ran nominal devices and 20 fixed-seed mismatch samples at each crossing, and loop, settling and startup ran nominal devices. Every figure meets its row. The lowest gain is at ff, 1.62 V and 85 °C, where the project row ``ota_gain_mismatch_hot_lowv`` holds it in CI, and the lowest booster CMFB margin is 54.4° at ff, 1.98 V and 85 °C. The MDAC1 and MDAC2 loop margins stay between 90.5° and 100.2° and the main CMFB's between 76.4° and 88.4°. The swaps of passives against devices were not run on this OTA.

.. list-table::
   :header-rows: 1
   :widths: 8 8 7 8 8 9 8 8 8 8 8 8

   * - Devices
     - Passives
     - VDDA (V)
     - Temperature (°C)
     - OTA gain (dB)
     - OTA gain, worst of 20 samples (dB)
     - SHA phase margin (°)
     - booster phase margin (°)
     - booster CMFB phase margin (°)
     - MDAC1 crossover (MHz)
     - MDAC1 settling at 40 ns (%)
     - SHA gain error after power-up (%)
   * - tt
     - nominal
     - 1.62
     - −20
     - 91.6
     - 84.20
     - 70.2
     - 71.4
     - 65.2
     - 62.7
     - 0.023
     - 0.012
   * - tt
     - nominal
     - 1.62
     - 85
     - 84.9
     - 77.65
     - 70.1
     - 71.8
     - 59.7
     - 49.1
     - 0.043
     - 0.015
   * - tt
     - nominal
     - 1.98
     - −20
     - 98.0
     - 93.77
     - 70.8
     - 69.8
     - 63.5
     - 68.8
     - 0.004
     - 0.003
   * - tt
     - nominal
     - 1.98
     - 85
     - 94.4
     - 89.98
     - 70.3
     - 70.2
     - 58.1
     - 52.9
     - 0.029
     - 0.019
   * - ss
     - high
     - 1.62
     - −20
     - 92.5
     - 84.50
     - 70.6
     - 72.6
     - 69.3
     - 63.4
     - 0.101
     - 0.015
   * - ss
     - high
     - 1.62
     - 85
     - 87.0
     - 79.27
     - 71.1
     - 72.7
     - 63.3
     - 47.3
     - 0.166
     - 0.009
   * - ss
     - high
     - 1.98
     - −20
     - 98.6
     - 93.98
     - 71.7
     - 71.0
     - 67.3
     - 67.5
     - 0.059
     - 0.001
   * - ss
     - high
     - 1.98
     - 85
     - 95.3
     - 90.64
     - 71.4
     - 71.3
     - 61.6
     - 50.7
     - 0.114
     - 0.006
   * - ff
     - low
     - 1.62
     - −20
     - 90.4
     - 83.61
     - 69.5
     - 70.3
     - 60.9
     - 64.7
     - 0.004
     - 0.007
   * - ff
     - low
     - 1.62
     - 85
     - 81.5
     - 75.13
     - 69.3
     - 70.9
     - 55.9
     - 51.8
     - 0.013
     - 0.043
   * - ff
     - low
     - 1.98
     - −20
     - 97.3
     - 93.47
     - 69.9
     - 68.5
     - 59.3
     - 70.6
     - 0.005
     - 0.007
   * - ff
     - low
     - 1.98
     - 85
     - 92.8
     - 88.81
     - 69.3
     - 69.2
     - 54.4
     - 56.1
     - 0.008
     - 0.060
