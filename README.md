# yanpipe

yanpipe is an 8-bit, 10 MS/s pipelined ADC hard macro on SKY130 for the video input of a display or camera-interface chip. A flip-around sample-and-hold feeds two 2.5-bit MDAC stages (gain 4, six comparators each) and a 4-bit flash, and redundant signed-digit (RSD) correction turns the ten raw decisions into an 8-bit code on a ten-bit bus, or with TEST_MODE high puts the raw decisions themselves on the bus. Every amplifier is the same fully differential, gain-boosted folded-cascode OTA with a switched-capacitor CMFB, and each of its two boosters is a folded cascode with its own continuous-time CMFB. The analog core runs from VDDA and the correction logic from VDDD, each 1.62 to 1.98 V, over −20 to 85 °C, with a full scale of 1.2 Vpp differential.

```
VINP/VINN ─► SHA ─► MDAC1 ─────► MDAC2 ─────► FLASH (15)
                     │  ▲         │  ▲          │
                   SUB1 (6) │   SUB2 (6) │      │      one res_high_po ladder, 1 pF per tap
                     └──┘─d1      └──┘─d2       └─d3
CLK ─► CLKGEN ─► ph1, ph2, early phases, strobes
d1[5:0], d2[5:0], d3[14:0] ─► RSD_LOGIC (VDDD) ─► DOUT[9:0]
                     TEST_MODE ─┘
```

## Results

"CI" is the clean-clone run of `.ci/run` on commit 08a836b (`signoff run`, eight cores, 172 passed, 0 failed, `SIGNOFF OPEN`), whose figures are read from its run folders. The OTA and its CMFB are simulated from the project's own extraction of their layouts (one device per schematic device, Magic's wiring capacitance, no resistance), every other cell from its schematic, and the logic where it is simulated on transistors from its Yosys netlist on the kit's standard cells. The converter benches drive a sine at −0.5 dBFS, 0.567 V peak differential against the 0.6 V of full scale (1.2 Vpp), which leaves 33.5 mV for the untrimmed offset of the three OTAs before the code saturates at 0 or 255. The converter decks run at `xtrtol=2`, which ngspice otherwise holds at 1 beside the logic's XSPICE devices; the comparator and kick decks at `trtol=1`; every other deck at ngspice's defaults. The run of the converter at the default tolerance (R23 in the design review) has not been made on this tree. The mismatch figures come from fixed-seed samples at each corner named, 20 a corner unless the row says otherwise. The worst corner is named.

