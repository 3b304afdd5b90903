# currentmixsplit

currentmixsplit is a two-channel square-wave mixing front end for SKY130. It splits a 0 to 200 MHz
differential input into two 100 MHz channels for two 200 MS/s converters that sample in opposite
phase, so that the pair samples at 400 MS/s with an uncalibrated image at or below -34 dBc. Each
channel chops the input with a 50% square wave at 200 MHz in a 0/1 Gilbert sampler, filters it
with a fourth-order lowpass near 115 MHz and buffers it into 0.5 pF. Channel 1 is chopped by the
complement of channel 0's clock, so the interleaved samples rebuild the whole band.

The whole front end is hand-written SPICE on the kit's 1.8 V devices, for 1.71 to 1.89 V and
0 to 100 C. Every analog block exists as transistors, and the two mixers are drawn in Magic from
the kit's device generators, clean in DRC and LVS, and simulated from their extraction in every
bench that includes them. Every locked row that runs is met at the four corners, with mismatch
where the row asks for it. Two project rows are not met: the largest terminal voltage of any
MOSFET (2.17 V at ff_cold against 1.95 V, from the limiter's and divider's clock feedthrough) and
the highest output common mode (0.80 V at ff_cold against 0.67 V). Outside CI, the output level
fails at the kit's skewed process corners and at 1.89 V and 0 C, and the filter's HD3 at the
skewed corners (`make crossings`, run of f563a79, extracted mixers, `doc/corners.rst`). The 30-seed mismatch set meets the image,
duty and skew rows with the mixers extracted: image -39.7 dBc worst at ss_hot and -41.9 dBc at
ff_cold, skew 2.9 ps and duty 49.91% worst at ss_cold (`make mismatch`, `doc/mismatch.rst`). The
mode controller, the real-number model, the calibration script and two of the planted faults are
not built. Everything open stands in `signoff/pending`.

## Block diagram

```
            clk_in 400 MHz                                        ck200 to controller
                |                                                        ^
  clock_limiter (run synchroniser, clock gate) --> divider --Q-----------+--> lo0_p, lo1_n
                                  force_set, force_clear ^   --QB--> lo0_n, lo1_p
 in_p/in_n --+--> mixers, channel 0 --> biquad_n --> biquad_p --> output_buffer --> out0_p/n
             +--> mixers, channel 1 --> biquad_n --> biquad_p --> output_buffer --> out1_p/n
                                                                        \--> test_mux --> test_out
 ibias --> bias (bias_en) --> every block
```

## Results

The table gives each row's worst value over the four corners (tt, ss_cold, ss_hot, ff_cold) and,
where a row asks for them, its fixed-seed mismatch samples, from the sign-off run of 2026-12-20 in a clean clone of commit 91fa29d (``.ci/run``, ``make check``). Every
figure that involves the mixers comes from their capacitance-only extraction; every other cell is
a schematic with estimated wire loads. The rows mixer_hd3 to headroom are the project's own.
`doc/results.rst` has every corner and the shift of each row from schematic to extracted.

| Row | Limit | Worst result | Where | View |
|---|---|---|---|---|
| function_tt | ≥ -6 and ≤ -2 dB | -4.054 | tt | extracted mixers |
| function | ≥ -6 and ≤ -2 dB | -4.107 to -3.917 | ss_cold / ss_hot | extracted mixers |
| image | ≤ -34 dBc | -41.26 | ss_hot sample 3 | extracted mixers |
| hd3_ch0 | ≤ -45 dBc | -54.87 | ss_hot | extracted mixers |
| hd3_ch1 | ≤ -45 dBc | -54.87 | ss_hot | extracted mixers |
| hd3_ch0_stretch | ≤ -50 (stretch) dBc | -54.87 | ss_hot | extracted mixers |
| hd3_ch1_stretch | ≤ -50 (stretch) dBc | -54.87 | ss_hot | extracted mixers |
| bandwidth_ch0 | ≥ 85 and ≤ 140 MHz | 111.1 to 116.2 | tt / ss_cold | extracted mixers |
| bandwidth_ch1 | ≥ 85 and ≤ 140 MHz | 111 to 116.2 | tt / ss_cold | extracted mixers |
| duty | ≥ 49.5 and ≤ 50.5 % | 49.91 to 50.01 | ss_cold sample 6 / ss_hot sample 7 | extracted mixers |
| skew | ≤ 10 ps | 8.226 | ss_hot sample 6 | extracted mixers |
| dynamic_range | ≥ 56 dB | 58.19 | ss_hot | extracted mixers |
| supply_current | ≤ 20 mA | 15.53 | tt | extracted mixers |
| stability | ≤ 1.5 dB | 0 | tt | extracted mixers |
| startup | ≤ 500 ns | 23.24 | ss_hot | extracted mixers |
| model_image | ≥ -3 and ≤ 3 dB | not built yet | - | - |
| image_calibrated | ≤ -55 (stretch) dBc | not built yet | - | - |
| logic_bench | ≤ 0 | not built yet | - | - |
| logic_reset | ≤ 0 | not built yet | - | - |
| flow_violations | ≤ 0 | not built yet | - | - |
| flow_setup_slack | ≥ 0 ns | not built yet | - | - |
| flow_hold_slack | ≥ 0 ns | not built yet | - | - |
| terminal_voltage | ≤ 1.95 V | 2.168 (missed) | ff_cold | extracted mixers |
| loop_margin | ≥ 45 deg | 50.63 | ss_cold | schematic |
| lo_rise | ≤ 40 ps | 36.93 | ss_hot | extracted mixers |
| lo_fall | ≤ 40 ps | 31.56 | ss_hot | extracted mixers |
| lo_crossing | ≥ 1.25 V | 1.318 | ss_cold | extracted mixers |
| mixer_hd3 | ≤ -55 dBc | -58.18 | ss_hot | extracted mixers |
| filter_hd3 | ≤ -60 dBc | -63.31 | ss_hot | schematic |
| low_q_section | ≥ 0.5 and ≤ 0.6 | 0.5319 to 0.5385 | ss_cold / ff_cold | schematic |
| test_pin_loss_ch0 | ≤ 1 dB | 2.965e-05 | ss_hot | extracted mixers |
| test_pin_loss_ch1 | ≤ 1 dB | 2.967e-05 | ss_hot | extracted mixers |
| test_pin_bandwidth_ch0 | ≥ 0.9 and ≤ 1.1 | 0.9871 to 0.9908 | ss_cold / ff_cold | extracted mixers |
| test_pin_bandwidth_ch1 | ≥ 0.9 and ≤ 1.1 | 0.9868 to 0.9905 | ss_cold / ff_cold | extracted mixers |
| output_level_low | ≥ 0.36 V | 0.4789 | ss_hot | extracted mixers |
| output_level_high | ≤ 0.67 V | 0.8014 (missed) | ff_cold | extracted mixers |
| headroom | ≥ 0.05 V | 0.07217 | ss_cold | extracted mixers |

