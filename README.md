# Gruvic

Gruvic is an 8-bit, two-channel time-interleaved SAR ADC, hard IP on IHP SG13G2. It converts motor phase currents at 10 MS/s aggregate (each channel at 5 MS/s from a 100 MHz clock, 20 cycles a conversion, channel B 10 cycles behind A). With MODE high, channel A converts alone at 5 MS/s and channel B is held idle. The offset mismatch between the channels, which would leave a spur at fs/2, is removed in the background by random chopping: each channel's input is multiplied by a pseudorandom sign, the code is mirrored back with the same sign, and a notch removes each channel's offset. A subtractive dither of -1 to +1.75 LSB in steps of 1/4 LSB keeps the channel means free of quantisation error and of the DAC's nonlinearity next to the major transitions for dc inputs. The datasheet is `doc/datasheet.rst`.

```
              +------------------------ channel A (B identical) ----------------------+
 INP --+------| rsil  |-| chopper     |-| bootstrapped |-| split binary |-| StrongARM |--+-- dec_a
 INN --+--+   | 50 ohm| | 4 boosted TGs| | NMOS pair   | | CDAC, dither | | + SR latch|  |
       |  |   +----------------^-----------------^-----------------^---------------^-----+  |
       |  |             chop, chopen           track       phigh, nhigh, dither     cclk    |
       |  |   +-----------------------------------------------------------------------------v--+
       |  |   | gruvic_control (SystemVerilog): SAR sequence, alternation, chop and dither LFSRs,  |
       |  |   | output chopper (255 - k), MODE                         clk 100 MHz, rst_n      |
       |  |   +---------------------------------------------------------------------------^---+
       +--+-------- channel B ---------------------------------------------------------- dec_b
```

## 1. Results