| row | limit | result | worst at | bench | view | tolerance | run | status |
|---|---|---|---|---|---|---|---|---|
| SNDR, typical | ≥ 44 dB | 49.17 dB | tt | adc | extracted OTA | xtrtol=2 | CI | met |
| SNDR, every corner | ≥ 44 dB | 48.81 dB (49.17 tt, 49.55 ss_hot, 49.04 ff_cold) | ss_cold | adc | extracted OTA | xtrtol=2 | CI | met |
| SNDR loss with supply ripple | ≤ 1.5 dB | 0.108 dB (49.171 dB clean, 49.063 dB rippled); 0.000 dB at ss_hot and ss_cold | tt | adc | extracted OTA | xtrtol=2 | CI | met |
| power at 10 MS/s | ≤ 18 mW | 4.872 mW: VDDA 4.845 mW over the clean record, logic 0.028 mW (VDDA alone 4.175 ss_hot, 3.959 ss_cold, 5.628 ff_cold) | tt | adc | extracted OTA, logic on kit cells | xtrtol=2; logic deck default | CI | met |
| model against transistors | ≤ 1.5 dB | 0.259 dB (model 49.429 dB against 49.171 dB); printed at the other corners: 0.981 ss_hot, 0.474 ss_cold, 0.452 ff_cold, 2.087 at 20 MS/s | tt | adc | model on extracted-OTA block decks | default | CI | met |
| DNL, 10 samples a corner | ±0.5 LSB | 0.273 LSB (0.104 to 0.273 over all 40 samples) | ss_hot | model | model on schematic comparators, extracted OTA | default | CI | met |
| INL, 10 samples a corner | ±1 LSB | 0.268 LSB (0.122 to 0.269 over all 40 samples) | ss_hot | model | model, as above | default | CI | met |
| missing codes, 10 samples a corner | 0 | 0 in every sample | every sample | model | model, as above | default | CI | met |
| flash decisions against their held input | ≤ 37.5 mV | 0.25 mV at ff_cold, 0 mV at the other corners, clean and rippled (11.72 mV at 20 MS/s, outside the row) | ff_cold | adc | extracted OTA | xtrtol=2 | CI | met |
| sub-ADC decisions against their held input | ≤ 75 mV | 0 mV at all four corners, clean and rippled (23.38 mV at 20 MS/s, outside the row) | every corner | adc | extracted OTA | xtrtol=2 | CI | met |
| tester against the model's transition levels | ≤ 1.17 mV | 0.100 mV (0.088 to 0.100), no level flagged | ss_hot | model | model, as above | default | CI | met |
| untrimmed offset of the three OTAs at the input | ±33.5 mV | 13.46 mV (−13.46 to 11.37 mV) | ss_cold | model | extracted OTA | default | CI | met |
| MDAC1 gain and DAC steps from MIM ratios | ±0.78 % | −0.131 % (DAC step 3; gain −0.081 to 0.053 %) | ss_hot | model | extracted OTA | default | CI | met |
| comparator trip sigma (project rows, 27 units) | ≤ 5 mV | 3.08 to 5.98 mV; 9 units miss at ss_hot and 3 at ss_cold, worst flash unit 13 | ss_hot | model | schematic comparators | default | CI | 12 of 54 missed, pending |
| OTA DC gain over ±0.6 V | ≥ 66 dB | 87.0 dB (93.9 tt, 92.5 ss_cold, 97.3 ff_cold) | ss_hot | ota_gain | extracted | default | CI | met |
| OTA DC gain over ±0.6 V, ff with low passives at 1.62 V and 85 °C, 20 samples | ≥ 66 dB | 75.13 dB (75.13 to 81.67 dB) | ff, 1.62 V, 85 °C, sample 17 | ota_gain | extracted | default | CI | met |
| MDAC1 settling at 40 ns | ≤ 0.2 % | 0.166 % (0.101 % ss_cold, 0.024 % tt) | ss_hot | settling | extracted OTA | default | CI | met |
| phase margins, MDAC1, SHA, MDAC2, boosters | ≥ 60° | 68.5° booster, 69.9° SHA, 90.9° MDAC1 at ff_cold; 94.2° MDAC2 at ss_cold | ff_cold | loop | extracted OTA | default | CI | met |
| phase margins, CMFB and booster CMFB loops | ≥ 50° | 59.3° booster CMFB; 76.4° CMFB at ss_cold | ff_cold | loop | extracted OTA | default | CI | met |
| MDAC1 loop crossover, real sub-ADC and flash loads | ≥ 32 MHz (48 at tt) | 47.3 MHz (58.0 at tt, 63.4 ss_cold, 70.6 ff_cold) | ss_hot | loop | extracted OTA | default | CI | met |
| SHA gain error after power-up | ≤ 0.5 % | 0.015 % (0.0096 % tt) | ss_cold | startup | extracted OTA | default | CI | met |
| comparator trip error in the bank at the converter's common-mode error, both signs | ±37.5 mV | 6.74 mV at tt, 6.47 mV at ss_cold; −2.25 mV nominal at the 20 MS/s common mode | tt | comparator | schematic | trtol=1 | CI | met |
| flash bank trip error on MDAC2's output, ±20 mV common mode held within 3 mV | ±37.5 mV | 13.28 mV, the bracket edge farthest from the threshold (12.94 tt, 11.20 ss_hot, 12.57 ff_cold); applied error within 2.04 mV | ss_cold | kick | extracted OTA | trtol=1 | CI | met |
| DAC level against the decision count, 64 patterns | 0 errors | 0 | every corner | dac | extracted OTA | default | CI | met |
| switch on-resistance and spread over 0.45 to 1.15 V | ≤ 300 Ω, ≤ 150 Ω | 269.3 Ω at ss_hot, 62.5 Ω spread at ss_cold | ss_hot | tgate | schematic | default | CI | met |
| clock non-overlap | ≥ 0.3 ns (1 ns at tt) | 0.782 ns (1.110 ns at tt) | ff_cold | clkgen | schematic | default | CI | met |
| first strobe rule (after the later-opening switch half) and second | ≥ 0 ns | 0.009 ns and 0.361 ns | ff_cold | clkgen | schematic | default | CI | met |
| logic words and latency through d_cosim, both modes and a change between them | 0 errors, 3 periods | 0 code errors, 0 test-mode errors, 3 periods in both modes | tt | cosim | RTL in d_cosim | default | CI | met |
| OTA gain, cell alone | ≥ 66 dB | 87.1 dB | ss_hot | ota_open_loop (ota.toml) | extracted | default | CI | met |
| CMFB sense error, cell alone | ±5 mV | −3.4 mV (−1.9 to −3.4 mV) | ff_cold | cmfb_sense (ota.toml) | extracted | default | CI | met |
| res_high_po noise against 4kTR | 0.8 to 1.25 | 1.00 | every corner | adc (noise pre-run) | schematic | default | CI | met |
| input-referred noise (estimate from .noise) | | 340 µV rms (325.6 tt, 281.7 ss_cold, 313.7 ff_cold) | ss_hot | adc | extracted OTA | default | CI | printed |
| logic bench, reset test, flow | 0 failures, 0 unknowns, clean, no negative slack | | | logic, flow | | | | not built |
| SNDR at 20 MS/s (stretch) | ≥ 44 dB | 47.56 dB | tt | adc | extracted OTA | xtrtol=2 | CI | met |