The noise contributors, the levels and the known limitations are in the datasheet.

![Channel 0 through response at the four corners, before and after the trim search (sign-off run of commit 91fa29d, extracted mixers)](doc/plots/through.png)

![Interleaved 400 MS/s spectrum at tt with mismatch (sign-off run of commit 91fa29d, extracted mixers)](doc/plots/spectrum.png)

![lo lines at the mixer switch gates (sign-off run of commit 91fa29d, extracted mixers)](doc/plots/lo_lines.png)

![Mixers layout, 120 by 149 um (make layout-plot)](doc/plots/mixers_layout.png)

## Running it

You need the sign-off command `signoff`, which this project uses and does not contain, ngspice,
Magic, KLayout, the SKY130 kit under `$PDK_ROOT`, Python 3 and GNU make. On a fresh machine, set
up and run the measurement tests and the whole sign-off with:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the measurement tests (`make test`), draws the mixers into `build/layout`
(`make layout`), and runs `signoff run signoff/mixers.toml` (DRC, LVS, the planted layout fault
and the mixers' own HD3 row) and `signoff run signoff/currentmixsplit.toml` (every row of the
front end). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`. CI (`.ci/run`) does the same from an empty
home folder, prints the pending list and fails unless both configurations end PASS or OPEN. It
took 61 minutes (464 CPU minutes) for commit 7884d0c on 8 cores, with nothing else running.

While designing, run one bench at one corner:

```
make bench BENCH=split CORNER=ss_hot
```

Other targets:

| Target | What it does |
|---|---|
| `make layout-plot` | Redraws `doc/plots/mixers_layout.png` |
| `make schematic` | Runs every bench on the schematics, for the extraction shifts in `doc/results.rst` |
| `make results` | Regenerates `doc/results.rst` from the last sign-off and schematic runs |
| `make plots` | Regenerates the plots in `doc/plots/` from the last sign-off run (needs matplotlib) |
| `make crossings` | Runs each block's shortest bench at the crossed corners and writes `doc/corners.rst` |
| `make mismatch` | Runs the 30-sample mismatch set and writes `doc/mismatch.rst` |
| `make sample-delay` | Chooses the converter sampling delay from a nominal tt run |
| `make cpu` | Times every bench at tt into `doc/bench_cpu.rst` |

The long targets take `JOBS=N` simulations at once (two by default).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One leaf cell a file, and `currentmixsplit.spice`, which only connects them |
| `layout/` | `mixers.tcl`, the Magic script that draws both mixers from the kit's device generators |
| `benches/` | ngspice testbenches, and the shared fixture and control steps in `benches/include/` |
| `measure/` | Python that turns the benches' records into figures (sampling instants, phasors, interleaving, spectra, HD3, bandwidth, duty, skew, trim search, terminal voltages, headroom, noise shares) |
| `tests/` | Known-answer tests of `measure/` and the document generators, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations (the front end and the drawn mixers), the locked limits and the pending list |
| `scripts/` | Sampling delay, CPU time, result tables, plots, the crossed-corner and mismatch configurations and their document generators |
| `doc/` | Datasheet, results, design review, design failures, bench CPU time, plots |

## Documents

- `doc/datasheet.rst`: operation, ports, modes, trim, sampling, levels, noise, layout and known limitations.
- `doc/results.rst`: every row at every corner from the last sign-off run.
- `doc/design_review.rst`: the faults found in the plan, their fixes and what covers them.
- `doc/failures.rst`: design failures met while designing, with cause and fix.
- `doc/benches.rst`: what each testbench runs and measures.
- `doc/corners.rst`: each block's bench at the crossed corners.
- `doc/mismatch.rst`: the long mismatch set.
- `doc/bench_cpu.rst`: CPU time of each bench at one corner.