The table gives the figures of the specification's rows, then of the project's own rows. Every figure comes from the clean CI run of 4e3952d (`bash .ci/run` in a fresh clone beside `../shared` with an empty HOME, held to 2 cores of this session's machine), which runs `signoff run` whole on every configuration in `signoff/`. The comparator runs 30 mismatch samples a corner and the model 5. The chopper, the sampler and the comparator are drawn, and every transistor bench simulates their extracted layouts (capacitance only) in both channels, the chopper and the sampler with the fingers of each device joined into one device as in their schematics; the comparator bench holds the DAC's reset-state load in place of the DAC cell. The DAC, the input resistors and the levels above stay schematic, with estimated wire loads, which is why `signoff` reports those rows as met "on the schematic". The model's figures come from the model, with its parameters from block simulations of the same extracted cells and schematic DAC at each corner and sample. The sign-off verdict of `signoff/gruvic.toml` is SIGNOFF OPEN, with full_scale the only failing row, and every open item is in `signoff/pending`.

| row | limit | typ | slow_cold | slow_hot | fast_hot | source | status |
|---|---|---|---|---|---|---|---|
| comparator.decision_ns, worst of 30 samples | at most 3 ns | 0.597 | 1.017 | 0.961 | 0.448 | comparator extracted, sampler extracted | met |
| comparator.offset_mv, sigma of 30 samples | at most 6 mV | 2.90 | 2.83 | 3.24 | 3.19 | as above | met |
| sampler.settle_error_mv, held value after the sampling edge | at most 3 mV | 0.677 | 0.651 | 0.699 | 0.773 | chopper, sampler and comparator extracted | met |
| converter.code_error_lsb, ramp and 4.69 MHz sine | at most 1 LSB | 0.545 | | | | as above, DAC schematic | met |
| converter.power_uw, interleaved, VDDA plus VREF | at most 120 uW | 51.6 | | | | as above | met |
| agreement.code_error_lsb, 32-sample ramp | at most 1 LSB | 0.504 | 0.467 | 0.501 | 0.559 | as above | met |
| agreement.model_diff_lsb, model against transistors | at most 1 LSB | 1 | 1 | 1 | 1 | model and transistors | met |
| model.sndr_db, 4.9 MHz at -1 dBFS, worst of 5 samples | at least 44 dB | 48.80 | 48.78 | 48.66 | 48.82 | model | met |
| model.spur_dc_below_fs_db, worst of 6 dc levels and 5 samples | at least 60 dB | 63.2 | 65.2 | 65.7 | 64.7 | model | met |
| model.spur_sine_below_fs_db, worst of 5 samples | at least 60 dB | 89.9 | 92.9 | 99.2 | 89.2 | model | met |
| model.sndr_single_db, 2.4 MHz, single channel (stretch) | at least 46 dB | 47.63 | 47.60 | 47.45 | 47.39 | model | met |
| logic.failures, self-checking bench around the model | 0 | 0 | | | | RTL in Verilator | met |
| logic.reset_unknown_bits, in Icarus | 0 | 0 | | | | RTL | met |
| flow.worst_slack_ns, slow and fast corners with a 5% derate | at least 0 ns | 0.108 | | | | routed block, OpenRCX parasitics | met |
| flow.route_violations | 0 | 0 | | | | routed block | met |
| converter.full_scale_vpp (project) | at least 1.6 Vpp | 1.551 | | | | chopper, sampler and comparator extracted | unmet, in `signoff/pending` |
| converter.mode_errors (project) | 0 | 0 | | | | as above | met |
| logic.early_valid_codes (project) | 0 | 0 | | | | RTL | met |
| cdac.cp_ratio_pct (project) | at most 4% | 3.33 | 3.12 | 3.11 | 3.59 | DAC schematic, sampler and comparator extracted | met |
| cdac.settle_error_lsb (project) | at most 0.1 LSB | 0.0003 | 0.0004 | 0.0004 | 0.0006 | as above | met |
| cdac.weight_error_lsb, worst of 10 samples (project) | at most 0.25 LSB | 0.038 | | | | as above | met |
| sampler.device_voltage_v (project) | at most 1.65 V | 1.52 | 1.57 | 1.47 | 1.48 | chopper, sampler and comparator extracted | met |
| model.sndr_db at typ, nominal circuit (project, `gruvic_model_check.toml`) | at least 44 dB | 48.89 | | | | model | met |

Further figures of the same runs: the converter's gain error is 3.2% at typ (1.551 Vpp clipping level, from C_P/C_T), its sine error against a four-parameter fit is 0.55 LSB, and the 32-sample ramps give gain errors of 3.1 to 3.5% over the corners. The model's SNDR without the notch is 40.3 to 48.3 dB over the corners and samples, so calibration gains up to 8.6 dB; its final offset estimates lie within -0.36 to +0.28 mV of the simulated offsets. The comparator's noise estimate (.noise of the integration phase, latch left out) is 0.16 to 0.30 mV rms. The tracking time constant of the sampling path varies by 0.048, 0.116, 0.092 and 0.024 ns over the input swing at the four corners, above the plan's 0.05 ns budget at the slow corners (listed in `signoff/pending`); the model, whose sampling error is fitted from the same network, still gives at least 48.6 dB. The agreement bench's model differs from the transistors by one code in 1 or 2 of 32 conversions at each corner (6 to 17 before the DAC's drivers were sized on the comparator's kickback). That resizing moved several figures against the run of 005011e: the comparator's common-mode kick no longer turns differential through the bottom plates, so the code errors fell (ramp at typ 0.786 to 0.504 LSB) and the clipping level rose (1.539 to 1.551 Vpp), the DAC settles faster (0.016 to 0.0004 LSB at slow_cold), while the wider drivers raised the power from 45.2 to 51.6 uW and the sampling path's held error at fast_hot from 0.53 to 0.77 mV (hand runs of the sampler bench's fast_hot deck of the CI run of 6bd6b9f, chopper, sampler and comparator extracted, DAC schematic: 0.78 mV with Gear at reltol 1e-5, 0.77 mV with the bench's trapezoidal setting, 0.75 mV with Gear at reltol 1e-4). The DAC's reset-state load, which stands in for the DAC in the comparator bench and the model's offset and sampling decks, still holds the former drivers (listed in `signoff/pending`). Every transistor row also held at the eight crossed corners of `make crossed` in its last run, on Magic's per-finger netlists of the chopper and sampler and the former DAC drivers, whose tables are in the block notes in `doc/blocks/`; that run was not repeated since. The datasheet, `doc/datasheet.rst`, gives these figures as minimum, typical and maximum with their sources.

![Codes of the converter record at typical, drawn cells extracted](doc/plots/converter_codes.png)

The plot shows the codes of the converter record at typ (the converter bench of the same CI run, drawn cells extracted, which `make converter` runs) with the dither taken out. The errors of the ramp and the dc level are against the ramp's fitted line, and those of the sine against its own four-parameter fit, which takes up the sampling path's tracking delay.

### 1.1 Drawn cells

Three cells are drawn by klayout.db scripts in `layout/` from the kit's PCells and checked by their own configurations of kind analog, each with one row on the cell alone at typ, slow_cold and fast_hot. The figures below come from the same CI run (extracted cells, the chopper's and sampler's with joined fingers, which signoff matched against their schematics).

| cell | area | extracted wiring | DRC, LVS | own row | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| gruvic_chopper | 12435 um2 | 699 fF | 0, match (102 devices) | tracking time constant into 1.64 pF, at most 80 ps | 34.1 | 52.5 | 29.8 |
| gruvic_sampler | 5528 um2 | 237 fF | 0, match (42 devices) | held error, at most 3 mV | 0.638 | 0.584 | 0.821 |
| gruvic_comparator | 567 um2 | 56 fF | 0, match (45 devices) | decision time at 3 mV with its loads, at most 3 ns | 0.579 | 0.976 | 0.432 |

The comparator's input pair and both latch pairs are common centroids (A B B A | B A A B between dummies), and its right half is the mirror image of its left. The chopper's four gates and the sampler's two switches are placed as mirror images about the cell's axis. The planted layout fault wires the comparator's output inverters to the wrong track, and the comparator's LVS catches it.

| chopper | sampler | comparator |
|---|---|---|
| ![chopper](doc/plots/gruvic_chopper_layout.png) | ![sampler](doc/plots/gruvic_sampler_layout.png) | ![comparator](doc/plots/gruvic_comparator_layout.png) |

### 1.2 Timing

Each channel follows the cycle schedule below, from the 100 MHz clock. Channel B runs the same schedule 10 cycles later, so each channel's chopper turns on, and its DAC returns to reset, while the other channel holds.

| cycle of 10 ns | action |
|---|---|
| 19 of the previous conversion | CHOP takes the new sign, chopper still off |
| start of 0 | TRACK and CHOPEN rise |
| start of 9 | TRACK falls: the sampling instant |
| start of 10 | CHOPEN falls, DITHER applied |
| 10 to 17 | eight comparisons, CCLK high in the second half of each cycle; each decision is registered at the next rising edge, which also steps the DAC |
| start of 18 | code registered with its chop sign and dither; DAC and DITHER return to reset |
| start of 19 | code_valid high for one cycle with code, code_channel, code_chop and code_dither |

The chop sign comes from a 23-bit LFSR (x^23 + x^18 + 1) and the dither from a 31-bit LFSR (x^31 + x^28 + 1), both with fixed seeds; the chop sequence advances one step and the dither sequence four for every conversion that starts. A code taken with the crossed chopper is mirrored by inversion (255 - k). The dither is taken out as code - c q/4 LSB, with c the chop sign (+1 for code_chop low) and q = d0 + 2 d1 + 4 d2 - 4 d3 the dither level from the four bits of code_dither (-4 to 7). The first conversion of each channel after reset, or of channel B after MODE returns low, gives no code_valid.

## 2. Use

Two commands do all set-up and work, from the project's root:

| command | what it does |
|---|---|
| `make converter` | main job: builds the control logic for ngspice and the drawn cells, runs the whole converter on transistors at typical (32-sample ramp, 32-sample 4.69 MHz sine, MODE change), prints its figures and plots its codes to `build/converter_codes.png`. It fails only when the run gives no figures; rows are judged by `signoff run` |
| `make test` | lints the RTL and the model, builds the model, and runs the measurement code's and the model's tests (`pytest`) |

`make signoff` runs `signoff run signoff/gruvic.toml`, and CI runs every configuration in `signoff/` whole through `.ci/run`. `make model` builds the converter model with Verilator into `build/model/`, and `make model-plots` redraws the model's plots in `doc/plots/` from the parameters of one model run. `make logic` runs the reset test in Icarus and the self-checking bench of the control logic around the model in Verilator. `make flow` places and routes the control logic with the kit's stock OpenROAD flow in `build/flow`, times it at the slow and fast corners and prints `worst_slack_ns` and `route_violations`; `make flow-picture` then redraws `doc/plots/gruvic_control_routed.png`, and `make pictures` the drawn cells' pictures. `make layout` builds the drawn cells' GDS into `build/gds/` and the chopper's and sampler's netlists with joined fingers into `build/merged/`. `make settings` runs the simulator settings study of the whole-converter decks at typ and slow_cold, outside CI, and keeps its log and table in `build/settings/`. `make crossed` runs the sampler, DAC and comparator benches once at the eight crossed corners of `signoff/crossed/gruvic_crossed.toml`, outside CI. `make reference` runs the VREF network sweep of `signoff/reference/gruvic_reference.toml` at typ and slow_cold, also outside CI, and writes its table to `build/reference/`. The reference input that the IP needs is given in `doc/blocks/reference.rst`.

### 2.1 Tools

The project needs these tools on the PATH: `signoff` (the project's sign-off, which runs KLayout's DRC decks, Magic and Netgen for it), ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, `flock`, Python 3 with the packages in `requirements.txt`, the Python with KLayout's `klayout.db` module in `$PYTHON_EXE`, OpenROAD, Yosys with its built-in slang front end and OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), and the IHP SG13G2 PDK in `$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Until then the last line of `signoff/gruvic.toml`'s run is `SIGNOFF OPEN`, and every open item is listed in `signoff/pending` with its figure and reason.

## 3. Layout of the project

| path | contents |
|---|---|
| `spice/` | one subcircuit a cell: `gruvic_chopper`, `gruvic_sampler`, `gruvic_cdac`, `gruvic_comparator`, and the levels above, `gruvic_channel` and `gruvic_adc` |
| `layout/` | one klayout.db script a drawn cell, and `kit.py`, which loads the kit's PCells |
| `rtl/` | control logic, `gruvic_control` and its per-channel `gruvic_sar`, and the chop and dither sequences that the model shares |
| `model/` | the converter model, one module a file: channel, notch, sequences, noise source and the top that converts records |
| `flow/` | the control logic's settings, constraints, tracks and timing script for the stock OpenROAD flow, and `run`, which runs it |
| `benches/` | ngspice decks, and the shim that packs the logic into vectors for d_cosim |
| `gruvic/` | measurement code: VCD reader, code check, decision time, record runner, block simulations of the model, model runner, spectrum, agreement, simulator settings study, plots, flow figures, and the finger joining of extracted netlists |
| `tb/` | reset test of the logic in Icarus, and its self-checking bench around the model |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `signoff/` | `gruvic.toml`, the locked `gruvic.limits.toml`, one configuration a drawn cell, `gruvic_model_check.toml` with the model at typical and its planted DAC fault, `pending`, `crossed/` with the crossed corners, `reference/` with the VREF network sweep, and `settings/` with the simulator settings study |
| `doc/` | the datasheet, block notes, the design review table, the failure log and the plots |

## 4. Run time

The clean CI runs of the first table were made with `bash .ci/run` in a fresh clone beside `../shared`, empty HOME, on 8-core machines: the runs of 4e3952d and 26104c0 on this session's machine, the others on earlier sessions' machines. The runs of 4e3952d, 26104c0 and 8dcf3e8 were held by taskset to 2 cores (`taskset -c 0,1`, so `-j 2`) with the machine otherwise idle. The run of 4e3952d ran every configuration in `signoff/` whole and ended with exit code 0 in 64 minutes, against the plan's 80 minutes held to 2 cores and CI's 120, with the verdicts of section 1, whose figures come from it; the run of 26104c0, whose chopper GDS is the same, gave the same figures. The commit after 4e3952d changes documents only. The run's comparator took 10.2 s a sample, against 9.2 s in the 2-core run of 8dcf3e8, 13.2 s in that of 3af91e7 (Gruvic Architecture, section 5) and 20.7 s in that of 6bd6b9f. On a machine 1.7 times slower than this one the same run would take about 109 minutes, within CI's 120 but over 80.

| run | wall time | CPU time (`/usr/bin/time` of `.ci/run`, user plus system) | comparator, s a sample |
|---|---|---|---|
| 4e3952d held to 2 cores, whole, machine otherwise idle (exit 0, verdicts of section 1) | 64 minutes (3833 s) | 124 minutes | 10.2 |
| 26104c0 held to 2 cores, whole, machine otherwise idle (exit 0, verdicts of section 1) | 63 minutes (3803 s) | 122 minutes | 10.2 |
| 8dcf3e8 held to 2 cores, whole, machine otherwise idle (exit 0, verdicts of section 1) | 52 minutes (3126 s) | 101 minutes | 9.2 |
| 8ef8f36 on all 8 cores, whole, machine otherwise idle (exit 0, verdicts of section 1) | 25 minutes (1517 s) | 157 minutes | 13.5 |
| 11c97b8 on all 8 cores, whole, machine otherwise idle (exit 0, verdicts of section 1) | 50 minutes (2989 s) | 237 minutes | 16.0 |
| 2e9e4a4 held to 6 cores, whole, sharing the machine with the run below and hand runs | 55 minutes (3326 s) | 241 minutes | 36.5 |
| 6bd6b9f held to 2 cores, `signoff/gruvic.toml` only, sharing the machine as above | 118 minutes (7075 s) | 226 minutes | 20.7 |
| 005011e held to 2 cores, the revision before 6bd6b9f | 152 minutes (9100 s) | 289 minutes | 19.9 |

The comparator's seconds a sample are the machine's speed only where the machine is otherwise idle. On all 8 cores, with eight runs side by side, the same benches took 157 CPU minutes against 101 held to 2 cores on the same machine, so a figure of an 8-core run does not stand for a 2-core run. Both runs of 6bd6b9f ended SIGNOFF FAIL: one comparator sample (slow_hot, sample 21) stopped on a time step too small, which 2e9e4a4 mends by taking the comparator bench's maximum step back to 100 ps (the failure log); `.ci/run` stops at the first configuration that fails, so that 2-core run ran `signoff/gruvic.toml` alone.

The changes of 6bd6b9f, each measured against the former setting or deck side by side: the DAC's drivers sized on the comparator's kickback, after which chgtol 5e-14 passes the settings study and the whole-converter decks take it (25% less CPU for the ramp at slow_cold; chgtol 1e-13 stopped at typ); the comparator bench's capture without breakpoints, nine search steps and a shorter power-up (19% less a sample); the cdac bench's maximum step of 1 ns instead of 50 ps (64% less); the chopper cell bench's of 100 ps instead of 20 ps (79% less); the sampler bench's trapezoidal setting (25% less). The model bench's block decks were cut by about 30% in hand runs, with every parameter within its resolution at typ and slow_cold, but that change has not run in CI and is kept on the branch `model-block-decks`.

`signoff run` starts the runs of a configuration in the order of its rows, the locked rows first, one a core: the comparator's 120 samples, the sampler, the converter record, the four agreement ramps, the model's 20 runs, the logic and the flow, then the project rows' DAC runs, and the planted faults last; the configurations follow one another in the order of `.ci/run`. In the run of 8dcf3e8 held to 2 cores the converter record (three segments side by side) and the agreement ramps started after 12 minutes and ran beside each other until 37 minutes, the model's runs filled the cores from 31 to 45 minutes, and the cell configurations and the model check ran from 48 to 51 minutes. The table below gives each bench's time in that run as `.ci/run` prints it from its run folders: the time from a run's start to its log, which is its CPU time while no more runs than cores go at once, and the sum of the simulations for the converter record. The converter record's three segments ran beside the agreement ramps, so its time and theirs run ahead of their CPU time; the table adds up to 112 minutes against the 101 that `/usr/bin/time` gives.

| configuration | bench | runs | time a run | time in all |
|---|---|---|---|---|
| gruvic | agreement | 4 | 8.4 min | 33.4 min |
| gruvic | converter | 1, as 3 segments side by side | 10.7 min from start to log | 25.6 min |
| gruvic | model | 20 (5 samples at 4 corners) | 1.1 min | 21.9 min |
| gruvic | comparator | 120 (30 samples at 4 corners), each a simulation and its decision-time step | 9.5 s | 18.9 min |
| gruvic | sampler | 4 | 1.3 min | 5.1 min |
| gruvic | flow | 1 | 2.7 min | 2.7 min |
| gruvic | cdac | 14 (4 corners and 10 samples) | 10 s | 2.3 min |
| gruvic | logic | 1 | 11 s | 0.2 min |
| gruvic_model_check | model | 1 | 1.0 min | 1.0 min |
| gruvic_sampler | sampler_cell | 3 | 13 s | 0.7 min |
| gruvic_chopper | chopper_cell | 3 | 11 s | 0.6 min |
| gruvic_comparator | cell | 6 | 2 s | 0.2 min |

In the run of 4e3952d the comparator bench took 20.8 minutes, the model 23.4 and the sampler 6.6, and the converter record and the agreement ramps, side by side, 43.2 and 44.9 minutes; its benches' times add up to 147 minutes against the 124 that `/usr/bin/time` gives.

The planted faults of `signoff/gruvic.toml` (the DAC fault at four corners and three in the logic) are not in the table, whose reader finds their runs in folders of their own; the faults check took 31 s of wall time in the 2-core run of 8dcf3e8 and 36 s in that of 4e3952d.
