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

Driver fingers in the converter's run time
   The kit's netlist of an inv_12 or inv_16 cell is 24 or 32 separate transistors, and the eleven phase and strobe drivers were 424 of the converter's devices, each evaluated at every Newton iteration. Each driver is now one pfet_01v8_hvt and one nfet_01v8 of the cell's finger size with m = 12 or 16. The first cut set nrd and nrs to 0, where the cell netlist leaves the kit's default of 0.14/W, and ph1 rose in 0.636 ns against 0.688 ns with the cell (clkgen bench, tt). With the default contact resistance and no diffusion areas, as in the cell netlist, the clock generator bench gives every figure the same to six digits at tt. Thirteen periods of the tt converter deck, four runs side by side, took 469 CPU-s against 537 s with the cells, at the same time points (6456 accepted against 6461).

Transistor-level redraw
   The clock generator is now 36 MOS instances of the kit's devices, each driver one pfet_01v8 and one nfet_01v8 with nf, against 208 with the kit gates and single-device drivers. Four failures came up on the way (clkgen bench, schematic). The strobe rose only 40 to 60 ps after ph1e passed 1.0 V, because one inverter separates them and a faster ph1e fall made it worse; a strobe nfet as wide as its pfet and a 4 µm ph1e nfet fixed it, where a gate resistor gave 0.15 ns but slowed lat2 to 0.33 ns. Taking ph2's start from ph1b, which leads ph1 by 0.2 ns, cut the non-overlap to 0.72 ns at tt, and a 4.8 µm feedback MIM brought it to 1.11 ns. ph2 rose 1.6 ns after ph2e at ss_cold behind a 2 µm pfet filling 140 fF, and 8 µm with nf 2 gives 0.56 ns. ph2 fell in 0.38 ns behind a 4 µm sharpener pfet, and a 10 µm sharpener with a 16 µm ph2 nfet gives 0.32 ns.

OTA and CMFB
------------

PMOS bias and fold level
   With standard pfet_01v8 devices the fold nodes sat 0.6 V below VDDA and the ibias pin at 0.54 V, because their threshold near 1 V broke the mixed-device replica. Every PMOS in the OTA is now a pfet_01v8_lvt.

Gain of 62.6 dB at ss_cold
   The PMOS booster's CMFB sensed with a PMOS pair that had no headroom at 1.62 V, so its tail entered triode and the NMOS cascode sources rose to 0.68 V. An lvt NMOS sensing pair, whose VGS tracks the cascode's, now controls the booster's PMOS sources.

Booster loop margin of 31 to 34 degrees
   The booster's own cascode node put a pole near 450 MHz. The output branches now carry 15 µA with 10 µA per input device, and each booster output carries at least 100 fF of MIM.

Booster CMFB margin of -3 degrees
   The control diode drove three times its own size of long devices. The controlled devices now equal the diode.

Booster cascodes in triode
   At ss_hot, and at ff with 85 °C and 1.62 V, the booster cascodes' bias did not track the booster output levels. They are now biased from the replica references.

CMFB common-mode error of up to 217 mV
   Charge injection of the 12 µm transmission gates into the 25 fF refresh caps moved the output common mode by -125 mV at tt and +217 mV at ss_cold. The CMFB switches are minimum-size native and lvt pairs drawn in the cell, which keep the error within 3.1 mV at every corner.

CMFB start-up from the rail
   The common-mode control node has no DC path and carries about 1 pF of gate, so after the operating point the switched-capacitor CMFB took about 3.5 µs to pull the outputs from the rail, and the first whole-converter run showed a common-mode error of 940 mV. Reset now presets each OTA's cmc to its replica level through a minimum native device, so the operating point starts at the settled state.

Output common mode under supply ripple
   With 50 mVpp on VDDA the converter lost 3.2 dB at tt and 6.7 dB at ss_cold (ripple bench). Each VDDA step moved the output common mode of every OTA by about 40 mV, which then decayed by 0.68 a period, so the outer comparators saw a threshold shift of up to about 80 mV. The PMOS fold sources were driven by ``cmc``, whose level must follow VDDA, while the switched-capacitor CMFB's sense caps hold the difference between ``cmc`` and the outputs. Capacitance from ``cmc`` to VDDA cannot help, because the loop must still restore the same gate-source voltage and the sense caps then move the outputs by the full step.

   The CMFB now drives the NMOS output sinks, whose gate-source voltage is referred to VSSA, and the fold sources take a fixed bias from their own cascoded diode replica, which follows VDDA. A new cascoded replica of the sink gives ``vcmref``. With the same ripple the output common mode moves by about 5 mV at ss_cold, and the rippled record gives 47.6 dB there against 42.3 dB before (ripple bench, one process of 140 periods, schematic).

Start-up common mode with the sink control
   In that same run the clean record fell to 40.4 dB at ss_cold, because its first samples carried a common-mode error of −87 mV. Reset holds ``cmc`` at ``vcmref``, and the sink needs a gate voltage 7 mV (tt) to 14 mV (ss_cold) below it. Released, ``cmc`` can only move through the sense caps, which share it with about 0.7 pF of sink gate, so the outputs move by about eight times that error and the refresh removed only a third of it each period. The refresh caps are now 100 fF instead of 25 fF, so two thirds of the error go each period. The settling bench at ss_cold then reads −3.1 mV eight periods after reset, and the CMFB loop margin falls from 86.7 to 70.0 degrees there (loop bench, schematic).

Gain at ff, 1.62 V and 85 °C with mismatch
   With fast devices, low passives, 1.62 V and 85 °C, 5 of 20 fixed-seed samples missed 66 dB, the worst at 63.84 dB at +0.6 V against 72.38 dB on nominal devices (ota_gain, extracted, the project row at that crossing). Two causes added up. The fold sources (220/0.5 µm) had an intrinsic gain of about 13 at tt (2.8 mS against 215 µS), so the PMOS half set the output resistance and lost it fast as the fold node rose. The boosters' own offsets then moved one half's nodes, because each booster pair was 1 to 2 µm² and its loads had more transconductance than the pair. At this crossing the fold nodes split by 10.4 mV rms and the NMOS cascode sources by 14.5 mV rms, up to 38 mV, and the gain fell at whichever end of the range squeezed the displaced node (ota_gain deck with operating-point prints, schematic, 20 samples). In the worst sample a threshold shift of one of the NMOS-input booster's sinks moved the fold split by 1.35 times as much and one of its PMOS sources by 1.6 times, and a shift of one of the PMOS-input booster's sinks moved the source split by 4.0 times as much.

   The fold sources are now 440/1 µm with their replica diode at 44/1 µm, which halves their output conductance at the same current and vdsat. The PMOS cascodes are 120/0.35 µm. The NMOS-input booster pair is 8/1 µm and its sinks and CMFB diodes 6/1 µm. The PMOS-input booster pair is 32/1 µm, and the NMOS-input booster's output caps are 7.8 µm MIM to hold its crossover. The splits fall to 4.2 and 7.4 mV rms, and over 20 samples at each of the twelve crossings of supply and temperature with tt, ss and ff devices the worst gain is 75.13 dB at the same crossing (ota_gain, extracted; ``doc/crossings.rst``).

   Raising the fold level by 60 mV (a 2.5 µm level replica) to give the cascode more headroom lowered the nominal gain at every corner, 84.2 to 78.4 dB at tt (schematic), because the fold source lost output resistance faster than the cascode gained it. Enlarging the PMOS-input booster's CMFB-controlled sources and their diode to 22/1 µm took that booster's CMFB margin to 28 degrees at ff_cold in a first cut (loop bench, schematic), so they stay at 11/0.5 µm. The settling error at ss_hot rose from 0.128 to 0.166 % (settling bench, extracted). The extra error follows the gate filters' 6.7 ns tail with the same time constant and about 13 % more amplitude, and returning one or two devices to their old sizes left it at 0.141 to 0.150 % (schematic), so the change stands within the 0.2 % row.

Own extraction of the drawn cells
   The first cut of the project's extraction kept only 1126 fF of the OTA's wiring, because Magic writes its substrate capacitors with a trailing ``$ **FLOATING`` comment and the parser skipped those lines. The comment is now stripped first, which gives 1281.5 fF against Magic's 1287.1 fF. A strict finger count also stopped ``make layout`` on the planted input-pair fault, so the fault would have failed in its build rather than in LVS. A finger that fits no schematic device is now reported and left for LVS to catch.

