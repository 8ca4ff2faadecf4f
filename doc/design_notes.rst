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

OTA and CMFB
------------

PMOS bias and fold level
   With standard pfet_01v8 devices the fold nodes sat 0.6 V below VDDA and the ibias pin at 0.54 V, because their threshold near 1 V broke the mixed-device replica. Every PMOS in the OTA is now a pfet_01v8_lvt.

Gain of 62.6 dB at ss_cold
   The PMOS booster's CMFB sensed with a PMOS pair that had no headroom at 1.62 V, so its tail entered triode and the NMOS cascode sources rose to 0.68 V. An lvt NMOS sensing pair, whose VGS tracks the cascode's, now controls the booster's PMOS sources.

Booster loop margin of 31 to 34 degrees
   The booster's own cascode node put a pole near 450 MHz. The output branches now carry 15 µA with 10 µA per input device, and each booster output carries 100 fF of MIM.

Booster CMFB margin of -3 degrees
   The control diode drove three times its own size of long devices. The controlled devices now equal the diode, at L = 0.5 µm.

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

Converter and benches
---------------------

Clock generator CPU time
   The whole converter at tt took 1495 CPU-seconds. Eighteen inv_16 cells (576 of the clock generator's 770 transistors) drove the phases and strobes, and in a scratch run with pulse sources in place of the clock generator the same record took 392 s. One inv_16 now drives each phase and its complement, which slows the phase edges to about 0.6 ns and keeps 0.77 ns of non-overlap at ff_cold.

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
   ``set xtrtol=7`` restores trtol to 7 in the presence of the logic's XSPICE devices and halves the CPU time. On the converter with the gate filters at tt it gave 40.1 dB against 48.0 dB at the default setting, with decisions and codes changed. With the sink-controlled CMFB the same setting gave 41.3 dB against 48.8 dB and 602 CPU-s against 1488 s, with codes up to 3 LSB off in 12 of 64 samples, from residues integrated too coarsely. ``xtrtol=3`` gave 46.4 dB (951 s, 7 codes off by up to 2 LSB) and ``xtrtol=2`` 48.4 dB (1118 s, one code off by 1 LSB), which misses the 0.3 dB allowed against the default. The benches keep ngspice's default.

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
   With the extracted OTA a converter run costs about a third more CPU, and a scratch sign-off run beside other work had fifteen ngspice processes on eight cores. Every converter run then passed the bench's 60-minute time-out and was stopped with no result. The adc and ripple benches now allow 100 minutes.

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

   A native dummy on ``cmc``, driven by ``ph2b`` with its drain and source both on ``cmc``, was tried to take back that charge. At 0.42/0.9 µm it brought the schematic error within ±1.6 mV at every corner, but the extracted cell read +12.5 to +18.4 mV, and +11.6 to +15.3 mV at 0.42/0.5 µm, the smallest the device allows (cmfb_sense bench). The drawn dummy and its ``ph2b`` wiring add more than the schematic shows, so the dummy is not used and the row stays on the pending list. The refresh caps were 100 fF in these runs, and they did not move the error, which points at the ``cmc`` side of the sharing switches rather than the refresh side.
