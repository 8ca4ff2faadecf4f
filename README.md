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

The OTA and its CMFB are simulated from their extracted layouts (capacitance only) and every other cell from its schematic. The converter rows come from the clean-clone run of `.ci/run` on commit 61f745c, read from its run folders before the run had finished. Block figures marked "CI run" come from the same run, and the mismatch figures from 20 fixed-seed samples at ss_hot and ss_cold. The worst corner is named.

| row | limit | result | worst at | bench | view | status |
|---|---|---|---|---|---|---|
| SNDR, typical | ≥ 44 dB | 49.3 dB | tt | adc | extracted OTA | met |
| SNDR, every corner | ≥ 44 dB | 47.2 dB (49.3 tt, 49.9 ss_hot, 50.0 ff_cold) | ss_cold | adc | extracted OTA | met |
| SNDR loss with supply ripple | ≤ 1.5 dB | 0.29 dB (47.2 dB clean, 46.9 dB with ripple); 0.29 dB ss_hot, 0.27 dB tt | ss_cold | ripple | extracted OTA | met |
| OTA DC gain over ±0.6 V | ≥ 66 dB | 78.2 dB (CI run) | ss_hot | ota_gain | extracted | met |
| MDAC1 settling at 40 ns | ≤ 0.2 % | 0.149 % (CI run) | ss_hot | settling | extracted OTA | met |
| phase margins, MDAC1, SHA, MDAC2, boosters | ≥ 60° | 73.0° booster, 76.3° SHA, 84.5° MDAC1 (CI run) | ff_cold | loop | extracted OTA | met |
| phase margins, CMFB and booster CMFB loops | ≥ 50° | 59.3° booster CMFB (CI run); 70.0° CMFB at ss_cold (schematic run) | ff_cold | loop | extracted OTA | met |
| MDAC1 loop crossover | ≥ 32 MHz (48 at tt) | 45.4 MHz (56.9 at tt, CI run) | ss_hot | loop | extracted OTA | met |
| SHA gain error after power-up | ≤ 0.5 % | 0.098 % (schematic OTA, before the refresh change) | ff_cold | startup | schematic | met |
| comparator trip error, 20 samples | ±37.5 mV | −35.4 mV | ss_cold | comparator | schematic | met |
| DAC level against the decision count, 64 patterns | 0 errors | 0 | every corner | dac | schematic | met |
| OTA gain, cell alone | ≥ 66 dB | 78.3 dB | ss_hot | ota_open_loop (ota.toml) | extracted | met |
| CMFB sense error, cell alone | ±5 mV | −11.9 mV | ff_cold | cmfb_sense (ota.toml) | extracted | not met |
| res_high_po noise against 4kTR | 0.8 to 1.25 | 1.00 | every corner | noise | schematic | met |
| SHA OTA offset, 20 samples | ±5.8 mV | 11.4 mV (sigma 4.3 mV) | ss_cold | offset | extracted OTA | not met |
| MDAC1 and MDAC2 OTA offsets, 20 samples | ±31.5 mV | 8.0 mV (sigma 3.7 mV) | ss_cold | offset | extracted OTA | met |
| MDAC1 gain and DAC steps from MIM ratios, 20 samples | ±0.78 % | 0.199 % | ss_hot | mim | schematic | met |
| input-referred noise (estimate from .noise) | | 330 µV rms | ss_hot | noise | extracted OTA | printed |
| power at 10 MS/s | ≤ 18 mW | | | typical | | not built |
| model against transistors | ≤ 1.5 dB | | | typical | | not built |
| DNL, INL, missing codes | ±0.5 LSB, ±1 LSB, 0 | | | model | | not built |
| logic bench, reset test, flow | 0 failures, 0 unknowns, clean, no negative slack | | | logic, flow | | not built |
| SNDR at 20 MS/s (stretch) | ≥ 44 dB | 48.0 dB | tt | adc | extracted OTA | met |

The drawn OTA covers 11,759 µm² with 1,260 fF of wiring and the CMFB 1,093 µm² with 75 fF (`signoff run signoff/ota.toml`). Both are DRC clean in KLayout and Magic and match their schematics in LVS, and the planted layout fault (an input-pair unit on the wrong net) is caught by LVS. `signoff/pending` lists every row above that is not met or not built.