Converter and benches
---------------------

Clock generator CPU time
   The whole converter at tt took 1495 CPU-seconds. Eighteen inv_16 cells (576 of the clock generator's 770 transistors) drove the phases and strobes, and in a scratch run with pulse sources in place of the clock generator the same record took 392 s. One inv_16 now drives each phase and its complement, which slows the phase edges to about 0.6 ns and keeps 0.77 ns of non-overlap at ff_cold.

Converter profile
   The profile bench runs ten periods of the adc deck at tt with ``rusage all`` (noise off, one thread, ``signoff sim`` beside up to six other ngspice runs). Each row is one change on top of the row above it.

   ==========================  =====  =========  ========  ========  ==========  ==========
   design                      MOS    equations  accepted  rejected  iterations  transient
                                                 a period  a period  a point     10 periods
   ==========================  =====  =========  ========  ========  ==========  ==========
   as carried over (c2bebf4)   1891   10536      348.9     137.4     4.47        175.8 s
   own cells, pex, clkgen      1402   8035       295.8     107.5     3.99        73.5 s
   ==========================  =====  =========  ========  ========  ==========  ==========

   In the first row the clock generator holds 208 MOS instances, the SHA 196, each MDAC 348 (of which 159 in its extracted OTA, two of them shorted dummies, and 108 in the kit gates of its DAC select), each sub-ADC 174 and the flash 435. Matrix load takes 75 % of the transient, subcircuit expansion 5.0 s and the operating point 11.2 s. At 17.6 s a period the 70 periods of a record cost about 1230 CPU-s, two and a half times the 480 s budget. The DAC select and the reset inverter as the project's own transistors and the project's own extraction of the OTA (66 instances against 159) and CMFB were merged together with the redrawn clock generator, and only the last row was profiled. In a separate run of the clock generator alone on the first row (10 periods, loaded machine) the transient took 131.9 s against 167.0 s, with 295.1 accepted and 108.5 rejected points a period, so the generator's stages carry about a fifth of the transient, and the fewer device instances account for the rest of the drop to 73.5 s.

Device bypass
   ``.options bypass=1`` took 980 CPU-s for the whole tt record against 1161 s without it (first profile row's design, ``signoff sim`` beside six other runs), but the steady output common mode read 19.4 mV against 7.9 mV and SNDR 48.82 dB against 48.95 dB, so bypass moves the CMFB's settling and is not used.

Noise pre-run
   The converter bench's ``.noise`` pre-run cost about 150 CPU-s at tt, because every ``.noise`` and ``.ac`` analysis solves the whole frame's operating point again (about 7.5 s each with gmin stepping) and the deck ran eight of them, four on probe resistors and switches alone. The probes and the capacitor measurement now run in a deck of their own (0.2 CPU-s), and the frame deck keeps its two operating points and the two noise analyses that the input-referred figure needs. The SHA's simulated sampling noise against its kT/C (0.33 at tt) is no longer computed. The two decks took 36.5 CPU-s at tt and gave 326.9 µV against 326.8 µV before (noise bench, ``signoff sim``).

Mismatch samples of the phase frame
   Each offset and mim sample solves the static frame's operating point two or three times, and every solve needs gmin stepping after ngspice's plain Newton pass fails, while the mim bench also reset the whole netlist before each of its three DAC units. With the plain pass skipped (``.options noopiter``) and the mim bench's decision sources altered in place, the figures are the same to six digits at ss_cold (two samples each), an offset sample took 44.2 CPU-s against 55.7 s (two runs side by side on a loaded machine), and a mim sample 28.7 s against 59.2 s (two runs at different times, each on its own core). About 10 to 20 s of each run is ngspice's subcircuit and parameter expansion of the kit's models, which no bench setting changes.

Record repeatability
   The ff_cold record read 49.035 dB in a ``signoff sim`` run and 49.267 dB in CI on the same netlists. The two ``.noise`` pre-runs gave input noise figures that differ in the sixteenth digit (314.0386374838379 against 314.0386374838378 µV), and that alone moved one code of the record by one LSB. A second clean-clone run read 49.035 dB again. The other corners repeated to the last digit, while the settling, kick and offset figures moved in their fourth to sixth digits between runs.

Comparator and ladder
---------------------

Slow decision
   With 4/0.75 µm inputs and latch devices at L = 0.3 µm the decision took 1.46 ns at ss_cold. The inputs are now 6/0.5 µm (the same area), the latch devices are at L = 0.15 µm and W = 4 µm, and the inverter and NOR stages are faster, which gives 1.38 ns.

Systematic trip error at m = 7
   At the outer taps the low-side pair is nearly off, so the kick on the signal gate (about -46 mV on 500 fF) against the kick on the tap (about -18 mV on 1 pF) and the 5 mV common-mode error shift the trip point by +18 to +21 mV. A smaller tail helps only at the cost of speed (W = 1.5 µm gave 14 mV and 1.52 ns at ss_cold). Wider latch devices brought the mismatch sigma at m = 7 from 8.8 to 7.6 mV.

Separate tails for the two pairs
   Giving each pair its own tail made the m = 7 error worse (22.6 mV), so the pairs share one tail.

Bench polarity and timestep
   The half-difference sources of the first comparator bench had the wrong polarity. A 100 ps timestep moved the m = 7 trip by 2 mV and broke the decision-time measure, while 50 ps agrees with 20 ps.

Ripple bench after a reset
   The first ripple bench ran two transients in one ngspice process, with `alterparam` and `reset` between them. The logic in d_cosim does not restart after a reset, so the second record's bus stayed at zero and the post failed the run. The bench now runs one transient of 140 periods, with 64 clean samples first and the ripple switched on after 70 periods.

Comparator kickback in the converter
   The whole converter reached only 25 dB at tt. Each comparator injects about 8.8 fC per input when its strobe fires, mostly common mode through Cgs as the tail collapses, and the shared nodes carry a few hundred femtofarads at that instant, because the next stage's top plates have just opened. The shared node's common mode fell by up to 257 mV while the taps on 1 pF moved about 10 mV, so the signal pair lost its overdrive and the decision followed the tap pair. Decisions moved by up to 160 mV in SUB1, 67 mV in SUB2 and 430 mV in the flash. Capacitance on the shared nodes alone cannot fix it, because MDAC1 has only about 0.27 pF to spare before its crossover row fails.

   Every comparator gate, signal and tap side alike, now sits behind 20 kΩ of res_high_po with 100 fF of MIM to VSSA. Each gate keeps its own kick during the decision, the four gates move together, and the charge returns to the shared node over about 2 ns, mostly after the decision. The common-mode drop on the gates slows the decision at ss_cold from 1.48 to 1.58 ns. A first run with 40 kΩ and no other change gave 48.0 dB at 10 MS/s and 46.4 dB at 20 MS/s at tt (adc bench, schematic). The comparator bench now gives a mean m = 7 error of −11.2 mV with a sigma of 7.3 to 7.4 mV over 20 samples at tt and at ss_cold. The remaining mean is the bench's 5 mV common-mode error seen through the nearly-off device of each pair.

   The first filter had 40 kΩ. Its six gate branches on each MDAC1 output formed a slow pole-zero pair with the closed loop, and the settling bench read 0.14 % at tt against 0.01 % with 20 kΩ. With 20 kΩ the converter gives 46.8 dB at 10 MS/s and 47.4 dB at 20 MS/s at tt, against 46.9 and 43.3 dB with 40 kΩ.

   A strobe-driven dummy on every input with 9 kΩ in series was tried first. It loaded each strobe four times as much, so the strobe rose 0.32 ns after ph2e, when the SHA output was already collapsing.

Loose transient tolerance
   ``set xtrtol=7`` restores trtol to 7 in the presence of the logic's XSPICE devices and halves the CPU time. On the converter with the gate filters at tt it gave 40.1 dB against 48.0 dB at the default setting, with decisions and codes changed. With the sink-controlled CMFB the same setting gave 41.3 dB against 48.8 dB and 602 CPU-s against 1488 s, with codes up to 3 LSB off in 12 of 64 samples, from residues integrated too coarsely. ``xtrtol=3`` gave 46.4 dB (951 s, 7 codes off by up to 2 LSB) and ``xtrtol=2`` 48.4 dB (1118 s, one code off by 1 LSB), which misses the 0.3 dB allowed against the default. The benches kept ngspice's default until CI passed its two hours (below). They now set ``xtrtol=2``: thirteen periods of the tt deck with the split-tail comparators and the single-device clock drivers took 340 CPU-s against 469 s at the default (4556 against 6456 accepted time points, four runs side by side). A whole tt record at xtrtol 2 with the single-device clock drivers took 2557 CPU-s in CI beside seven other runs and read 49.47 dB, against 49.16 dB and 3341 CPU-s at the default with the cell drivers (sim, beside three to seven other runs), with 5 of 64 codes 1 LSB apart and none further. That is 0.31 dB, just beyond the 0.3 dB that the CPU budget allows, so ``cpu-budget`` stays pending. The same setting moved the ripple loss: 1.360 dB at ss_cold, 1.201 dB at ss_hot and 0.578 dB at tt (CI, commit 1a8a0e9), against 1.515, 0.72 and −0.20 dB at the default. At 64 samples one code moved by 1 LSB shifts SNDR by up to about 0.5 dB, and the spreads between settings, up to 0.8 dB, are larger than the ss_cold row's margin, so its pass at xtrtol 2 is a narrow one. Only the tt clean records were compared code by code.

Gear integration
   ``method=gear`` kept the codes (one code 1 LSB off over 64 samples, 49.15 dB against 49.29 dB at tt, extracted OTA), but it cost more. Over the first 16 periods of the same deck, run side by side with the trapezoidal one, it took 16,378 time points against 11,322 and 488 CPU-s against 341 s. The benches keep the trapezoidal rule.

Converter run time with the split-tail comparators
   Thirteen periods of the tt converter deck, run twice side by side with only the comparator subcircuit changed, took 622 CPU-s with the split-tail core and 540 CPU-s with the landed one. The time points were the same (6461 and 6487 accepted, 2665 and 2677 rejected), and the split-tail core adds 675 equations (11,986 against 11,311), so the 15 % is device evaluation. The whole tt run took 4306 CPU-s beside seven other runs, against 3475 CPU-s in CI before.

CI past its two hours
   The clean-clone CI run of commit 92877ab had not finished after 139 minutes, against a cap of two hours. Its eleven converter runs took the eight job slots for about 100 minutes, and the samples and short benches came after them. Three of those runs, the clean records of the ripple bench, repeated the adc runs of the same corner to the last code, and every converter command ran its corner's ``.noise`` decks again. A run also costs more CPU the more runs share the machine. The tt run took 4988 CPU-s in CI beside ten others, while its first ten periods took 280 CPU-s alone and 395 s beside three others, about 2000 s and 2800 s for the whole run at those rates, so the runs that are not needed slow the others as well. The adc and ripple benches of one corner now share the clean record and the noise decks. Each shared deck runs under a lock in a folder named by the hash of its text with the header and netlist written in. The first bench to take the lock simulates the deck and leaves its files, and the other copies them. The folder lies inside the signoff run's own, which each run empties first. The comparator, kick, settling and start-up benches now use KLU, which gave the same figures in every printed digit and 29 to 43 % less CPU (comparator 163 against 236 s at tt, settling 247 against 431 s and start-up 420 against 588 s at ss_hot). The kick bench's searches stop at an 8 mV bracket (32, 16 and 8 mV), 35 periods instead of 43, and the kick bench now starts as soon as the converter runs leave a slot.

   CI of commit 9e14a48 still passed its two hours. The converter runs were still the largest share: eight runs of about 3300 to 5000 CPU-s each beside other runs, against a tail of short benches and samples estimated at 24,000 CPU-s from single runs (at ss_cold, three at a time: loop 456 s, start-up 298 s, settling 249 s, a mim sample 86 s, an offset sample 53 s, dac 68 s, clkgen 35 s). Three changes followed. The clock drivers are single devices (above). The converter decks set ``xtrtol=2`` (see "Loose transient tolerance"). The noise bench, a deck bench until then, simulated the same ``.noise`` deck as the converter benches of its corner a second time, about 7 minutes at four corners; it is now a command bench with the converter benches' cells, so the deck's text is the same and it copies their files. Two more were tried and are not used. ``bypass=1`` took 377 CPU-s against 469 s for the same thirteen periods with more time points (6667 against 6456), and a whole record at 20 MS/s with it and the first driver cut read 47.2 dB against 48.1 dB in CI before; it was not compared with the default on the same circuit. Ten points a decade in the noise deck's ``.noise`` sweeps instead of twenty gave 326.56 µV against 326.84 µV at tt and no less time, because its operating points, the four 11-point resistor and switch checks (about 26 s each) and a 1-point ac run take most of it.

   In the clean-clone CI run of commit 2d4f3ff the kick bench, whose four runs are the longest after the converter runs, had not started 76 minutes in, after the comparator, dac, noise and offset samples: signoff starts benches in the order of their rows, and the kick row was the last in the file. It is now the first of the project's own rows. That order was not itself run through CI.

Strobe against the phase edges
   The strobe rose 0.04 ns after the native top-plate switch turned off and 0.38 ns before the driving stage's main phase fell, while a decision takes 1.0 ns at tt and up to 1.58 ns at ss_cold. A buffer now holds each strobe back until the top-plate switch is open, and each main phase rises with its early phase and falls after a 26 kΩ and 100 fF delay and a buffer, so it stays at least 2.2 ns after the strobe at every corner.

   The first version of that delay was a chain of nine delay cells. It met the rule but more than doubled the CPU time of the converter (377 s against 180 s for 15 periods at tt), because each cell adds its own transition to every phase edge. The RC delay costs 209 s on the same record.

Settling bench after the strobe change
   Once the main phase fell 3 ns after the strobe, the residue 1 ns before ph1 fell already carried SUB2's kick, and the settling bench read 1.76 % at tt (with the 40 kΩ gate filters) for a residue that had settled to 0.14 %. The final value is now taken 1 ns before ph1e falls, which is where MDAC2 samples it.

Common mode after reset
   Reset preset only ``cmc``, so the OTA outputs started 0.09 to 0.22 V from VCM and the switched-capacitor CMFB removed the error by a third each period. The first recorded samples then carried a common-mode error of 30 to 54 mV, which moves the outer flash thresholds by about twice as much. Reset now also ties each OTA's outputs to VCM through a minimum native device.

Step size of the short benches
   The startup bench read 0.53 % at ss_hot with a 2 ns step and 0.005 % at 0.2 ns, because the trapezoidal rule rang at every step on the held output. The settling and startup benches now run at a 0.2 ns step, which reads settling 0.155 % at ss_hot against 0.11 % at 2 ns.

Converter runs past their time-out
   With the extracted OTA a converter run costs about a third more CPU, and a scratch sign-off run beside other work had fifteen ngspice processes on eight cores. Every converter run then passed the bench's 60-minute time-out and was stopped with no result. The adc and ripple benches then allowed 100 minutes. With the kick bench at four corners and the comparator bench's 40 samples beside them, an adc run at tt and its noise decks took 94 minutes of wall time among up to twenty other ngspice runs, and the two kick runs started beside them passed their own 30-minute time-out. The adc and ripple benches now allow 180 minutes and the kick bench 100.

Noise and mismatch
------------------

Native switches in .noise
   The first noise bench gave 83 µV for the SHA's sampled noise at tt, against 144 µV for 2kT/C on 0.4 pF. The kit models the nfet_03v3_nvt with tnoimod = 1, rnoib = 0.38 and tnoib = 7.2e6, so at the large gate drive of an on switch the correlation factor exceeds one and the channel noise at zero drain bias comes out negative (NaN in ngspice's summary). One transmission gate on at 0.8 V gives 0.05 of 4kT/Ron and one at 1.0 V gives 0.34 at tt, and at ff_cold both are negative (-1.28 and -0.55), as is the SHA's whole simulated sampling noise (-0.33 of 2kT/C). Up to 75 generators in the bench's two summaries are negative (noise bench, schematic). The noise bench now takes every stage's switch-limited sampling noise as kT/C of the kit capacitors at the corner, and takes the OTAs' noise from .noise with each stage's own sampling switches left out. The SHA's flip switches are then counted as silent, which understates the hold noise by a few percent. The res_high_po resistors are sane (1.00 of 4kTR).

References lost after a reset
   The first mim bench read every DAC step as 17.5 times Vref. ``reset`` after ``alterparam`` restores every source, so the AC signal had moved back from the references to the input. The bench now sets the AC magnitudes after each reset.

Operating point with mismatch
   In the first offset run, two of 40 samples lost their operating point: gmin and source stepping failed and ngspice fell back to a transient operating point, which ran for more than ten minutes. With their strobes low, the 27 comparators' latches can hold either state. The phase frame now sets every latch low and every OTA output and summing node near its level with ``.nodeset``, and every sample converges.

SHA offset against the test headroom
   The -0.1 dBFS sine of the SNDR rows leaves 6.9 mV before the code saturates, which allows 5.8 mV of OTA offset at the SHA's feedback factor of 0.84. With the extracted OTA and CMFB, 20 samples of the SHA configuration give a sigma of 4.3 mV, a mean of 1.4 mV and a worst of 11.4 mV, so 7 of the 40 values at ss_hot and ss_cold miss (offset bench). The MDAC offsets (sigma 3.6 to 3.7 mV, worst 8.0 mV) are far inside their 31.5 mV budget. No fix is in yet. A larger input pair, or an input level a little below -0.1 dBFS in the benches, are the candidates.

Noise procedure under a command bench
   Once the noise deck moved its circuit into the phase frame, the procedure that the converter benches call failed at every corner, because ngspice read the frame's ``$ROOT`` include as an environment variable, and the converter's netlist lacked the four kit gates of the MDAC's DAC unit. The procedure now writes and runs the noise deck through the converter benches' deck writer, which puts every include in place and adds the missing gates.

OTA and CMFB layout
-------------------

Folded current sources
   A first layout folded the tall single-finger devices (for example MN4 and MN5, 37.5 µm wide, into four fingers) to keep the rows short. The OTA's idle current then rose from 780 to 819 µA at tt (ota_gain bench, extracted against schematic), because the kit's models are binned by finger width, so a folded mirror no longer matched its reference. Every device is now drawn with the schematic's finger width and count, which gives 780.3 µA extracted. A change of nf belongs in the schematic.

Routing asymmetry in the CMFB
   The first CMFB placement interleaved the outp and outn switches, and the channel router gave ``cmc`` 3.3 fF to outn against 2.6 fF to outp, besides unequal couplings of the refresh nodes. A 0.6 V differential output then moved the sense error by ±11 mV (cmfb_sense bench, extracted, tt). The cell is now mirrored about its centre, which leaves 0.25 mV between the two output polarities. Giving each mirrored pair one common track length made the error worse (−11 to −14 mV over the corners), because the longer tracks load the refresh nodes, so the CMFB keeps its shortest tracks.

CMFB charge injection
   The switched-capacitor CMFB alone leaves ``cmc`` below vcmref + (output common mode − vcm) at the end of the refresh phase, which is the end of amplify in the MDACs. The cmfb_sense bench reads −11.8 mV at tt, −8.7 mV at ss_hot and ss_cold and −14.0 mV at ff_cold on the schematic, and −4.9 to −8.2 mV extracted, against the 5 mV that the plan allows for the output common mode. The error is steady after 40 periods and moves with the parasitic capacitance of the refresh nodes. The likely cause is the switches' channel charge: each transmission gate pairs a 0.42/0.5 µm native NMOS with a 0.42/0.35 µm PMOS, and at a ``cmc`` level near 0.71 V the PMOS carries much less channel charge than the native device, so the charge left on the refresh caps each period is not cancelled. This was not traced further.

   A native dummy on ``cmc``, driven by ``ph2b`` with its drain and source both on ``cmc``, was tried to take back that charge. At 0.42/0.9 µm it brought the schematic error within ±1.6 mV at every corner, but the extracted cell read +12.5 to +18.4 mV, and +11.6 to +15.3 mV at 0.42/0.5 µm, the smallest the device allows (cmfb_sense bench). The drawn dummy and its ``ph2b`` wiring add more than the schematic shows, so the dummy is not used and the row stays on the pending list. The refresh caps were 100 fF in these runs, and they did not move the error, which points at the ``cmc`` side of the sharing switches rather than the refresh side. The fix is in "Sharing switches on cmc" below.

Kick and comparator benches
---------------------------

Transient tolerance on the comparator benches
   With ngspice's default trtol of 7 the m = 7 trip point followed the maximum step. The comparator bench read +22.5 mV at a 0.5 ns step and +26.2 mV at 0.2 ns against +37.1 mV at 50 ps (tt, nominal, common mode 20 mV below the ladder midpoint), and +19.7 mV against −45.4 mV at the other sign. With trtol set to 1 a 0.5 ns step reads +36.6 and −45.0 mV. The comparator and kick benches now set trtol to 1.

Netlist expansion on reset
   ``alterparam`` with ``reset`` re-expands the whole netlist, which takes 52 s for the kick bench's deck, and the first operating point of the clock generator with a bank of 21 comparators needs gmin stepping. A bisection of one transient per trial cost about 18 s a trial. Both benches now run a single transient in which a behavioural successive approximation moves the flash input once a period, and the common-mode error changes sign halfway through.

KLU on the kick bench
   With ``.options klu`` five periods of an earlier kick bench did not finish in 15 CPU-minutes, against 82 s with the default solver, so the bench did not use it. With the present bank and filters KLU runs the first six periods at ss_hot in 190 CPU-s against 320 s with the default solver (the two side by side), and the bench uses it again.

Common-mode error in the kick bench
   MDAC2's output common mode starts at VCM after reset and drifts by its own error, about −9 mV at tt, over some ten periods, so an offset on MDAC2's VCM pin gave the bank −14 to −29 mV instead of −20 mV. The bench now moves the ladder instead. Its references follow MDAC2's output common mode as it was 3 ns before the previous strobe, less the error under test, so the error no longer depends on the OTA's own offset. At tt the decisions see −22.6 and +17.5 mV, because the common mode falls by about 2.5 mV in the last 3 ns before the strobe, and the first decision after a large step of the input sees up to 8 mV more.

Applied common-mode error in the kick bench
   The references followed MDAC2's output common mode as held 3 ns before the previous strobe, and the decisions saw −30.8 and +18.2 mV at tt against ±20 mV, and −60.0 and +21.4 mV at ff_cold (CI run of 9ef51fc). At tt the held value was within 0.6 mV of the common mode at the strobe, but the ladder midpoint sat about 5.6 mV above the mean of the references at every strobe, and the first decision after the input stepped from m = +7 to m = −7 saw about 5 mV more, because the common mode falls with a large negative output. The bench now holds the applied error (MDAC2's output common mode less the midpoint, less the target) until 0.6 ns before each strobe, and 25 ns after the strobe moves the ladder by that amount, so the midpoint is corrected and the ladder is still at the next strobe. Each search opens with one period at its nominal threshold whose decision is not used. The run stops with an error if a decision sees more than 3 mV from the target. With one settling period after reset the first search still read 3.07 mV off at ff_cold and 22.2 mV at ss_cold, where MDAC2's common mode was still settling, so three periods now follow reset. The bench then reads at most 1.21 mV from the target at tt, 2.03 mV at ss_hot, 1.83 mV at ss_cold and 1.06 mV at ff_cold, in 35 periods (``signoff sim``, extracted OTA, schematic comparators). The worst bracket edge is 13.0, 14.0, 13.3 and 12.7 mV from its threshold.

