# yanpipe

yanpipe is an 8-bit, 10 MS/s pipelined ADC hard macro on SKY130 for the video input of a display or camera-interface chip. A flip-around sample-and-hold feeds two 2.5-bit MDAC stages (gain 4, six comparators each) and a 4-bit flash, and redundant signed-digit (RSD) correction turns the ten raw decisions into an 8-bit code on a ten-bit bus. Every amplifier is the same fully differential, gain-boosted folded-cascode OTA with a switched-capacitor CMFB, and each of its two boosters is a folded cascode with its own continuous-time CMFB. The analog core runs from VDDA and the correction logic from VDDD, each 1.62 to 1.98 V, over −20 to 85 °C, with a full scale of 1.2 Vpp differential.

```
VINP/VINN ─► SHA ─► MDAC1 ─────► MDAC2 ─────► FLASH (15)
                     │  ▲         │  ▲          │
                   SUB1 (6) │   SUB2 (6) │      │      one res_high_po ladder, 1 pF per tap
                     └──┘─d1      └──┘─d2       └─d3
CLK ─► CLKGEN ─► ph1, ph2, early phases, strobes
d1[5:0], d2[5:0], d3[14:0] ─► RSD_LOGIC (VDDD) ─► DOUT[9:0]
```

## Results

The OTA and its CMFB are simulated from the project's own extraction of their layouts (one device per schematic device, Magic's wiring capacitance, no resistance) and every other cell from its schematic. The converter benches drive a sine at −0.5 dBFS, 0.567 V peak differential against the 0.6 V of full scale (1.2 Vpp), which leaves 33.5 mV for the untrimmed offset of the three OTAs before the code saturates at 0 or 255. "CI" is the clean-clone run of `.ci/run` on commit 9ef51fc (`signoff run`, eight cores), whose figures are read from its run folders; the run of 8c87de1 gave the same figures to the digits shown. The mismatch figures come from 20 fixed-seed samples at each corner named. The worst corner is named.

| row | limit | result | worst at | bench | view | run | status |
|---|---|---|---|---|---|---|---|
| SNDR, typical | ≥ 44 dB | 49.17 dB | tt | adc | extracted OTA | CI | met |
| SNDR, every corner | ≥ 44 dB | 48.81 dB (49.17 tt, 49.55 ss_hot, 49.27 ff_cold) | ss_cold | adc | extracted OTA | CI | met |
| SNDR loss with supply ripple | ≤ 1.5 dB | 0.108 dB (49.17 dB clean, 49.06 dB rippled); 0.000 dB at ss_hot and ss_cold | tt | adc | extracted OTA | CI | met |
| OTA DC gain over ±0.6 V | ≥ 66 dB | 77.9 dB | ss_hot | ota_gain | extracted | CI | met |
| MDAC1 settling at 40 ns | ≤ 0.2 % | 0.128 % (0.082 % ss_cold, 0.018 % tt) | ss_hot | settling | extracted OTA | CI | met |
| phase margins, MDAC1, SHA, MDAC2, boosters | ≥ 60° | 73.4° booster, 78.6° SHA, 90.2° MDAC1, 103.4° MDAC2 | ff_cold | loop | extracted OTA | CI | met |
| phase margins, CMFB and booster CMFB loops | ≥ 50° | 59.1° booster CMFB; 74.9° CMFB at ss_cold | ff_cold | loop | extracted OTA | CI | met |
| MDAC1 loop crossover, real sub-ADC and flash loads | ≥ 32 MHz (48 at tt) | 44.3 MHz (54.9 at tt, 59.4 ss_cold, 67.2 ff_cold) | ss_hot | loop | extracted OTA | CI | met |
| SHA gain error after power-up | ≤ 0.5 % | 0.022 % (0.018 % tt) | ss_cold | startup | extracted OTA | CI | met |
| comparator trip error in the bank at the converter's common-mode error, both signs, 20 samples | ±37.5 mV | 6.74 mV at tt, 6.47 mV at ss_cold | tt | comparator | schematic | CI | met |
| flash bank trip error on MDAC2's output, ±20 mV common mode | ±37.5 mV | 7.05 mV (−7.04 ss_cold, 6.66 ff_cold, 5.21 ss_hot) | tt | kick | extracted OTA | CI | met |
| DAC level against the decision count, 64 patterns | 0 errors | 0 | every corner | dac | extracted OTA | CI | met |
| untrimmed offset of the three OTAs at the input, 20 samples | ±33.5 mV | −19.85 mV (−19.69 to 7.63 mV at ss_hot) | ss_cold | offset | extracted OTA | CI | met |
| MDAC1 gain and DAC steps from MIM ratios, 20 samples | ±0.78 % | −0.175 % (DAC unit 2) | ss_hot | mim | extracted OTA | CI | met |
| switch on-resistance and spread over 0.45 to 1.15 V | ≤ 300 Ω, ≤ 150 Ω | 269.3 Ω at ss_hot, 62.5 Ω spread at ss_cold | ss_hot | tgate | schematic | CI | met |
| clock non-overlap | ≥ 0.3 ns (1 ns at tt) | 0.782 ns (1.110 ns at tt) | ff_cold | clkgen | schematic | CI | met |
| first and second strobe rules | ≥ 0 ns | 0.052 ns and 0.361 ns | ff_cold | clkgen | schematic | CI | met |
| OTA gain, cell alone | ≥ 66 dB | 78.0 dB | ss_hot | ota_open_loop (ota.toml) | extracted | CI | met |
| CMFB sense error, cell alone | ±5 mV | −3.4 mV (−1.9 to −3.4 mV) | ff_cold | cmfb_sense (ota.toml) | extracted | CI | met |
| res_high_po noise against 4kTR | 0.8 to 1.25 | 1.00 | every corner | noise | schematic | CI | met |
| input-referred noise (estimate from .noise) | | 344 µV rms (326.9 tt, 287.4 ss_cold, 314.0 ff_cold) | ss_hot | adc | extracted OTA | CI | printed |
| power at 10 MS/s | ≤ 18 mW | | | typical | | | not built |
| model against transistors | ≤ 1.5 dB | | | typical | | | not built |
| DNL, INL, missing codes | ±0.5 LSB, ±1 LSB, 0 | | | model | | | not built |
| logic bench, reset test, flow | 0 failures, 0 unknowns, clean, no negative slack | | | logic, flow | | | not built |
| SNDR at 20 MS/s (stretch) | ≥ 44 dB | 47.67 dB | tt | adc | extracted OTA | CI | met |