The trip sigma of the comparator units misses the plan's 5 mV at sub1_0 (5.69 mV), sub1_1, sub1_2, sub2_2, flash units 1, 2, 3, 8 and 13 (5.98 mV) at ss_hot and at sub1_0, flash 2 and flash 13 at ss_cold, from 20 samples with brackets of 0.72 to 0.76 mV; it stands in `signoff/pending`, while every trip error in the comparator and kick benches stays within 37.5 mV and DNL within 0.28 LSB. The steady output common mode (19.4 mV at ff_cold and 9.4 to 14.1 mV at the other corners over samples 16 to 63, 22.4 mV at 20 MS/s, against 5 mV; `adc`) and the bank's kick (a common-mode dip of 58 to 108 mV against 20 mV; `kick`) are design targets in the design notes; the decision-error rows judge what they could cost. `signoff/pending` lists every row not met and every part not built.

The drawn OTA covers 15,155 µm² and the CMFB 1,079 µm² (`signoff run signoff/ota.toml`). Both are DRC clean in KLayout and Magic and match their schematics in LVS, and the planted layout fault (an input-pair unit on the wrong net) is caught by LVS.

![OTA layout](doc/ota_layout.png)

Each comparator is a StrongARM whose two tap pairs, (VINP, REFP) and (REFN, VINN), each have their own tail on equal current sources, so a common-mode error between the signal and the taps cancels at the trip point. Its four gates sit behind 100 kΩ of res_high_po with a 32 fF MIM, so a comparator keeps its own kick on its gates during the decision, equal on both pairs, and its neighbours on the same node do not see it. The clock generator holds each strobe until the next stage's top plates are open and keeps the driving stage's feedback closed until the slowest comparator has decided. The bus itself is exact: the cosim bench checks every word against the correction of the recorded decisions.

The OTA and its CMFB are drawn (`layout/ota.tcl`, checked by `signoff/ota.toml`), and every bench simulates the project's own extraction of them (`layout/extract.tcl`): Magic's flat netlist with the fingers of each schematic device merged into one device with its `nf`, and Magic's wiring capacitance kept, which LVS matches against the schematics. The common-mode loop drives the NMOS output sinks, whose gate-source voltage is referred to VSSA, so a VDDA step leaves the output common mode within about 5 mV. ngspice's devices are silent in transient, so the converter bench first runs `.noise` on the SHA and MDAC1 at its corner and adds the input-referred result (`noise_uv`, an estimate) at the input as seeded Gaussian steps; the noise rows read the ratios of that same pre-run. Sampling noise is taken as kT/C of the kit capacitors, because the kit's native switch gives negative channel noise in `.noise`.