Outer flash units and the common-mode error
   With the output common mode 20 mV off the ladder midpoint, the m = 7 unit of the landed comparator trips at +35.9 mV (mean of 20 samples) when the error is negative and at −46.4 mV when it is positive, with a sigma of 8.8 mV, at tt (comparator bench, schematic). At ss_cold the means are +34.6 and −47.2 mV with the same sigma. The m = 0 unit stays within 0.8 mV on average, with a sigma of 4.0 to 4.6 mV. On MDAC2's real output (kick bench, tt, extracted OTA) the units at m = ±7 read ±43.0 mV at −20 mV and ∓39.0 mV at +20 mV, and those at m = ±1 read ±17.1 and ∓11.0 mV. For m of 3 or more either side the tap difference of m·Vref/8 steers both pairs completely, so the devices at the low tap and the low input are off and the unit compares the high input with the high tap alone. The trip point then moves by twice the common-mode error.

   One unit on ideal sources gave these trip errors at ∓20 mV, none of them enough:

   * nfet_01v8_lvt inputs: ±42 mV, no change, because the common source follows the high gate.
   * nfet_03v3_nvt inputs on the shared tail: ±23 mV with the 4 µm tail, ±6.5 to ±10.7 mV with 16 µm and ±0.5 to ±3.4 mV with 40 µm (tt to ss_cold). The 6/0.5 µm native devices have an offset sigma of 21 to 25 mV in that circuit, and a native pair alone 6.3 mV against 2.8 mV for nfet_01v8 of the same size.
   * Native pairs, each on its own tail switch: ∓9 to ∓13 mV, the other sign, because the high pair leaves saturation as its drains fall.
   * Native pairs on clocked current sources: ∓12 to ∓14 mV at tt and ∓30 to ∓33 mV at ss_cold.

   The candidates left are a sampled front end that resets the flash gates to the ladder midpoint while MDAC2's outputs are shorted, so that the error cancels, and an output common mode within its 5 mV budget, which leaves about 10 mV at the outer units. The fix is the split-tail core in "Split tails on equal current sources" below.

