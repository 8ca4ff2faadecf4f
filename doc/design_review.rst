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
     - ``signoff run signoff/ota.toml``: DRC in KLayout and Magic, LVS, capacitance extraction, the rows ``ota_gain`` and ``cmfb_sense_error`` on each cell alone, and the fault ``input_pair_finger`` caught by LVS. Every bench of ``signoff/yanpipe.toml`` simulates the extracted OTA and CMFB.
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
     - ``comparator_offset`` at m = 0 and m = 7 with 20 mismatch samples at tt and ss_cold. ``dnl``, ``inl`` and ``missing_codes`` on the ``model`` bench at ss_hot and ss_cold, ten samples each (README).
   * - R8
     - Untrimmed OTA offsets move all 15 flash levels together by about 57 mV (one sigma), so half of good parts would fail a 37.5 mV limit on raw flash levels.
     - blocks
     - Flash levels are judged after removing the shift of their stage-2 segment, and stage-2 levels after removing the shift of their stage-1 segment (see S1 for the statistic).
     - The tester (``meas/tester.tcl``) and its cases in ``tests/tester.test``, and ``tester_error`` on the ``model`` bench at ss_hot and ss_cold (README).
   * - R9
     - Twelve full-converter transients at 6 to 12 CPU-minutes each do not fit a 30-minute CI run on 8 cores.
     - blocks the CI aim
     - A full-converter run must stay under 8 CPU-minutes. Faults go on short benches only.
     - ``cpu_s`` and ``ripple_cpu_s`` printed by ``adc``, recorded in the README.
   * - R10
     - The settling budget assumed 50 ns and omitted Cf(1-β) and the CMFB caps from the load. With 37 ns left after late references, 150 MHz at ss_hot leaves 0.38 % against 0.2 %.
     - blocks
     - The target is MDAC1's loop crossover with the real load: 32 MHz or more at every corner, 48 MHz or more at typical.
     - ``crossover_mhz`` from ``loop``, held by the project's rows ``crossover`` and ``crossover_typical``. The ``settling`` row at every corner.
   * - S1
     - One stage-2 comparator 90 mV off shows only 67.5 mV once the mean of its stage-1 segment is removed, and a flash level 40 mV off shows 34 mV, so the tester passes a part whose codes are wrong by almost 1 LSB.
     - blocks
     - The tester removes the median shift of each segment, not the mean.
     - ``tests/tester.test``: a stage-2 level 90 mV off and a flash level 40 mV off are flagged, and parts with 57 mV OTA offsets are not. The ``model`` bench runs the tester on every sample's test-mode ramp, held by the project's row ``tester_error``.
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