The steady output common mode misses its 5 mV budget in the converter (15.2 mV at ff_cold and 10.8 to 12.5 mV at the other corners over samples 16 to 63, 27.9 mV at 20 MS/s, CI), the bank's kick misses the plan's third strobe rule (a common-mode dip of 60 to 112 mV against 20 mV, kick bench, CI), the outer units' sigma reads 3.3 to 3.9 mV against the plan's 5 mV, but from trip points bracketed to 3 mV only (comparator bench, CI), and CI costs 2.40 to 2.46 CPU-hours against 2. Each stands in `signoff/pending`.

The drawn OTA covers 11,824 µm² and the CMFB 1,079 µm² (`signoff run signoff/ota.toml`). Both are DRC clean in KLayout and Magic and match their schematics in LVS, and the planted layout fault (an input-pair unit on the wrong net) is caught by LVS. `signoff/pending` lists every row above that is not met or not built.

![OTA layout](doc/ota_layout.png)

Each comparator is a StrongARM whose two tap pairs, (VINP, REFP) and (REFN, VINN), each have their own tail on equal current sources, so a common-mode error between the signal and the taps cancels at the trip point. Its four gates sit behind 100 kΩ of res_high_po with a 32 fF MIM, so a comparator keeps its own kick on its gates during the decision, equal on both pairs, and its neighbours on the same node do not see it. The clock generator holds each strobe until the next stage's top plates are open and keeps the driving stage's feedback closed until the slowest comparator has decided. The bus itself is exact: the bench checks every word against the correction of the recorded decisions.

The OTA and its CMFB are drawn (`layout/ota.tcl`, checked by `signoff/ota.toml`), and every bench simulates the project's own extraction of them (`layout/extract.tcl`): Magic's flat netlist with the fingers of each schematic device merged into one device with its `nf`, and Magic's wiring capacitance kept, which LVS matches against the schematics. The common-mode loop drives the NMOS output sinks, whose gate-source voltage is referred to VSSA, so a VDDA step leaves the output common mode within about 5 mV. ngspice's devices are silent in transient, so the converter benches first run `.noise` on the SHA and MDAC1 at their corner and add the input-referred result (`noise_uv`, an estimate) at the input as seeded Gaussian steps. Sampling noise is taken as kT/C of the kit capacitors, because the kit's native switch gives negative channel noise in `.noise`.