Larger flash input pairs
   Input devices of 16/1 µm (five times the area) with an 8 µm tail give an m = 7 sigma of 4.3 mV on ideal sources at tt and ss_cold, and 4.7 mV over 20 samples in the comparator bench at tt (m = 0: 2.1 mV). Wider latch NMOS also cut the sigma (3.5 mV with 8/0.3 µm and 12/1 µm inputs) but slowed the decision at ss_cold from 1.51 to 1.96 ns. In the bank the larger gates kicked three times as hard. The kick bench read a common-mode dip of 127 mV on MDAC2's outputs against 43 mV, 52 mV between the gate pairs' common modes of the m = 7 unit against 38 mV, and a worst trip error of 49.7 mV against 43.0 mV, and the decision at tt took 1.40 ns against 1.01 ns (tt, schematic comparators). The flash keeps the landed comparator. A larger pair needs gate filter capacitance in proportion to its gate to hold its own kick.

Comparator loads in the loop bench
   The loop bench loaded each stage with one MIM capacitor in place of its comparators, about 9 fF a unit, which leaves out the 20 kΩ and 100 fF gate filters. With the real sub-ADC and flash instances, strobes held low as while the stage amplifies, MDAC1's crossover reads 41.4 MHz at tt against 56.9 MHz and 32.7 MHz at ss_hot against 45.4 MHz, and MDAC2's 37.0 and 28.7 MHz against 119 and 97.1 MHz (loop bench, extracted OTA). Each gate branch is 20 kΩ in series with about 130 fF, so near the crossover it loads the output largely as a resistor. The bench now uses the real instances, and with the 20 kΩ filter MDAC1 missed the 48 MHz typical crossover. The next entry gives the fix.