The release-1 converter was reviewed as built, from its netlists and from runs at tt. Its findings continue the table as R11 to R18.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At every strobe the shared node's common mode falls by 175 to 257 mV within 1.5 ns while the taps move about 10 mV, so the signal pair loses its overdrive and the decision follows the tap pair. Flash thresholds near m = ±1 sit 0.26 to 0.30 V off.
     - blocks
     - Every comparator gate, signal and tap side alike, sits behind 100 kΩ of res_high_po with a 4 by 4 µm MIM (about 32 fF) to VSSA. Each unit's kick stays on its own gates, equal on both pairs, and reaches the shared node and its neighbours spread over several nanoseconds, mostly after the decision. The filter was first 20 kΩ with 100 fF, which loaded MDAC1 as a resistor near its crossover (41.4 MHz at tt against 48); at 100 kΩ the branch is nearly an open there (see the design notes).
     - The ``kick`` bench at every corner (trip error, common-mode dip, gate split and gate lag on MDAC2's real output). The extra load: ``crossover`` and ``crossover_typical`` from ``loop``, which loads each stage with its real sub-ADC or flash, and ``settling``, which prints ``gate_lag_mv``. The ``sndr`` rows at every corner.
   * - R12
     - The comparator bench drives its units through 1.5 kΩ and 500 fF with two or three units a node and strobes from a pulse source, so it shows about 48 mV of kick where the converter shows about 290 mV.
     - blocks
     - The ``kick`` bench puts all 15 flash units and SUB1's six on the ladder's taps and MDAC2's real output (extracted OTA), strobed by the clock generator, and searches the units at m = +7, −7, +1 and −1 with the common-mode error at −20 and +20 mV. It prints the common-mode dip, the gate split of the m = 7 unit and the worst trip error, held by the project's row ``kick_trip_error`` (±37.5 mV). The ``comparator`` bench fires the same bank and SUB1 on the same taps with the clock generator's strobe driver.
     - ``kick`` at every corner and ``comparator_offset`` at tt and ss_cold (results in the README).
   * - R13
     - Reset ties ``cmc`` to ``vcmref`` but leaves the outputs free, so they start 0.09 to 0.22 V from VCM and decay by 0.68 a period. The printed common-mode error is this start-up. In steady state the MDAC outputs sit 8 to 10 mV below VCM.
     - blocks
     - Reset also ties each OTA's outputs to VCM through a minimum native device. The sink replica is now two fingers of the sink's own width at its current density, the sharing switches on ``cmc`` are nfet_01v8_lvt with a wider PMOS beside each, and the SHA's CMFB shares while the SHA tracks, as the MDACs' do (see the design notes). The cell alone now meets its row: ``cmfb_sense`` reads −1.9 to −3.4 mV extracted.
     - ``ocm_startup_mv`` (samples 0 to 7) and ``ocm_steady_mv`` (samples 16 to 63) of ``adc``, and ``cmfb_sense_error`` in ``signoff/ota.toml``. The steady figure still misses 5 mV in the converter, which is now a design target (R25).
   * - R14
     - The strobe rose 0.15 ns after the early phase and 0.38 ns before the main phase fell, while a decision takes 1.4 ns, so the comparators integrated across the opening of the driving stage's feedback. The native top-plate switch turned off only about 64 ps before the tail conducted.
     - blocks
     - A buffer in each strobe path holds the strobe back until the top-plate switch is open. Each main phase rises with its early phase and falls after a 26 kΩ and 100 fF delay, at least 2.2 ns after the strobe at every corner, which covers the slowest decision of the split-tail comparator (see R18) plus 0.5 ns. The third rule, a common-mode kick within 20 mV, is not met: the split-tail core takes about twice the gate charge, and the bank dips MDAC2's outputs by 64 to 113 mV. Its trip points no longer follow the dip, because both pairs see it alike.
     - ``clkgen`` prints ``strobe_after_early_ns`` and ``main_after_strobe_ns`` at every corner, ``comparator`` prints the decision time and ``kick`` the dip and gate split (results in the README). The third rule is a design target (R25).
   * - R15
     - ngspice lowers trtol to 1 for the logic's XSPICE devices, which doubles the CPU time of a converter run. The ripple bench runs 140 periods in one process.
     - blocks the CI aim
     - ``xtrtol`` was tried at 7, 3 and 2 on the converter at tt against the default and failed at each, because the residues are integrated too coarsely: 41.3, 46.4 and 48.4 dB against 48.8 dB, with codes up to 3, 2 and 1 LSB off (see the design notes). The converter decks kept the default until CI passed its two hours, and now set ``xtrtol=2``, 27 % less CPU over thirteen periods at tt; the whole tt record against the default is in the README. The ``adc`` bench runs its rippled record as a second ngspice process beside the clean one, where the corner carries ``ripple_vpp``.
     - ``cpu_s`` and ``ripple_cpu_s`` of ``adc``, and CI's wall time in the README. A tt record cost 446 CPU-s on a core of its own at ``xtrtol=2`` (README), within the 480 s of the plan, and the ``cpu-budget`` row left ``signoff/pending``. What the tolerance costs in codes is R23.
   * - R16
     - The DAC sent a unit with ``up`` set and ``low`` clear to +ref, so the bubble 1,1,0,1,0,0 put three units high with three ones counted and moved the code by 32 LSB.
     - margin
     - Each unit goes to +ref when both of its decisions are set, to −ref when neither is, and to VCM otherwise, so every pattern's DAC level equals the count less three.
     - The ``dac`` bench steps the three units through all 64 decision patterns at every corner, held by the project's row ``dac_levels`` (no wrong level). The former selection logic gives 37 wrong levels there (scratch run at tt).
   * - R17
     - The OTA's cascode bias nets were named ``vrefp`` and ``vrefn``, like the reference pins.
     - margin
     - Renamed ``ncas_level`` and ``pcas_level`` after what they bias.
     - The netlists.
   * - R18
     - The m = 7 unit at ss_cold had a systematic +18 mV and a sigma of 7.6 mV, so about 0.6 % of outer units land beyond 37.5 mV.
     - margin toward ``dnl``
     - Each tap pair has a tail of its own on equal current sources, so the error between the signal and tap common modes cancels at the trip point, and the inputs are nfet_05v0_nvt of 12/1 µm (see the design notes). The nominal m = 7 trip error at ±20 mV of common-mode error is within 1.9 mV at tt and 2.7 mV at ff_cold.
     - ``comparator_offset`` at tt and ss_cold over 20 samples (results in the README). Each unit's sigma now comes from the ``model`` bench's 0.75 mV brackets over 20 samples at ss_hot and ss_cold, held by the project's ``trip_sigma`` rows; the units that miss 5 mV stand in ``signoff/pending`` (README).

The release-2 converter was reviewed as landed, from its netlists, a clean-clone CI run and a profile of its tt deck. Its findings continue the table as R19 to R21.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - An OTA offset in the SHA, MDAC1 or MDAC2 reaches the input as Vos_sha/0.84 + Vos1/(4 × 0.21) + Vos2/(16 × 0.21), which RSD cannot remove. The −0.1 dBFS test sine left 6.9 mV before the code saturates, while the worst SHA sample alone was 13.6 mV at the input, and the three separate offset rows each allowed more than the headroom.
     - blocks
     - The converter benches' test level is −0.5 dBFS, which leaves 0.6 V × (1 − 10^−0.025) = 33.5 mV. One project row, ``offset_total``, holds the sum above for each mismatch sample of the ``offset`` bench, and it replaces the three separate rows.
     - ``offset_total`` on the ``model`` bench at ss_hot and ss_cold over 20 samples, and that bench's ``sndr_db``, the model's SNDR with each sample's mismatch, printed for every sample (results in the README).
   * - R20
     - The comparator bench held the signal common mode 5 mV above the ladder midpoint, where the converter sits 8.0 to 11.5 mV from VCM. The m = 7 unit trips at about twice that error, and its decision at −12.2 mV took 1.65 ns, more than the clock generator's second strobe rule allowed for.
     - blocks
     - The comparator bench runs at its corner's measured steady common-mode error (8.7 mV at tt, 8.0 mV at ss_hot, 8.6 mV at ss_cold, 11.5 mV at ff_cold), with both signs, and the worse sign is the figure. The clock generator's second rule takes the slowest decision at either sign plus 0.5 ns.
     - ``comparator_offset`` at tt and ss_cold over 20 samples and the ``clkgen`` bench's ``main_margin_ns`` at every corner (results in the README). The steady common mode itself is a design target (R25), and the comparator bench also runs at the 20 MS/s common mode.
   * - R21
     - One converter record cost 2,915 to 3,328 CPU-s beside ten others in CI, so CI took 68.6 minutes and about 8.6 CPU-hours on 8 cores and could not fit a machine of this kind with 2 cores. The clock generator held 498 MOS instances, each extracted OTA 154 against 66 in its schematic, and the DAC select 36 kit-gate devices per unit pair.
     - blocks every landing
     - The clock generator is drawn at transistor level with 36 instances, the DAC select and the reset inverter are the project's own transistors, and the OTA and CMFB are simulated from the project's own extraction with one instance per schematic device. The rippled record runs inside the ``adc`` bench, so CI makes eight records, and the noise pre-run keeps only the analyses that the input figure needs. The profile of each change is in the design notes.
     - ``cpu_s`` of ``adc``, the ``profile`` bench, and CI's CPU and wall time in the README. CI's CPU is now held to 16 tt records of the same run (R28).

The release-2 closure was reviewed as landed, from a clean-clone CI run, an independent decode of its records and short benches at the locked corners and five crossings. Its findings continue the table as R22 to R28.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - ``doc/crossings.rst`` gives figures of an older circuit, ``crossings/crossings.toml`` has no ``extracted`` keys and no kick bench, and the thinnest cases (booster CMFB margin 53.8°, strobe margin 0.214 ns, kick dip 124.6 mV, MDAC1 output common mode 23.5 mV) sit at ff, 1.98 V and 85 °C, which neither set holds.
     - margin
     - ``make crossings`` on the final tree with the ``extracted`` keys of ``signoff/yanpipe.toml``, the corner ff at 1.98 V and 85 °C added, and the kick, startup and settling benches at every crossing; ``doc/crossings.rst`` rewritten from that run.
     - Planned with the logic and flow, on the final tree. Not run yet.
   * - R23
     - The converter decks set ``xtrtol=2``. The tt deck at the default tolerance gives 7 of 64 codes one LSB apart and 48.94 dB against 49.12 dB, and the same loosening once turned a failing ripple row into a passing one.
     - margin
     - Every converter figure in the README states its tolerance. A make target runs the clean and rippled records at the default tolerance outside CI, and the README and datasheet give both figures.
     - The tolerance is stated beside every converter figure in the README. The make target and its recorded run are planned with the logic and flow, on the final tree. Not run yet.
   * - R24
     - The kick bench's row says ±20 mV of common-mode error, but its decisions saw −30.8 and +18.2 mV at tt and −60.0 and +21.4 mV at ff_cold, and its trip errors were the midpoints of 12 mV brackets.
     - cosmetic
     - The bench holds the applied error just before each strobe and moves the ladder by it after the strobe, each search opens with an uncounted period at its threshold, and the run fails when a decision sees more than 3 mV from the target. It prints each bracket, and the row takes the bracket edge farthest from the threshold (see the design notes).
     - ``kick`` at every corner, which prints ``applied_error_mv`` (README).
   * - R25
     - The 5 mV common-mode budget and the 20 mV kick rule were sized for the shared-tail comparator and no longer measure a risk, while at 20 MS/s the outputs sit 25 to 28 mV from VCM, beyond what the kick and comparator benches apply.
     - margin
     - The ``adc`` bench prints, for every record, the largest distance from its threshold of any decision that disagrees with its input as held at the strobe. The ``common-mode`` and ``strobe-kick`` pending rows are design targets in the design notes. The comparator bench runs at the 20 MS/s common mode as well.
     - The project's rows ``decision_error_flash`` (37.5 mV) and ``decision_error_sub`` (75 mV) at every corner, and the stretch row ``comparator_offset_20msps``.
   * - R26
     - The first strobe rule watched the native half of the top-plate switch at VCMI, while the PMOS half opens as its gate rises through about 0.5 to 0.6 V, so the printed 48 to 52 ps overstated the margin at ff.
     - cosmetic
     - The ``clkgen`` bench takes each half's turn-off level from the kit model's threshold at the corner, with the switch's body bias (native device off below VCMI plus its threshold, lvt PMOS off above VCMI less its threshold), and the strobe must rise after the later of the two. The native half opens later, by 0.13 to 0.19 ns.
     - ``strobe_after_switch`` at every corner (README).
   * - R27
     - The noise bench and the adc bench of one corner shared the ``.noise`` decks through a store keyed by their text, so one bench's figures depended on the other's run.
     - blocks the sign-off's independence
     - The store is gone. The ``adc`` bench prints the noise decks' own figures from its own pre-run, the noise rows read them from ``adc``, and the noise bench is gone.
     - ``res_noise`` and ``res_noise_clkgen`` on ``adc`` at every corner.
   * - R28
     - CPU time differs between machines by 1.6 to 2 times, and held to two cores of the slower machine the landed CI took 108.4 of its 120 minutes.
     - blocks every landing
     - CI's CPU is held to 16 times the tt record's own ``cpu_s`` in the same run. The ``model`` bench runs one ngspice process a sample on the blocks each figure depends on and replaces the offset and mim benches, power and model agreement come from the ``adc`` bench's own runs, and the noise bench is gone. The README gives each bench's CPU in seconds and in tt records of the same run.
     - CI's CPU and wall time from a clean clone, as a multiple of the tt record, in the README: 10,698 CPU-s, 15.13 tt records of 707.0 CPU-s, in 24.3 minutes on eight cores (CI run of 136c063). Not yet run on two cores.

One case found after that review, at a crossing of the specification's ranges on the project's own bench, continues the table as R29.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - At ff, 1.62 V and 85 °C, mismatch took the OTA gain at +0.6 V to 63.8 dB, 5 of 20 samples below 66 dB.
     - blocks
     - Longer fold sources, wider cascodes, larger booster pairs.
     - ``ota_gain_mismatch_hot_lowv``, 20 samples.
