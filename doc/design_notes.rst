Design notes
============

Each entry is a design failure met while building the converter: what failed, its cause and its fix. Figures are from the schematic at the corner named.

Transmission gate
-----------------

First cut too weak
   A 4 µm native nfet_03v3_nvt with a 4 µm pfet_01v8_lvt gave 551 Ω at tt and 584 Ω at ss_cold, against a 300 Ω budget. Both devices were too narrow. They are now 12 µm each (269 Ω worst, at ss_hot).

Low-Vt NMOS instead of the native device
   An nfet_01v8_lvt in place of the native device reached 4.7 kΩ at 0.85 V at ss_cold, because body effect leaves it nearly off at mid-rail. The native device stays.

Native device leakage
   The L = 0.5 µm native device leaks 40 nA at ss_hot with 0.7 V across it. L ≥ 0.6 µm cuts that to picoamperes, but its model bin's higher threshold nearly doubles the on-resistance (510 Ω at ss_hot). L stays at 0.5 µm, the bench prints the leakage, and no parent leaves a high-impedance node behind an off switch with a large voltage across it. The summing-node switches see almost none, because both sides sit at VCMI.

Clock generator
---------------

Strobe polarity
   The first lat2 chain had an even number of inversions. One inverter was added.

Non-overlap gap too short
   One clkdlybuf4s50 gave 0.65 ns at tt. Two give 1.02 ns at tt and 0.74 ns at ff_cold.

Phase-to-complement skew
   An inv_8 predriver into four inv_16 left 0.15 to 0.25 ns between a phase and its complement. An inv_16 predriver brings it to 0.11 ns at tt and 0.16 ns at ss_cold.

Slow strobe edge
   lat1 rose in 0.345 ns at ss_cold behind a clkinv_2 and an inv_8. An inv_4 followed by an inv_12 gives 0.285 ns.

Missing junction capacitance of kit gates
   The kit's standard-cell SPICE carries no ad, as, pd or ps, so the gates' diffusion capacitance is missing from every simulation (about 15 fF on an inv_16 output, some 5 % of a phase net). Delays and edges read slightly fast and the measured gap is a lower bound.