Gate filter against the stage loop
   Near MDAC1's crossover a 20 kΩ and 130 fF branch is neither a capacitor nor an open, so the six branches on each output added both capacitance and conductance. A smaller capacitor alone did not recover enough. At tt 20 kΩ with a 3.5 µm MIM (about 25 fF) gave 51.0 MHz, and 50 kΩ with a 4 µm MIM gave 51.3 MHz (loop bench with the filter values changed in a copy, extracted OTA). Once ωRC is well above one at the crossover, a branch loads the output as little more than its resistor, and the capacitor no longer matters there. A 3 µm and a 4 µm MIM behind 100 kΩ gave 54.4 and 54.5 MHz.

   Every gate now sits behind 100 kΩ of res_high_po (0.35 by 100 µm) with a 4 by 4 µm MIM of about 32 fF. With the gate's own 11 fF (strobe low) the filter settles with 4.4 ns at tt and 5.8 ns at ss_hot. The larger of the two MIM sizes was kept because it holds more of the unit's own kick at the same crossover.

   .. list-table::
      :header-rows: 1

      * - figure
        - 20 kΩ, 100 fF
        - 100 kΩ, 32 fF
      * - MDAC1 crossover at tt (MHz)
        - 41.4
        - 54.9
      * - MDAC1 crossover at ss_hot (MHz)
        - 32.7
        - 43.8
      * - MDAC2 crossover at tt (MHz)
        - 37.0
        - 121
      * - settling error at ss_hot (%)
        - 0.149
        - 0.129
      * - SUB2 gate lag at its strobe, ss_hot (mV)
        - 1.7
        - 1.6
      * - kick trip error at tt (mV)
        - 42.0
        - 41.9
      * - kick common-mode dip at tt (mV)
        - 42.8
        - 41.8
      * - kick gate split at tt (mV)
        - 37.5
        - 30.2
      * - flash gate lag at its strobe, tt (mV)
        - 0.10
        - 0.20

   The loop figures come from the loop bench, settling and lag from the settling bench, and the rest from the kick bench with its five-decision search (all with the extracted OTA and schematic comparators). The gate lag is the difference between a unit's differential gate voltage and its input 50 ps before the strobe, worst over the record. At ss_hot the lowest phase margins are 80.6 degrees for the SHA and 63.6 degrees for the booster CMFB, and MDAC2's crossover is 99.1 MHz. The kick bench at ss_hot with the new filter reads a trip error of 44.9 mV, a common-mode dip of 33.3 mV, a gate split of 28.4 mV and a flash gate lag of 1.6 mV. It was not run at ss_hot with the old filter.

Kick bench run time
   A search of six decisions (the nominal threshold, then steps of 32, 16, 8, 4 and 2 mV) took 51 periods and 1264 CPU-s at tt. Five decisions (32, 16, 8 and 4 mV) still reach 60 mV either side, against a worst trip error of about 50 mV, and the 4 mV bracket holds the 2 mV one, so its midpoint moves by exactly 1 mV when the decisions are the same. With the 20 kΩ filter every trip error moved by 0.8 to 1.1 mV, the common-mode dip by 0.01 mV and the gate split by 0.2 mV. The record now ends 20 ns after the last strobe instead of a period later, and it takes 43 periods. It took 1149 CPU-s at tt, 9 % less rather than the 17 % the periods suggest, because that run spent 26.6 CPU-s a period against 24.3 s. The two runs shared the machine with different loads.

Comparator bench run time
   The comparator bench with the whole bank and SUB1 on the same taps took 49 periods and 432 CPU-s a sample at tt (nominal, eight ngspice runs on 8 cores), so its 40 samples alone would have added about 36 minutes to CI on 8 cores. Its searches now step from 32 mV down to 1 mV instead of from 64 mV down to 0.5 mV, which still reaches 63 mV either side, and the decision time is taken once, on the m = 7 unit after the last search, instead of after every search. That is 32 periods, and 236 CPU-s at tt with six other runs beside it. The four trip errors at tt moved by 0.23 to 0.27 mV, within the old 0.5 mV bracket, and the decision time read 0.927 ns against 0.945 ns as the slowest of the four searches.