Beside its records, the converter bench at each corner runs one more ngspice process with the nominal block decks of the model bench and a clocked MDAC circuit at the bench's clock (27 trip points, MDAC transfers and settling error, OTA offsets), and the model converts the same sine with those parameters and the bench's noise; `model_error_db` is the difference of the two SNDRs. At tt and 10 MS/s it also synthesizes `rsd_logic` with Yosys onto sky130_fd_sc_hd and simulates the netlist on the kit's transistors at the corner's VDDD, fed with 20 periods of the record's own decisions, and averages its VDDD power over the last 16 for `power_logic_mw`. The logic's power is simulated at tt and 10 MS/s alone, where the power row stands; the other corners print VDDA's power only.

## CPU

The tt converter record of the CI run cost 837.6 CPU-s (`cpu_s`), beside the other runs on eight cores; the tt deck of commit b54fee8, run alone on a core of its own on the machine that measured release 2, took 446 CPU-s against the plan's 480 s. Each figure below is from the CI run of 08a836b and is given in seconds and in tt records of that run: `cpu_s` and its parts as the `adc` and `model` benches print them, and for the deck benches the analysis times that ngspice prints in their logs. The loop, dac, cosim, ota_gain and tgate decks print none, so theirs are the user and system time (`/usr/bin/time`) of the same decks of that run, rerun by hand from its folders after it, one at a time, with one other simulation beside some of them. The same loop decks read 98 to 147 CPU-s from one rerun to the next on this machine, so those figures scatter by about a third.

| bench | runs in CI | CPU a run | CPU in CI | tt records | budget |
|---|---|---|---|---|---|
| adc, clean records | 5 (four corners and 20 MS/s) | 838 to 898 s | 4,300 s | 5.13 | 480 s a tt record on a core of its own |
| adc, rippled records | 3 | 833 to 898 s | 2,586 s | 3.09 | |
| adc, noise pre-run | 5 | 56 to 77 s | 316 s | 0.38 | |
| adc, nominal block decks and the model's sine | 5 | 66 to 109 s | 391 s | 0.47 | |
| adc, synthesized logic on transistors | 1 (tt) | 93.4 s | 93.4 s | 0.11 | |
| adc, additions at tt (noise, blocks and model, logic) | | 216.6 s | | 0.26 | 0.35 tt records a corner |
| model, one mismatch sample | 40 | 10.7 to 24.8 s (17.8 s mean) | 711 s | 0.85 | 0.04 tt records (33.5 s) a sample |
| comparator, 40 mismatch samples and the nominal 20 MS/s run | 41 | 28.5 to 74.1 s | 1,895 s | 2.26 | |
| kick | 4 | 203 to 241 s | 902 s | 1.08 | |
| startup | 4 | 77 to 129 s | 427 s | 0.51 | |
| settling | 4 | 91 to 154 s | 498 s | 0.59 | |
| loop | 4 | 98 to 147 s | 488 s | 0.58 | |
| dac | 4 | 20.3 to 24.5 s | 91 s | 0.11 | |
| clkgen | 4 | 4.3 to 4.9 s | 19 s | 0.02 | |
| cosim | 1 | 4.8 s | 4.8 s | 0.006 | |
| ota_gain | 4, and 20 mismatch samples at ff, 1.62 V, 85 °C | 0.8 to 1.3 s | about 22 s | 0.03 | |
| tgate | 2 | 0.2 s | 0.4 s | 0.0004 | |

Eight clean-clone runs of `.ci/run` were timed with `/usr/bin/time` on this release's commits:

| commit | cores | wall time | CPU (user and system) | tt record `cpu_s` | CPU in tt records | result |
|---|---|---|---|---|---|---|
| d49fb36 | 8 | 18.7 min | 8,197 s (8,097 s and 101 s) | 557.2 s | 14.7 | failed: the nominal trip search stopped at ss_hot, ss_cold and ff_cold (design notes, "Trip search on nominal devices"), so three corners ran no model sine |
| e31b155 | 8 | 23.0 min | 10,162 s (10,053 s and 109 s) | 680.3 s | 14.94 | 172 passed, 0 failed, `SIGNOFF OPEN` |
| b47a54e | 8 | 24.3 min | 10,858 s (10,745 s and 112 s) | 734.9 s | 14.77 | failed: a flash decision 0.12 mV from its threshold at ff_cold, which signoff read as a unit slip; its figures had moved with the order of Magic's capacitors (design notes, "Order of the extracted capacitors") |
| 136c063 | 8 | 24.3 min | 10,698 s (10,587 s and 111 s) | 707.0 s | 15.13 | 172 passed, 0 failed, `SIGNOFF OPEN` |
| 2ec7b84 | 8 | 23.1 min | 10,249 s (10,149 s and 101 s) | 722.3 s | 14.19 | 172 passed, 0 failed, `SIGNOFF OPEN`; only documents changed since 136c063, and every figure that the README takes from the run folders equals that run's, CPU aside, with the extracted netlists byte for byte the same |
| ae3a424 | 8 | 22.7 min | 9,931 s (9,821 s and 109 s) | 645.0 s | 15.40 | 172 passed, 0 failed, `SIGNOFF OPEN`; the model's parameter files read by the record's reader, and every figure that the README takes from the run folders equals 136c063's, CPU aside |
| 08a836b | 8 | 27.8 min | 12,406 s (12,279 s and 127 s) | 837.6 s | 14.81 | 172 passed, 0 failed, `SIGNOFF OPEN`; the OTA resized for its gain at ff, 1.62 V and 85 °C with mismatch |
| 69ae935 | 8 | 26.6 min | 11,826 s (11,699 s and 126 s) | 842.9 s | 14.03 | 172 passed, 0 failed, `SIGNOFF OPEN`; only documents changed since 08a836b, and every figure that the README takes from the run folders equals that run's, CPU aside, with the extracted netlists byte for byte the same |