A converter record at tt costs 446 CPU-s on a core of its own (user and system time of one ngspice run of the tt deck, `/usr/bin/time`, with two or three other simulations on the machine, commit b54fee8), against the plan's budget of 480 s, and 526 to 598 CPU-s beside the rest of CI (`cpu_s` of the eight records in the CI run of 9ef51fc). The profile bench (ten periods at tt with `rusage all`) gives the share of each change in the design notes: the transistor-level clock generator, the project's own DAC select and reset inverter, and the OTA and CMFB simulated from the project's own extraction with one instance per schematic device took the converter from 1891 to 1402 MOS instances and the ten-period transient from 175.8 to 73.5 s. The converter decks set `xtrtol=2`, which the logic's XSPICE devices otherwise hold at 1 (see the design notes on the tolerance). Where the corner carries `ripple_vpp` the adc bench runs the rippled record as a second ngspice process beside the clean one, so CI makes eight records: four clean, three rippled and one at 20 MS/s.

| bench | CPU at one corner | budget | corner |
|---|---|---|---|
| adc, one record | 446 s | 480 s | tt |
| adc, noise pre-run (both noise decks) | 36.5 s | 60 s | tt |
| noise | 36.5 s | | tt |
| comparator, one mismatch sample | 20.6 s, 22.5 s | 40 s | tt, ss_cold |
| kick | 108.5 s | 300 s | tt |
| offset, one mismatch sample | 25.7 s | 30 s | ss_cold |
| mim, one mismatch sample | 22.7 s | 30 s | ss_cold |
| loop | 63.0 s | 120 s | tt |
| startup | 40.6 s | 120 s | tt |
| settling | 36.7 s | 120 s | tt |
| dac | 22.2 s | 120 s | tt |
| clkgen | 5.0 s | 120 s | tt |
| ota_gain | 1.0 s | 120 s | tt |
| tgate | 0.2 s | 120 s | tt |

Each figure is the user and system time of one ngspice run (`/usr/bin/time`), run by itself on one core while at most two other simulations ran on the machine, from the decks that `signoff sim` wrote for commits b54fee8 to the present one. The noise figures are the benches' own `cpu_s`. Run side by side on all eight cores, as in CI, the same decks cost 20 to 45 % more.

Four clean-clone runs of `.ci/run` were timed with `/usr/bin/time`, all green:

| commit | cores | wall time | CPU (user and system) |
|---|---|---|---|
| 0814470 | 8 | 19.0 min | 2.46 h (8,728 s and 114 s) |
| 9ef51fc | 8 | 18.7 min | 2.40 h (8,528 s and 115 s) |
| 8c87de1 | 8 | 19.8 min | 2.56 h (9,110 s and 113 s) |
| efddf5a | 2 (`taskset -c 0,1`) | 78.4 min | 2.60 h (9,268 s and 95 s) |

Between 8c87de1 and the present code only the offset and mim benches changed (see the design notes). The plan's 2 CPU-hours are missed and stand in `signoff/pending` under `ci-time`. About half of the CPU is the eight converter records, which cost 526 to 675 CPU-s each (560 to 620 s in the run of 0814470) beside the other runs against 446 s on a core of their own, and most of the rest is the 120 mismatch samples of the comparator, offset and mim benches.

The crossing corners outside the locked set (`make crossings`) are recorded in `doc/crossings.rst`.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | netlists the cells, compiles the logic, extracts the drawn cells and runs the whole converter on transistors at the typical corner (the clean and rippled records side by side, then the 20 MS/s record), printing its figures |
| `make test` | builds everything from source, runs the measurement tests and `signoff run` on every configuration in `signoff/`, and ends with `N passed, N failed` (this is what `.ci/run` calls) |

The project needs `signoff`, the sign-off command installed on the machine. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part of the specification not yet built. CI passes on OPEN and PASS and fails on FAIL and ERROR.

Other tools used as installed: ngspice (with XSPICE d_cosim), xschem with the kit's symbols, Magic and netgen with the kit's set-up, KLayout with its Python module, Icarus Verilog, Tcl 8.6 with tcllib (math::fourier, tcltest), and the SKY130 PDK under `$PDK_ROOT`.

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
| TEST_MODE | in | VDDD levels | decoded in a later release; the bus carries the code in both modes |
| DOUT[9:0] | out | VDDD levels | code on DOUT[9:2], DOUT[1:0] = 0, three clock periods after sampling |
| VDDA, VSSA, VDDD, VSSD | supply | 1.62 to 1.98 V | analog core and clocks on VDDA, logic alone on VDDD |