Decision time with the smaller gate capacitor
   With 32 fF on each gate instead of 100 fF, the gates drop further when the tail turns on, so the input pairs lose more overdrive during the decision. The comparator bench (nominal sample, no mismatch) reads a slowest decision of 2.29 ns at ss_cold against 1.56 ns with 100 fF, and 1.68 ns at ff_cold against 0.98 ns. The m = 7 trip points stay within 1 mV (+35.8 and −45.3 mV at ss_cold, against +36.5 and −45.0 mV). Taken as the slowest decision at every corner, the strobe rule asks the main phase to fall 2.79 ns after the strobe, while the clock generator leaves 2.20 ns at ff_cold (clkgen bench). Taken corner by corner, ff_cold needs 2.18 ns. This is not fixed. Fitted to the two ss_cold runs, the decision time goes with the inverse of the gate's total capacitance, and 1.7 ns there needs about 85 fF a gate. A 6 by 6 µm MIM behind 100 kΩ keeps the crossover (55.5 MHz at tt, loop bench copy), but its time constant is 8.6 ns at tt, and one unit on an ideal 100 mV step still lags by 0.97 mV after 40 ns, against 0.013 mV with the 4 µm MIM. Behind 50 kΩ the branch conductance doubles, which by the same estimate brings the crossover back near 50 MHz (calculated, not run). A longer main-phase delay in the clock generator is the other way out. The split-tail core below removed the problem: with the 32 fF filter its slowest decision is 0.96 ns at tt and 1.27 ns at ss_cold over 20 samples, and 0.74 ns at ff_cold (nominal), so the main phase must fall 1.77 ns after the strobe, against the 2.20 ns that the clock generator leaves at ff_cold.

Common-mode error as a controlled source
   The comparator bench at the converter's common-mode error first fed the error to its input sources through a B or E source, and a 150 ns run took 35 s against 3.7 s. The error now enters the input sources as a ``.func`` of time, at the same cost as before.

Kick bench operating point with inline references
   Folding the kick bench's shift source into the reference sources made it 12 to 25 % cheaper (238 s at tt, 232 s at ss_cold, old clock generator), but its operating point failed at ss_hot and ss_cold, and a 1 GΩ path to VCM cured only ss_cold. The intermediate source is back.

Kick bench reset and record end
   A 5 ns reset with no settling period left MDAC2's common mode 109 mV off at the first strobe at ss_cold, and the first search read +6.0 mV instead of −7.2 mV. One settling period now follows a half-period reset. The last hold window also ran past the end of the record, and signoff voided the measure that came out exactly zero, so the window is clipped at the stop time.

Kick bench cost
   The kick bench took 429 CPU-s at tt over 35 periods with 8 mV brackets. In 25 periods with three steps a search (24 mV, then 12 mV, 12 mV brackets with an edge at 36 mV) it took 308 s on the earlier clock generator, and a fourth step cost 313 s. With the transistor-level clock generator the four corners took 505 CPU-s together (``signoff sim``, four runs side by side), and the trip errors at the same brackets moved by at most 0.1 mV.

Comparator strobe driver
   The comparator bench copied the clock generator's strobe driver with its kit cells (buf_2, inv_4, two inv_16 as single devices). It now copies the transistor-level driver (pfet 24/0.15 nf 8, nfet 20/0.15 nf 4) fed through 50 Ω by a 0.3 ns edge as ph2e gives it. The slowest decision at ss_cold fell from 1.31 ns (20 samples, old driver) to 1.25 ns (two samples).

Comparator core
---------------

Split tails on equal current sources
   The outer units followed the common-mode error because all four input devices shared one tail. Each tap pair now has a tail of its own: the (inp, refp) pair and the (refn, inn) pair each run through a strobe switch into an 8/1 µm current source, and both sources mirror one 1/1 µm diode fed from VDDA through 150 kΩ of res_high_po (about 7 µA). Equal tail currents give both pairs the same transconductance whatever their common modes, so the error between the signal and tap common modes cancels at the trip point. The input devices are nfet_05v0_nvt of 12/1 µm. They conduct with their gates at the low taps (about 0.54 V) and stay saturated with their gates at the high taps (about 1.06 V) while the drains fall. On one unit with ideal sources (schematic, bisection to 0.07 mV) the m = 7 trip error is +2.1 and −1.3 mV at −20 and +20 mV of common-mode error at tt, and +1.0 and +0.2 mV at ss_cold. It stays within 2.1 mV at m = 1, ±3, 5 and −7, and at m = 7 at ss_hot and ff_cold. The decision at 5 mV takes 0.96 ns at tt and 1.33 ns at ss_cold, and over 20 samples the m = 7 sigma is 3.8 mV at tt and 3.9 mV at ss_cold.

3.3 V native inputs on the split tails
   nfet_03v3_nvt pairs of 6/0.9 µm on the same tails left −4 and +4 mV at tt and −7 and +8 mV at ss_cold. Their threshold is near 0 V, so the high pair leaves saturation once its drains fall below about 1.0 V. Their threshold mismatch of about 8 mV·µm also gave a sigma of 7.6 to 7.9 mV. The 5 V native device's threshold of about 0.25 V keeps the high pair saturated down to about 0.8 V.

Strobe switch under the current source
   With the switch between the current source and VSSA, the node between them fell from about 0.7 V to zero at the strobe, and the current source's gate capacitance pulled the bias from 0.91 to 0.60 V. The tail current halved and the decision took 1.7 ns at ss_cold. The switch now sits between the pair and its current source.

Charge under the strobe switch
   With an 8 µm switch, each pair's source node shares its charge at the strobe with the node under the switch, which the current source holds at VSSA. The high pair's source sits higher, so it starts with more current, and the m = 7 unit read +4.6 and −4.4 mV at tt. A 2 µm switch keeps that node small and the error within 2 mV.

Native current sources
   An nfet_03v3_nvt with its gate on its source, in place of the mirror, needs no bias current but gives half the current at ss_cold. The decision took 1.96 ns there and the trip error reached ±5 mV.

Sigma against kick of the native inputs
   The 5 V native device has about 6 mV·µm of threshold mismatch, and its gate takes about 2 fC per µm² of channel each time the unit decides. At 6 µm² (5/1.2 µm), which takes 12.2 fC at tt against the landed core's 11.7 fC, the m = 7 sigma was 5.6 mV over 60 samples at tt. The inputs are 12 µm² and take 24.5 fC at tt. Until 0.5 ns after the strobe the high gates dip by 89 mV, the same as the landed core's, because most of the charge comes after the decision, when the drains and the tail fall to VSSA and the channels fill. A threshold offset on a latch NMOS reaches the input at 0.4 to 0.5 times its size, so the lvt latch NMOS are 8/0.3 µm, with about 3.5 mV of threshold sigma each against 7 mV at 4/0.15 µm.

Kick of the split-tail core in the bank
   On MDAC2's real output (kick bench, tt, extracted OTA, schematic comparators) the worst trip error of the units at m = ±7 and ±1 is 2.1 mV at either sign of the 20 mV common-mode error, against 43.0 mV with the shared tail. The common-mode dip on MDAC2's outputs is 99.6 mV against 42.8 mV, and the m = 7 unit's gate pairs part by 49.5 mV against 37.6 mV, because each gate takes about twice the landed core's charge. At ss_cold the same bench reads 0.7 mV, a dip of 73.7 mV and 39.9 mV between the gate pairs. The dip no longer moves the trip points. Holding the larger charge on the gates to the landed core's dip needs about twice the gate filter capacitance (calculated).

Outer-unit sigma in the bank
   The comparator bench (schematic, 20 samples) gives an m = 7 sigma of 5.2 mV at tt and 5.6 to 5.8 mV at ss_cold at the two signs of the common-mode error, with means of +0.7 and −0.3 mV at tt and −0.4 and +2.3 mV at ss_cold, and an m = 0 sigma of 2.4 to 2.6 mV. The worst trip errors are 10.3 mV at tt and 14.0 mV at ss_cold, against −59.4 and −60.1 mV with the shared tail. The same unit on ideal sources gives 4.5 mV over 60 other samples at ss_cold. The inputs alone account for 3.5 mV, so a sigma well inside 5 mV needs a larger input pair and, with it, more kick. With the 100 kΩ and 32 fF gate filter and the CMFB changes in, the same bench with its 1 mV searches reads an m = 7 sigma of 5.3 to 5.4 mV at tt and 5.9 mV at ss_cold, an m = 0 sigma of 2.5 to 2.8 mV, and worst trip errors of 11.5 mV at tt and 12.3 mV at ss_cold (signoff sim, 20 samples each).

Bias cut after the decision
   Two NMOS from the bias node to VSSA, driven by the latch's set and reset nodes, turn the tail sources off once the unit has decided. That cut the gate charge from 24.5 to 17.5 fC at tt, but the losing output stops partway down without its tail current, and the decision took 1.93 ns at tt. It is not used.