CI's CPU is held to 16 tt records of the same run; with the same work, the tt record's own `cpu_s` moved from 645 to 735 s with the load beside it, so the ratio ran from 14.2 to 15.4, and 14.0 and 14.8 in the two runs of the resized OTA. Release 2's CI, held to two cores of a slower machine, where its tt record cost 937 CPU-s, was green in 108.4 of 120 minutes ("Review of the release-2 closure as landed", on CI's cost); this release has not been run on two cores.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | netlists the cells, compiles the logic and the model, extracts the drawn cells and runs the whole converter on transistors at the typical corner (the clean and rippled records side by side, then the 20 MS/s record, each with its noise pre-run and nominal block decks, and the logic's power at 10 MS/s), printing its figures |
| `make test` | builds everything from source, runs the measurement tests and `signoff run` on every configuration in `signoff/`, and ends with `N passed, N failed` (this is what `.ci/run` calls) |

The project needs `signoff`, the sign-off command installed on the machine. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part of the specification not yet built. CI passes on OPEN and PASS and fails on FAIL and ERROR.

Other tools used as installed: ngspice (with XSPICE d_cosim), xschem with the kit's symbols, Magic and netgen with the kit's set-up, KLayout with its Python module, Icarus Verilog, Yosys, Tcl 8.6 with tcllib (math::fourier, tcltest), and the SKY130 PDK under `$PDK_ROOT`.

## Interface

| pin | direction | level | note |
|---|---|---|---|
| VINP, VINN | in | VCM ± 0.3 V | full scale 1.2 Vpp differential |
| VREFP, VREFN | in | 1.1 V, 0.5 V | Vref = 0.6 V, decoupled on chip by 20 pF each |
| VCM | in | 0.8 V | common mode of input, outputs and references |
| VCMI | in | 1.0 V | OTA input common mode |
| IBIAS | in | 20 µA into the pin | mirrored to each OTA |
| CLK | in | VDDA levels | fs, 50 % duty; the input is sampled on the rising edge |
| RST_N | in | VDDD levels | asynchronous, active low |
| TEST_MODE | in | VDDD levels | high: the raw decisions on the bus, D1 on DOUT[9:7], D2 on DOUT[6:4], D3 on DOUT[3:0], with the code's latency; not synchronized, so change it with the bus ignored for three periods |
| DOUT[9:0] | out | VDDD levels | TEST_MODE low: code on DOUT[9:2], DOUT[1:0] = 0, three clock periods after sampling |
| VDDA, VSSA, VDDD, VSSD | supply | 1.62 to 1.98 V | analog core and clocks on VDDA, logic alone on VDDD |

The corrected code is 32·D1 + 8·D2 + D3, where D1 and D2 count the fired comparators of the two sub-ADCs (0 to 6) and D3 those of the flash (0 to 15). Code 128 is the first code above zero differential input.

## Timing

CLK low is ph1 and CLK high is ph2, with about 1 ns of non-overlap. The rising edge of CLK ends ph1, and the input is sampled when the early phase ph1e falls. SUB1 and the flash fire as ph2 ends (CLK falling) and SUB2 as ph1 ends (CLK rising). The logic registers D1 and D3 on CLK rise and D2 on CLK fall, each half a period after it settles, and DOUT changes on the third rising edge after sampling.

Each strobe rises once the top-plate switch of the stage that samples the same node is open, and the driving stage keeps its feedback closed until every comparator on that node has decided. The clock generator is 36 transistors of the kit, each driver one multi-finger device, with eight switching stages a phase. A NOR of CLK and the late ph2 starts ph1's early phase, lat1 follows ph1e, and the main phase falls after a 26 kΩ res_high_po ramp into about 140 fF of MIM. ph2 starts from a NAND of CLK and the late ph1b in the same way. The slowest comparator decision at either sign of the converter's common-mode error is 1.65 ns (ss_cold, −12.2 mV), so the main phase must fall at least 2.15 ns after the strobe. Each half of the top-plate switch turns off at its own level: the native NMOS when its gate falls below VCMI plus the kit model's threshold at the corner with the switch's body bias, the lvt PMOS when its gate rises above VCMI less its threshold. The native half opens later at every corner, and the first strobe rule is measured on it. The strobe is taken as on when it rises through 0.4 V. The `clkgen` bench prints (schematic, default tolerance, CI):

| corner | non-overlap (ns) | native off below (V) | lvt off above (V) | native after lvt (ns) | strobe after native off (ns) | main phase fall after strobe (ns) | margin over 2.15 ns (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1.110 | 0.884 | 0.506 | 0.160 | 0.012 | 3.442 | 1.292 |
| ss_hot | 1.493 | 0.859 | 0.537 | 0.187 | 0.014 | 4.470 | 2.320 |
| ss_cold | 1.578 | 0.996 | 0.333 | 0.191 | 0.038 | 4.874 | 2.724 |
| ff_cold | 0.782 | 0.896 | 0.504 | 0.128 | 0.009 | 2.511 | 0.361 |

The first rule's margin is 9 to 38 ps, because the strobe follows the same early phase through one inverter. It holds at every locked corner; the crossings outside them are to be run again on the final tree (R22 in the design review), and `doc/crossings.rst` still gives the clock generator's and the other plain blocks' figures of an older circuit, with the present OTA's beside them.

## Switches

Every switch is a transmission gate of a native nfet_03v3_nvt (12/0.5 µm) and a pfet_01v8_lvt (12/0.35 µm), because standard-Vt devices with body effect are both off at mid-rail at ss_cold and 1.62 V. The `tgate` bench sweeps the switched node over 0.45 to 1.15 V through 50 Ω (schematic, default tolerance; ss_hot and ss_cold from CI, tt and ff_cold from `signoff sim signoff/yanpipe.toml tgate` of an earlier commit with the same cell):

| corner | on-resistance, worst (Ω) | best (Ω) | spread (Ω) | at VCMI (Ω) |
|---|---|---|---|---|
| tt | 182.9 | 163.0 | 19.9 | 177.6 |
| ss_hot | 269.3 | 230.5 | 38.8 | 258.1 |
| ss_cold | 214.3 | 151.8 | 62.5 | 196.8 |
| ff_cold | 126.4 | 118.0 | 8.3 | 124.0 |

The budget is 300 Ω worst and 150 Ω of spread at both ss corners. The CMFB switches are minimum-size pairs of the same device types inside the cell, because the larger gate's charge injection into the refresh caps moved the output common mode by up to 217 mV.

## Model and tester

`model/` is the converter on real-valued signals in SystemVerilog, one module a stage (SHA, sub-ADC, MDAC, flash) and a top, whose decisions drive `rtl/rsd_logic.sv` itself, so the model's bus is the logic's. Its gain, DAC steps, trip points, OTA offsets, settling error and noise are read from a file of key and value lines; `doc/model.rst` gives its equations and keys. `make model` compiles it with Icarus.

The `model` bench (`meas/model_bench.tcl`) runs one ngspice process for each mismatch sample with only the blocks that its figures need: the SHA and both MDACs on static clocks for the three OTA offsets and each MDAC's gain and DAC steps, and all 27 comparators on the real ladder, each bracketed to 0.75 mV by a seven-step search with its partners firing. The model then converts a ramp of 40 hits a code for DNL, INL and missing codes, the −0.5 dBFS sine for its SNDR with that sample's mismatch, and a test-mode ramp of 0.2 mV steps. Over the 40 samples of CI the model's SNDR reads 48.86 to 50.05 dB, its DNL 0.10 to 0.28 LSB and its INL 0.12 to 0.27 LSB, with no missing code.

The tester (`meas/tester.tcl`, `tclsh meas/tester.tcl RAMP`) turns a test-mode ramp of raw codes into the 27 transition levels at the input. It flags a stage-1 level more than Vref/8 from nominal, a stage-2 level more than Vref/8 from nominal after removing the median shift of its stage-1 segment, and a flash level more than 37.5 mV from nominal after removing the median shift of its stage-2 segment, and fails on a ramp that does not span full scale or a line it cannot read. The model bench runs it on every sample and prints `tester_error_mv`, the largest distance of a level that it found from the model's own level of the same unit.

## Files

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: `ota`, `cmfb`, `bias`, `tgate`, `comparator`, `ladder`, `clkgen` |
| `model/` | the real-number model, one SystemVerilog module a stage, a top and its driver |
| `spice/` | SPICE parents: `sha`, `mdac` (used twice), `subadc` (used twice), `flash`, `yanpipe`, and `rsd_logic` (the logic in d_cosim) |
| `rtl/` | `rsd_logic.sv` with its test-mode mux, the Yosys script onto sky130_fd_sc_hd (`synth.tcl`) and the writer of its SPICE netlist on the kit's cells (`cells_spice.tcl`) |
| `benches/` | ngspice testbenches, one per bench name in `signoff/yanpipe.toml` |
| `layout/` | Magic Tcl scripts that draw the OTA and the CMFB and extract them with one device per schematic device, and the generator of `doc/ota_layout.png` |
| `meas/` | Tcl measurement: RSD correction, SNDR from a 64-point coherent FFT, linearity from a ramp histogram, the tester, the converter, model, noise and profile command benches |
| `tests/` | tcltest cases of the measurement, the model and the tester, with their inputs in `tests/cases/`, and the planted layout fault in `tests/faults/` |
| `signoff/` | sign-off configurations (`yanpipe.toml` for the converter, `ota.toml` for the drawn cells), the locked limits and the pending list |
| `crossings/` | configuration of the crossing corners run by `make crossings` |
| `doc/` | design review table, design notes, the model's equations, crossing results (the OTA's on the present tree, the other blocks' of an older circuit) and the OTA layout plot |

Netlists, the compiled logic and all simulation output go to `build/`, which is never committed.