The corrected code is 32·D1 + 8·D2 + D3, where D1 and D2 count the fired comparators of the two sub-ADCs (0 to 6) and D3 those of the flash (0 to 15). Code 128 is the first code above zero differential input.

## Timing

CLK low is ph1 and CLK high is ph2, with about 1 ns of non-overlap. The rising edge of CLK ends ph1, and the input is sampled when the early phase ph1e falls. SUB1 and the flash fire as ph2 ends (CLK falling) and SUB2 as ph1 ends (CLK rising). The logic registers D1 and D3 on CLK rise and D2 on CLK fall, each half a period after it settles, and DOUT changes on the third rising edge after sampling.

Each strobe rises once the top-plate switch of the stage that samples the same node is open, and the driving stage keeps its feedback closed until every comparator on that node has decided. The clock generator is 36 transistors of the kit, each driver one multi-finger device, with eight switching stages a phase. A NOR of CLK and the late ph2 starts ph1's early phase, lat1 follows ph1e, and the main phase falls after a 26 kΩ res_high_po ramp into about 140 fF of MIM. ph2 starts from a NAND of CLK and the late ph1b in the same way. The slowest comparator decision at either sign of the converter's common-mode error is 1.65 ns (ss_cold, −12.2 mV), so the main phase must fall at least 2.15 ns after the strobe. The `clkgen` bench prints the non-overlap and both margins (schematic, CI run of commit 8c87de1):

| corner | non-overlap (ns) | strobe after top-plate switch off (ns) | main phase fall after strobe (ns) | margin over 2.15 ns (ns) |
|---|---|---|---|---|
| tt | 1.110 | 0.077 | 3.442 | 1.292 |
| ss_hot | 1.493 | 0.117 | 4.470 | 2.320 |
| ss_cold | 1.578 | 0.125 | 4.874 | 2.724 |
| ff_cold | 0.782 | 0.052 | 2.511 | 0.361 |

The switch is taken as off when ph1e or ph2e falls through VCMI (a native threshold of zero, which is late), and the strobe as on when it rises through 0.4 V.

## Switches

Every switch is a transmission gate of a native nfet_03v3_nvt (12/0.5 µm) and a pfet_01v8_lvt (12/0.35 µm), because standard-Vt devices with body effect are both off at mid-rail at ss_cold and 1.62 V. The `tgate` bench sweeps the switched node over 0.45 to 1.15 V through 50 Ω (schematic; ss_hot and ss_cold from the CI run of commit 8c87de1, tt and ff_cold from `signoff sim signoff/yanpipe.toml tgate`):

| corner | on-resistance, worst (Ω) | best (Ω) | spread (Ω) | at VCMI (Ω) |
|---|---|---|---|---|
| tt | 182.9 | 163.0 | 19.9 | 177.6 |
| ss_hot | 269.3 | 230.5 | 38.8 | 258.1 |
| ss_cold | 214.3 | 151.8 | 62.5 | 196.8 |
| ff_cold | 126.4 | 118.0 | 8.3 | 124.0 |

The budget is 300 Ω worst and 150 Ω of spread at both ss corners. The CMFB switches are minimum-size pairs of the same device types inside the cell, because the larger gate's charge injection into the refresh caps moved the output common mode by up to 217 mV.

## Files

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: `ota`, `cmfb`, `bias`, `tgate`, `comparator`, `ladder`, `clkgen` |
| `spice/` | SPICE parents: `sha`, `mdac` (used twice), `subadc` (used twice), `flash`, `yanpipe`, and `rsd_logic` (the logic in d_cosim) |
| `rtl/` | `rsd_logic.sv` |
| `benches/` | ngspice testbenches, one per bench name in `signoff/yanpipe.toml` |
| `layout/` | Magic Tcl scripts that draw the OTA and the CMFB and extract them with one device per schematic device, and the generator of `doc/ota_layout.png` |
| `meas/` | Tcl measurement: RSD correction, SNDR from a 64-point coherent FFT, the converter, noise and profile command benches |
| `tests/` | tcltest cases of the measurement, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configurations (`yanpipe.toml` for the converter, `ota.toml` for the drawn cells), the locked limits and the pending list |
| `crossings/` | configuration of the crossing corners run by `make crossings` |
| `doc/` | design review table, design notes, crossing results and the OTA layout plot |

Netlists, the compiled logic and all simulation output go to `build/`, which is never committed.