Steady output common mode
-------------------------

Two parts and their signs
   The output common mode settles where the sinks get the gate voltage they need, so it sits at VCM + (``cmc`` needed − ``vcmref``) − the CMFB's own error, where the error is ``cmc`` less vcmref + (output common mode − vcm) as the cmfb_sense bench reads it. The first part was −7.4 mV at tt, −9.3 mV at ss_hot, −13.7 mV at ss_cold and −5.6 mV at ff_cold (OTA alone with an ideal CMFB, operating point, schematic). The second part works the other way in the converter. The native sharing switches leave negative charge on the isolated ``cmc`` node when the sharing phase ends, and once the loop has brought ``cmc`` back to the level the sinks need, that charge sits across the sense caps and lifts the outputs. In the settling bench's circuit run for 18 periods with the regular clock (extracted OTA and CMFB), MDAC2 sat at −8.3 mV at tt with its outputs shorted in the sampling phase and at −2.0 mV at the end of its amplify phase, and at −13.2 and −5.8 mV at ss_cold. The two parts cancelled in part, so fixing either one alone would have made the steady common mode worse.

Sink replica
   The replica sink was one 5 µm finger at 10 µA, while the sinks are 7.75 µm fingers, and the kit's models are binned by finger width. A 5.5 µm finger moved the first part from −7.4 to +8.1 mV at tt, which is the bin, not the width. The replica is now two fingers of the sink's own width and length at 30 µA (three fingers of the ibias mirror), the sink's current density, with its cascode widened to match. The first part is now −0.5 mV at tt, −2.1 mV at ss_hot, −5.7 mV at ss_cold and +1.1 mV at ff_cold (same run as above). The rest at ss_cold comes from the current mirrors that set the sink current, which the replica does not copy.

Sharing switches on cmc
   The two NMOS devices that join the refresh caps to ``cmc`` are now nfet_01v8_lvt at 0.42/0.18 µm instead of native devices at 0.42/0.5 µm. They carry about a third of the channel charge at ``cmc`` near 0.7 V and still conduct there at ss_cold with body effect. A PMOS alone on ``cmc`` held the error within 1 mV at tt but stopped conducting near 0.74 V at ss_cold, because of its body effect, and a longer PMOS beside the lvt device made the error more negative, not less (cmfb_sense bench, schematic). The PMOS beside each lvt device is now 0.84 µm wide, which takes back about 1 mV at tt.

   At 0.15 µm the lvt device's source and drain stubs came 0.12 µm apart on metal 2, against 0.14 µm (met2.2, 18 errors in the cmfb cell). The lvt devices are now 0.18 µm long, which costs about 0.25 mV of error on the schematic. They sit in their own substrate ring between the two halves of the native row. The cmfb_sense bench reads −2.6 mV at tt, −1.9 mV at ss_hot, −2.4 mV at ss_cold and −3.4 mV at ff_cold extracted, against −7.2 to −11.9 mV before. The new wiring leaves 2.4 to 4.3 mV between the two output polarities, against 0.25 mV before, so the full-scale polarity sets the worst figure.

Common mode stored at the end of the SHA's hold
   With both fixes in, the SHA still held its outputs 17.5 mV above VCM at tt and 4.6 mV at ss_cold (settling bench's circuit, 18 periods, regular clock, extracted), while both MDACs stayed within 5.5 mV. The SHA's CMFB shared its refresh caps with ``cmc`` while holding, so sharing ended just after sub1's strobe. ``cmc`` fell by about 4 mV during the strobe, before the sharing switches opened, and the loop then moved the outputs by eight times that in the tracking phase, 39 mV at tt. The SHA's CMFB now shares while the SHA tracks and refreshes while it holds, as the MDACs' do, so the strobe's kick meets an isolated ``cmc`` and leaves no charge behind. At the end of each stage's own phase the same run then reads, for the SHA, MDAC1 and MDAC2 in turn:

   ========  =======  =======  =======
   corner    SHA      MDAC1    MDAC2
   ========  =======  =======  =======
   tt        +0.8 mV  −3.1 mV  −0.6 mV
   ss_hot    −1.8 mV  −3.0 mV  −3.6 mV
   ss_cold   −3.6 mV  −3.6 mV  −3.7 mV
   ff_cold   +1.9 mV  +0.1 mV  −0.4 mV
   ========  =======  =======  =======

   Each stage starts its phase far from these levels (MDAC1 about 41 mV above VCM at the start of amplify at tt, the SHA up to 69 mV at the start of hold) and comes within 5 mV of VCM within about 30 ns. The settling bench, which reads MDAC1 at the end of its 245 ns amplify phase, which begins four and a half periods after reset, gives +2.2 mV at tt, −2.4 mV at ss_hot, −3.1 mV at ss_cold and +2.4 mV at ff_cold (extracted OTA and CMFB).

Ripple loss at ss_cold
   The ripple bench's 50 mVpp square wave on VDDA costs 1.515 dB of SNDR at ss_cold (48.83 dB clean, 47.31 dB rippled), 0.72 dB at ss_hot and −0.20 dB at tt (CI run of commit 92877ab, extracted OTA), against 1.5 dB. Before the split-tail comparators, the 100 kΩ gate filters and the CMFB changes the same bench gave 0.27 to 0.29 dB (CI run of 61f745c). The rippled records' worst steady output common mode is 16.8 to 18.8 mV from VCM. Two of the changes could carry the supply: each comparator's tail current comes from VDDA through 150 kΩ, so it moves by about 5 % with the ripple, and the sink replica sets ``vcmref`` from a new mirror ratio. Neither was run apart, and no fix has been tried. With ``xtrtol=2`` on the converter decks the same bench reads 1.360 dB at ss_cold, 1.201 dB at ss_hot and 0.578 dB at tt (CI, commit 1a8a0e9), within the limit, and the row left ``signoff/pending``; the spread between the two settings is discussed under "Loose transient tolerance".

Order of the extracted capacitors
   A second clean-clone CI of the same circuit (b47a54e, whose changes from e31b155 are documents and the pending list's text) read 49.035 dB at ff_cold against 49.267 dB, 49.063 dB against 49.171 dB for the rippled tt record (49.063 dB in release 2's CI), and a flash decision 0.12 mV from its threshold at ff_cold against none (``adc``, extracted OTA, ``xtrtol=2``). The extracted OTA held the same 560 capacitors with the same values in another order: Magic writes them in an order that changes between runs, and the order of the cards changes the simulator's rounding, which a decision near its threshold carries into a code. ``layout/extract.tcl`` now writes them sorted by their nets and value, so every extraction gives the same netlist byte for byte. With the rounding alone, a record's SNDR moved by up to 0.23 dB between the two runs, as it does with the transient tolerance (R23). That run failed: signoff took the 0.12 mV for a unit slip against the 37.5 mV limit, and the adc bench now lists both decision errors, like the ripple loss, as printed in their rows' units.

Steady common mode in the converter
   With the replica, the sharing switches and the SHA's CMFB phases changed, the adc bench still reads a worst steady common mode of 8.7 mV at tt and 8.6 mV at ss_cold over samples 16 to 63 (extracted OTA). Read from the same tt record, each stage's common mode at its reading time averages −2.0 mV for the SHA, −4.3 mV for MDAC1 and −2.4 mV for MDAC2, and moves from sample to sample over −5.5 to +1.3 mV, −8.7 to −1.6 mV and −6.0 to −0.1 mV. The spread hardly follows the size of the differential output (correlation −0.05 to −0.23), so it is not the CMFB's sense caps. Each stage's outputs carry a bank's kick of 64 to 113 mV of common mode at every strobe, and the sample-to-sample part may come from how much of that is left when the CMFB refreshes; this was not traced. The budget is now a design target (see "Design targets after the split tails").

Design targets after the split tails
   The plan's 5 mV budget for the steady output common mode and its third strobe rule (a common-mode kick within 20 mV on the shared node and between a unit's gate pairs) were sized for a comparator with one shared tail, whose trip point moves with the common-mode error. With a tail for each pair the trip point follows neither, so both are design targets and no longer rows. The converter is judged on its decisions instead: the ``decision_error_flash`` and ``decision_error_sub`` rows hold, for every record, the largest distance from its threshold of any decision that disagrees with its held input, to half a flash LSB and to Vref/8. The misses stand as they were measured. The worst stage sits 19.4 mV from VCM at ff_cold, 14.1 mV at tt, 10.2 mV at ss_cold and 9.4 mV at ss_hot over samples 16 to 63, and 22.4 mV at 20 MS/s (``adc``, extracted OTA, ``xtrtol=2``, CI run of 08a836b). The bank dips MDAC2's output common mode by 58 to 82 mV at tt and the slow corners and 108 mV at ff_cold, and parts the m = 7 unit's gate pairs by 34 to 38 mV at the four corners (``kick``, extracted OTA, schematic comparators, CI run of 08a836b). The comparator bench at the 20 MS/s common-mode error of either sign reads a worst nominal trip error of −2.2 mV at tt.

