# Gruvic

Gruvic is an 8-bit, two-channel time-interleaved SAR ADC, hard IP on IHP SG13G2. It converts motor phase currents at 10 MS/s aggregate (each channel at 5 MS/s from a 100 MHz clock, 20 cycles a conversion, channel B 10 cycles behind A). With MODE high, channel A converts alone at 5 MS/s and channel B is held idle. The offset mismatch between the channels, which would leave a spur at fs/2, is removed in the background by random chopping: each channel's input is multiplied by a pseudorandom sign, the code is mirrored back with the same sign, and a notch removes each channel's offset. A subtractive dither of 0 to 3/4 LSB keeps the channel means free of quantisation error for dc inputs.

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

The table gives the figures of the specification's rows, then of the project's own rows. Every figure comes from the clean CI run of this revision's circuits and benches (915b103, and again ab49769 with the same figures) (`bash .ci/run`, which runs `signoff run` whole on every configuration in `signoff/`), with the comparator at 30 mismatch samples a corner. The chopper, the sampler and the comparator are drawn, and every bench simulates their extracted layouts (capacitance only) in both channels. The DAC, the input resistors and the levels above stay schematic, with estimated wire loads. The source column says which; `signoff` reports these rows as met "on the schematic", because the DAC in the same netlist is a schematic. The sign-off verdict of `signoff/gruvic.toml` is SIGNOFF OPEN: every failing item is in `signoff/pending`.

| row | limit | typ | slow_cold | slow_hot | fast_hot | source | status |
|---|---|---|---|---|---|---|---|
| comparator.decision_ns, worst of 30 samples | at most 3 ns | 0.598 | 1.021 | 0.960 | 0.448 | chopper, sampler and comparator extracted | met |
| comparator.offset_mv, sigma of 30 samples | at most 6 mV | 2.98 | 2.88 | 3.29 | 3.23 | chopper, sampler and comparator extracted | met |
| sampler.settle_error_mv, held value after the sampling edge | at most 3 mV | 0.236 | 0.341 | 0.327 | 0.149 | chopper, sampler and comparator extracted | met |
| converter.code_error_lsb, ramp and 4.69 MHz sine | at most 1 LSB | 0.792 | | | | chopper, sampler and comparator extracted | met |
| converter.power_uw, interleaved, VDDA plus VREF | at most 120 uW | 45.5 | | | | chopper, sampler and comparator extracted | met |
| agreement.code_error_lsb, 32-sample ramp | at most 1 LSB | 0.720 | 0.772 | 0.798 | 0.803 | chopper, sampler and comparator extracted | met |
| agreement.model_diff_lsb | at most 1 LSB | | | | | | open: the model is not built yet |
| model.sndr_db, spur_dc, spur_sine, sndr_single_db | | | | | | | open: the model is not built yet |
| logic.reset_unknown_bits, in Icarus | 0 | 0 | | | | RTL | met |
| logic.failures | 0 | | | | | | open: the model bench is not built yet |
| flow.worst_slack_ns, slow and fast corners with a 5% derate | at least 0 ns | 0.1105 | | | | routed block, OpenRCX parasitics | met in `signoff sim signoff/gruvic.toml flow` (7da7b6e), not yet in a clean CI run |
| flow.route_violations | 0 | 0 | | | | routed block | as above |
| converter.full_scale_vpp (project) | at least 1.6 Vpp | 1.541 | | | | chopper, sampler and comparator extracted | unmet, listed in `signoff/pending` |
| converter.mode_errors (project) | 0 | 0 | | | | chopper, sampler and comparator extracted | met |
| logic.early_valid_codes (project) | 0 | 0 | | | | RTL | met |
| cdac.cp_ratio_pct (project) | at most 4% | 3.38 | 3.17 | 3.16 | 3.64 | DAC schematic, sampler and comparator extracted | met |
| cdac.settle_error_lsb (project) | at most 0.1 LSB | 0.0003 | 0.016 | 0.0015 | 0.0006 | as above | met |
| cdac.weight_error_lsb, worst of 10 samples (project) | at most 0.25 LSB | 0.053 | | | | as above | met |
| sampler.device_voltage_v (project) | at most 1.65 V | 1.52 | 1.56 | 1.46 | 1.47 | chopper, sampler and comparator extracted | met |

Further figures of the same runs: the converter's gain error is 3.9% at typ (1.541 Vpp clipping level, from C_P/C_T), its sine error against a four-parameter fit is 0.55 LSB, and the 32-sample ramps give gain errors of 3.4 to 4.0% over the corners. The sampler's held error splits into an offset of -0.07 to -0.11 mV, a gain error below 0.04% and a residue below 0.05 mV. The tracking time constant of the sampling path varies by 0.049, 0.118, 0.094 and 0.024 ns over the input swing at the four corners, above the plan's 0.05 ns budget at the slow corners (listed in `signoff/pending`). The comparator draws 0.30 pJ a comparison at typ. Every row also holds at the eight crossed corners of `make crossed` (sampler, DAC and comparator benches), whose tables are in the block notes in `doc/blocks/`.

![Codes of the converter record at typical, drawn cells extracted](doc/plots/converter_codes.png)

The plot shows the codes of the converter record at typ (the converter bench, drawn cells extracted, which `make converter` runs) with the dither taken out. The errors of the ramp and the dc level are against the ramp's fitted line, and those of the sine against its own four-parameter fit, which takes up the sampling path's tracking delay.

