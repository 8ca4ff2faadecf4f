Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation. Each finding below is a failing case that was worked through the plan. The first review's findings are R1 to R10. The second review's cases are S1 to S3. Severity is "blocks" where the case breaks a binding row of the specification and "margin" where it only eats into one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-Vt switches at ss_cold and 1.62 V are both off from about 0.7 to 1.05 V, which holds VCM, VCMI and the middle of the signal.
     - blocks
     - Every switch pairs a pfet_01v8_lvt with a native nfet_03v3_nvt.
     - ``tgate`` bench over 0.45 to 1.15 V at ss_hot and ss_cold (results in the README). The ``sndr`` row at both ss corners.
   * - R2
     - A standard PMOS cascode at ss_cold needs its gate at 0.05 to 0.28 V, out of reach of the NMOS-input booster, so the OTA falls back to about 45 dB.
     - blocks
     - pfet_01v8_lvt cascodes and PMOS booster pair. The NMOS booster's CMFB reference comes from a replica of VDDA less the source's Vds and the cascode's VSG.
     - ``ota_gain`` at every corner, which also prints the booster output levels.
   * - R3
     - A switched-capacitor CMFB biased at VCM puts the output common mode on the control voltage, up to 65 mV from VCM. The two-pair comparator doubles that into a 130 mV threshold shift.
     - blocks
     - The CMFB takes ``vcmref``, the nominal control voltage from a replica in the OTA.
     - ``ocm_error_mv`` printed by ``adc`` and ``settling`` at every corner. The ``comparator`` bench runs with the signal common mode 5 mV off the ladder midpoint.
   * - R4
     - Kind ``models`` runs no DRC, LVS or extraction, so extracted rows could be signed on an unmatched netlist.
     - blocks
     - The drawn OTA and CMFB get their own configuration of kind ``analog``, and ``layout`` keys in ``signoff/yanpipe.toml``.
     - Not built yet: the layout comes with the corners release. Listed in ``signoff/pending``.
   * - R5
     - A booster left dead after power-up drops the gain to about 32 dB while the main CMFB still holds the output common mode, so a common-mode start-up check passes.
     - blocks
     - The OTA brings every booster loop and booster CMFB loop out as a pin pair that the parent joins. The start-up row measures gain error.
     - ``loop`` (``pm_booster_deg``, ``pm_booster_cmfb_deg``) and ``startup`` (``gain_error_pct``) at every corner.
   * - R6
     - 21 comparators fire on shared taps. A partner with 150 mV of overdrive kicks its taps by up to 20 mV, always in one direction.
     - margin
     - 1 pF of MIM on every tap.
     - The ``comparator`` bench fires the measured unit with its partner and a stage-1 unit on the same taps.
   * - R7
     - At 8 mV of comparator offset sigma, 0.5 LSB of DNL is only 3.3 sigma, and the outer flash taps double any common-mode error.
     - blocks
     - Offset sigma of 5 mV or less at the centre tap. Each signal input is paired against its tap. Output common mode within 5 mV of the ladder midpoint.
     - ``comparator_offset`` at m = 0 and m = 7 with 20 mismatch samples at tt and ss_cold. DNL, INL and missing codes come with the model.
   * - R8
     - Untrimmed OTA offsets move all 15 flash levels together by about 57 mV (one sigma), so half of good parts would fail a 37.5 mV limit on raw flash levels.
     - blocks
     - Flash levels are judged after removing the shift of their stage-2 segment, and stage-2 levels after removing the shift of their stage-1 segment (see S1 for the statistic).
     - Not built yet: the tester comes with the model release. Listed in ``signoff/pending``.
   * - R9
     - Twelve full-converter transients at 6 to 12 CPU-minutes each do not fit a 30-minute CI run on 8 cores.
     - blocks the CI aim
     - A full-converter run must stay under 8 CPU-minutes. Faults go on short benches only.
     - ``cpu_s`` printed by ``adc`` and ``ripple``, recorded in the README.
   * - R10
     - The settling budget assumed 50 ns and omitted Cf(1-β) and the CMFB caps from the load. With 37 ns left after late references, 150 MHz at ss_hot leaves 0.38 % against 0.2 %.
     - blocks
     - The target is MDAC1's loop crossover with the real load: 32 MHz or more at every corner, 48 MHz or more at typical.
     - ``crossover_mhz`` from ``loop``, held by the project's rows ``crossover`` and ``crossover_typical``. The ``settling`` row at every corner.
   * - S1
     - One stage-2 comparator 90 mV off shows only 67.5 mV once the mean of its stage-1 segment is removed, and a flash level 40 mV off shows 34 mV, so the tester passes a part whose codes are wrong by almost 1 LSB.
     - blocks
     - The tester removes the median shift of each segment, not the mean.
     - Not built yet: the tester comes with the model release, with one case of a stage-2 level 90 mV off and one of a flash level 40 mV off, both of which must be flagged. Listed in ``signoff/pending``.
   * - S2
     - With no CLK edge tied to ph1, the logic can capture each stage as it changes. Equal delays in the testbench hide it.
     - blocks
     - CLK rise ends ph1 and samples the input. D1 and D3 are registered on CLK rise and D2 on CLK fall, each half a period after it settles, and DOUT changes on the third rise after sampling.
     - ``adc``, whose post reads every stage a quarter period after it decides and fails the run if the bus differs from the corrected codes. The flow's input delays come with the logic release.
   * - S3
     - A settling bench with static decisions and its final value at 48 ns reads 0.17 % where the converter, with references 3 ns late, sees 0.38 %.
     - blocks
     - MDAC1's decisions come from a real stage-1 sub-ADC and clock generator, the measured amplify phase is stretched to 250 ns, and the final value is taken at its end.
     - ``settling`` at every corner, and the crossover rows.