20 MS/s at the slow corner
   The stretch row asks for 20 MS/s at tt alone. Run at ss_cold outside every row (``signoff sim`` of the adc bench at ss_cold, which also ran the 20 MS/s point; extracted OTA, ``xtrtol=2``), the converter reads 42.49 dB, and decisions disagree with their held inputs by up to 83.7 mV for SUB2, 49.8 mV for SUB1 and 64.2 mV for the flash, past the stage's 75 mV redundancy for SUB2 and half a flash LSB for the flash: the residues have not settled when the strobes fire. At tt the same record reads 47.67 dB, with 22.1 mV for SUB2, 9.8 mV for SUB1 and 11.1 mV for the flash.

Tester
------

Segment nearest mid-scale
   The first cut took each stage-2 and flash level from the segment in which it sat nearest zero input. An MDAC1 output offset of 57 mV shifts the whole transfer by 14 mV at the input, and the tester then took f_m3 to f_m1 from segment (D1, D2) = (3, 4) instead of (3, 3) (``tests/tester.test``, case ``tester-mdac1-offset0.057``). The levels were right but came from a segment that holds fewer of them. The nearest segment is now the one nearest mid-scale in code, 32·D1 + 8·D2 against 96 + 24, and the input distance only breaks ties.

Segments of one or two levels
   With stage-1 level s1_p5 15 mV low and s2_m5 40 mV high, segment (6, 0) holds only f_p5 and f_p6 and is nearer mid-scale than (0, 0) and (6, 6). Its median is then the mean of its two levels, so a flash level 45 mV off read as 22.5 mV and was not flagged (case ``tester-bad-in-small-segment``). A segment that holds fewer than three levels now gives a level only where no larger segment holds it.

Model bench
-----------

DC feedback of the stage circuit
   The stage circuit first held each summing node and each ``cmc`` on its settled level through 1e9 H, as the phase frame does. In the 20-sample run at ss_cold, sample 8 stopped at the transient's first time point (timestep too small at the branch of the MDAC2 feedback source) and wrote no figure, and every other sample took about 1,120 Newton iterations for the transient. With 1e6 H, whose current holds over the 400 ns transient, sample 8 runs, sample 2 gives the same offsets and steps to six digits, and its transient takes 466 iterations (``signoff sim``, ss_cold). Gear integration with 1e9 H also ran sample 8, at 19 % more iterations.

KLU in the stage circuit
   With ``.options klu`` the stage circuit's transient took 212 CPU-s and 137,564 iterations against 8.3 s and 2,536 without it (one ss_cold sample, the first form of the transient with nine DAC transitions), so that circuit uses the default solver. The trip-point circuit keeps KLU.

DAC steps in large signal
   Each step is now the output change as a unit moves between −Vref, VCM and +Vref in amplify, instead of an AC analysis of each unit alone, which solved the operating point once for each unit (about 780 iterations of gmin stepping each). On one ss_cold sample the large-signal steps read 0.025 to 0.03 % below the AC ones, the OTA's finite gain at 0.6 V of output.

Trip-point search windows
   Square 10 ns windows with 0.1 ns edges took about 370 of the trip circuit's 926 time points. Windows of sin² shape halved the time points, but the trapezoidal rule left their steps 2 to 4 % short, and a search whose decisions all fell on one side then ended with a bracket of 1.48 mV. Triangle windows of 10 ns edges, whose corners are breakpoints, give brackets of 0.72 to 0.78 mV. The three shapes cost nearly the same, 4,040 to 4,280 iterations, because the strobes set the cost, not the time points.

Transient tolerance of the trip-point circuit
   The trip-point circuit runs at ngspice's default trtol of 7, where the comparator and kick benches need 1. Rerun at trtol 1 on the first ss_cold sample (the same deck by hand), 23 of the 27 trip points moved by at most 0.015 mV and the other four by one step of the search, 0.74 to 0.77 mV, within their brackets, at 23.8 against 15.0 CPU-s. Here each input sits still for tens of nanoseconds before its strobe, and the windows end 70 ns before it, so the step control does not carry the trip point as it did on a stepped input.

Taps under running strobes
   The taps sit up to 0.2 mV from their operating-point levels once the strobes run, and each unit's input follows them. Taken as inputs against the taps' last levels, the brackets spread from 0.53 to 0.90 mV (20 samples, ss_cold). The trials are now the search's own offset node, the input less its threshold at that instant.

Trip search on nominal devices
   The converter bench's block decks run the trip-point circuit without mismatch. In the first clean-clone CI run with them, the decks at ss_hot, ss_cold and ff_cold stopped: SUB2's unit 0 read one side at every trial, or no decision at all (0.93 V of 1.98 V, ff_cold), at its first trial. That trial sat exactly on the threshold, where a unit of nominal devices is balanced, and with no noise in the transient its latch stayed undecided into the window, which then stepped the input the other way from the decision that was read 5 ns after the strobe. Read at 9 ns instead, the tt deck failed the same way on unit 3. Each search now starts half its last step, 0.375 mV, above the threshold, so no trial lands on it, and reads each decision 9 ns after its strobe, just before its window. The four corners' nominal decks then gave every trip point within one bracket (0.73 to 0.75 mV) of its threshold (trip decks of that CI run's folders, rerun by hand). The mismatch samples had not shown it, because their trip points lie millivolts from the threshold.

Clocked MDAC transfers
   At tt without mismatch the clocked circuit gives MDAC1 a gain 0.19 % above its static gain of 3.999 and MDAC2 one 0.49 % below it (hand run of the adc-side block decks with the header and cells of ``signoff sim`` run folders). The level that MDAC1 holds reads 0.175 % above its source's at the instant its top plate opens. The cause of either was not traced.

Synthesized logic
-----------------

Flip-flop race in the logic power deck
   The logic power deck simulates the Yosys netlist of ``rsd_logic`` (110 kit cells, 41 flip-flops) on the kit's transistors, fed with the clean record's decisions, and checks every bus word in its window against the record. At ngspice's default tolerances, with the converter bench's clock pulse (1 ns edges through 50 Ω), one of 16 words differed at tt by 8 codes (logic power deck on the clean tt record of ``signoff sim`` at commit 272beaf, 20 periods). The Verilog netlist matched the RTL over 20,000 random cycles in Icarus, and the cone of the failing bit gave the right levels in an operating point. Saving every register showed a rising-edge flip-flop of the stage-2 count changing its output as the clock fell, when the falling-edge flip-flops of stage 2 launched new data into its input. The cells' internal nodes carry no junction capacitance in the kit's netlists, and the step control crossed the 1 ns clock edge in steps of 0.2 to 0.4 ns. The deck with reltol = 1e-4 (138 CPU-s), trtol = 1 (122 CPU-s) or trtol = 3 (81 CPU-s) matched all 16 words, and trtol = 3 with a step of a quarter period did not. The deck's clock is now the same waveform written as a PWL with a breakpoint in the middle of each edge, which matched all 16 words at tt from record periods 16 and 40 and at 20 MS/s, at 53 to 61 CPU-s. The power read 26.8 µW at tt, against 26.5 to 26.7 µW at the tight tolerances and 27.3 µW at the defaults with the wrong word. The 0.2 ns decision edges sit in the middle of the record's step in which each bit crosses VDDA/2, so the bits of one strobe switch together; edges at the interpolated crossings took 1.8 times the timepoints for 0.4 % more power at 20 MS/s.