![OTA layout](doc/ota_layout.png)

Each comparator's four gates sit behind 20 kΩ of res_high_po with 100 fF of MIM, so a comparator keeps its own kick on its gates during the decision and its neighbours on the same node do not see it. The clock generator holds each strobe until the next stage's top plates are open and keeps the driving stage's feedback closed until the slowest comparator has decided. The bus itself is exact: the bench checks every word against the correction of the recorded decisions.

The OTA and its CMFB are drawn (`layout/ota.tcl`, checked by `signoff/ota.toml`), and every bench simulates their extracted netlists with capacitance only. The common-mode loop drives the NMOS output sinks, whose gate-source voltage is referred to VSSA, so a VDDA step leaves the output common mode within about 5 mV. ngspice's devices are silent in transient, so the converter benches first run `.noise` on the SHA and MDAC1 at their corner and add the input-referred result (`noise_uv`, an estimate) at the input as seeded Gaussian steps. Sampling noise is taken as kT/C of the kit capacitors, because the kit's native switch gives negative channel noise in `.noise`.

One whole-converter transient at tt costs 3475 CPU-seconds on the extracted OTA in that run, with thirteen ngspice processes on 8 cores, and about 1500 CPU-seconds on the schematic OTA with three runs beside it, against a budget of 8 CPU-minutes. Load time is 78 % of it: 9916 equations and about 500 time points a period, clustered within 2 ns of each phase event, where 27 comparators regenerate and the clock drivers switch. Looser transient tolerances were tried and each changed codes (see the design notes), so the benches keep ngspice's default. A whole CI run is dominated by the eleven converter runs (five adc runs and the clean and rippled records of three ripple runs), which share the 8 cores. In the clean-clone run beside two other simulations they took about 62 minutes of wall time.

The crossing corners outside the locked set (`make crossings`) are recorded in `doc/crossings.rst`.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | netlists the cells, compiles the logic and runs the whole converter on transistors at the typical corner, printing its figures |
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

Each strobe rises once the top-plate switch of the stage that samples the same node is open, and the driving stage keeps its feedback closed until every comparator on that node has decided. The main phases rise with their early phases and fall after an RC delay of 26 kΩ and 100 fF. The slowest decision is 1.58 ns (comparator bench at ss_cold), so the main phase must fall at least 2.08 ns after the strobe. The `clkgen` bench prints both margins (schematic, `signoff sim signoff/yanpipe.toml clkgen`):

| corner | non-overlap (ns) | strobe after top-plate switch off (ns) | main phase fall after strobe (ns) |
|---|---|---|---|
| tt | 1.07 | 0.14 | 3.03 |
| ss_hot | 1.61 | 0.22 | 4.23 |
| ss_cold | 1.73 | 0.24 | 5.09 |
| ff_cold | 0.76 | 0.11 | 2.20 |

The switch is taken as off when ph1e or ph2e falls through VCMI (a native threshold of zero, which is late), and the strobe as on when it rises through 0.4 V.

## Switches

Every switch is a transmission gate of a native nfet_03v3_nvt (12/0.5 µm) and a pfet_01v8_lvt (12/0.35 µm), because standard-Vt devices with body effect are both off at mid-rail at ss_cold and 1.62 V. The `tgate` bench sweeps the switched node over 0.45 to 1.15 V through 50 Ω (schematic, `signoff sim signoff/yanpipe.toml tgate`):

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
| `layout/` | Magic Tcl script that draws the OTA and the CMFB, and the generator of `doc/ota_layout.png` |
| `meas/` | Tcl measurement: RSD correction, SNDR from a 64-point coherent FFT, the converter and noise command benches, bench posts |
| `tests/` | tcltest cases of the measurement, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configurations (`yanpipe.toml` for the converter, `ota.toml` for the drawn cells), the locked limits and the pending list |
| `crossings/` | configuration of the crossing corners run by `make crossings` |
| `doc/` | design review table, design notes, crossing results and the OTA layout plot |

Netlists, the compiled logic and all simulation output go to `build/`, which is never committed.