### 1.1 Drawn cells

Three cells are drawn by klayout.db scripts in `layout/` from the kit's PCells and checked by their own configurations of kind analog, each with one row on the cell alone at typ, slow_cold and fast_hot. The figures below come from the same CI run.

| cell | area | extracted wiring | DRC, LVS | own row | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| gruvic_chopper | 12435 um2 | 699 fF | 0, match (102 devices) | tracking time constant into 1.64 pF, at most 80 ps | 35.5 | 56.1 | 30.6 |
| gruvic_sampler | 5528 um2 | 237 fF | 0, match (42 devices) | held error, at most 3 mV | 0.246 | 0.326 | 0.179 |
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

The chop sign comes from a 23-bit LFSR (x^23 + x^18 + 1) and the dither from a 31-bit LFSR (x^31 + x^28 + 1), both with fixed seeds, each advancing once for every conversion that starts. A code taken with the crossed chopper is mirrored by inversion (255 - k). The dither is taken out as code - c d/4 LSB, with c the chop sign (+1 for code_chop low) and d the dither (0 to 3). The first conversion of each channel after reset, or of channel B after MODE returns low, gives no code_valid.

## 2. Use

Two commands do all set-up and work, from the project's root:

| command | what it does |
|---|---|
| `make converter` | main job: builds the control logic for ngspice and the drawn cells, runs the whole converter on transistors at typical (32-sample ramp, 32-sample 4.69 MHz sine, MODE change), prints its figures and plots its codes to `build/converter_codes.png`. It fails only when the run gives no figures; rows are judged by `signoff run` |
| `make test` | lints the RTL and the model, builds the model, and runs the measurement code's and the model's tests (`pytest`) |

`make signoff` runs `signoff run signoff/gruvic.toml`, and CI runs every configuration in `signoff/` whole through `.ci/run`. `make model` builds the converter model with Verilator into `build/model/`, and `make model-plots` redraws the model's plots in `doc/plots/` from the parameters of one model run. `make logic` runs the reset test in Icarus and the self-checking bench of the control logic around the model in Verilator. `make flow` places and routes the control logic with the kit's stock OpenROAD flow in `build/flow`, times it at the slow and fast corners and prints `worst_slack_ns` and `route_violations`; `make flow-picture` then redraws `doc/plots/gruvic_control_routed.png`, and `make pictures` the drawn cells' pictures. `make layout` builds the drawn cells' GDS into `build/gds/`, and `make crossed` runs the sampler, DAC and comparator benches once at the eight crossed corners of `signoff/crossed/gruvic_crossed.toml`, outside CI. `make reference` runs the VREF network sweep of `signoff/reference/gruvic_reference.toml` at typ and slow_cold, also outside CI, and writes its table to `build/reference/`. The reference input that the IP needs is given in `doc/blocks/reference.rst`.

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
| `gruvic/` | measurement code: VCD reader, code check, decision time, record runner, block simulations of the model, model runner, spectrum, agreement, plots, flow figures |
| `tb/` | reset test of the logic in Icarus, and its self-checking bench around the model |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `signoff/` | `gruvic.toml`, the locked `gruvic.limits.toml`, one configuration a drawn cell, `gruvic_model_check.toml` with the model at typical and its planted DAC fault, `pending`, `crossed/` with the crossed corners, and `reference/` with the VREF network sweep |
| `doc/` | the datasheet, block notes, the design review table, the failure log and the plots |

## 4. Run time

The clean CI run of ab49769 (`bash .ci/run` in a fresh clone beside `../shared`, empty HOME; later commits change only documents) took 28 minutes of wall time on 8 cores (1689 s) and 196 CPU minutes of user time in all, with eight runs side by side. It gave the same figures as the run quoted in section 1. The CPU time of each bench, one ngspice thread a run, is taken by `.ci/run` from each run folder's deck and log times and is given in the table below.

| configuration | bench | runs | CPU time a run | CPU time in all |
|---|---|---|---|---|
| gruvic | comparator | 120 (30 samples at 4 corners) | 30 s | 59 min |
| gruvic | agreement | 4 | 16 min | 64 min |
| gruvic | converter | 1, as 4 segments side by side | 16 min a segment | 63 min |
| gruvic | sampler | 4 | 3.1 min | 12 min |
| gruvic | cdac | 14 (4 corners and 10 samples) | 36 s | 8 min |
| gruvic | logic, faults (cdac at 4 corners, two in the logic) | | | 1 min |
| gruvic_chopper | chopper_cell, DRC, LVS, extraction | 3 | 80 s | 4 min |
| gruvic_sampler | sampler_cell, DRC, LVS, extraction | 3 | 16 s | 1 min |
| gruvic_comparator | cell, DRC, LVS, extraction, layout fault | 3 | 2 s | under 1 min |

This is over the 150 CPU minutes set for this stage, and the item stands in `signoff/pending`. The time a run depends on the load: the same agreement ramp took 11 minutes with four runs side by side, and the comparator bench 17 to 20 s a sample with two. A run of `.ci/run` held to 2 cores of this machine (taskset) was started but not finished within the session; its comparator bench took 26 s a sample there, against 30 s with eight runs side by side. At such rates a machine with 2 cores would need about 85 to 100 minutes of wall time, close to CI's 120-minute limit. The flow bench was added after that run. By itself it took 3.8 CPU minutes and 2 min 53 s of wall time (gruvic_control, conversion logic, section 7).
