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

The table gives the figures of the specification's rows, then of the project's own rows. Every figure comes from the CI run of this revision on a clean clone (`bash .ci/run`, which runs `signoff run signoff/gruvic.toml` whole), with the comparator at 30 mismatch samples a corner. All of them are from the schematic, with estimated wire loads. The sign-off verdict of that run is SIGNOFF OPEN: every failing item is in `signoff/pending`.

| row | limit | typ | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|
| comparator.decision_ns, worst of 30 samples | at most 3 ns | 0.567 | 0.949 | 0.919 | 0.433 | met on the schematic; the specification asks for the extracted layout, not drawn yet |
| comparator.offset_mv, sigma of 30 samples | at most 6 mV | 3.58 | 3.93 | 4.65 | 3.88 | met on the schematic; extracted layout not drawn yet |
| sampler.settle_error_mv | at most 3 mV | 0.0003 | 0.0002 | 0.0008 | 0.0037 | met |
| converter.code_error_lsb, ramp and 4.69 MHz sine | at most 1 LSB | 0.75 | | | | met |
| converter.power_uw, interleaved, VDDA plus VREF | at most 120 uW | 40.3 | | | | met |
| agreement.code_error_lsb, 32-sample ramp | at most 1 LSB | 0.58 | 0.50 | 0.78 | 0.57 | met |
| agreement.model_diff_lsb | at most 1 LSB | | | | | open: the model is not built yet |
| model.sndr_db, spur_dc, spur_sine, sndr_single_db | | | | | | open: the model is not built yet |
| logic.reset_unknown_bits, in Icarus | 0 | 0 | | | | met |
| logic.failures, flow.worst_slack_ns, flow.route_violations | | | | | | open: model bench and flow not built yet |
| converter.full_scale_vpp (project) | at least 1.6 Vpp | 1.547 | | | | unmet, listed in `signoff/pending` |
| converter.mode_errors (project) | 0 | 0 | | | | met |
| cdac.cp_ratio_pct (project) | at most 4% | 3.14 | 2.92 | 2.91 | 3.41 | met |
| cdac.settle_error_lsb (project) | at most 0.1 LSB | 0.0005 | 0.016 | 0.0015 | 0.0009 | met |

Further figures of the same runs: the converter's gain error is 3.4% at typ (1.547 Vpp clipping level, from C_P/C_T), its sine error against a four-parameter fit is 0.65 LSB, and the tracking time constant of the sampling path varies by 0.021, 0.047, 0.037 and 0.010 ns over the input swing at the four corners. The comparator draws 0.31 pJ a comparison at typ, against 0.25 pJ planned.

![Codes of the converter record at typical, from the schematic](doc/plots/converter_codes.png)

The plot shows the codes of the converter record at typ (schematic, the converter bench at typ, which `make converter` runs) with the dither taken out. The errors of the ramp and the dc level are against the ramp's fitted line, and those of the sine against its own four-parameter fit, which takes up the sampling path's tracking delay.

### 1.1 Timing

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
| `make converter` | main job: builds the control logic for ngspice, runs the whole converter on transistors at typical (64-sample ramp, 32-sample 4.69 MHz sine, MODE change) and plots its codes to `build/converter_codes.png` |
| `make test` | lints the RTL and runs the measurement code's tests (`pytest`) |

`make signoff` runs the project's sign-off, `signoff run signoff/gruvic.toml`, which CI runs whole through `.ci/run`.

### 2.1 Tools

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Python 3 with the packages in `requirements.txt`, and the IHP SG13G2 PDK in `$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Until then its last line is `SIGNOFF OPEN`, and every open item is listed in `signoff/pending` with its figure and reason.

## 3. Layout of the project

| path | contents |
|---|---|
| `spice/` | one subcircuit a cell: `gruvic_chopper`, `gruvic_sampler`, `gruvic_cdac`, `gruvic_comparator`, and the levels above, `gruvic_channel` and `gruvic_adc` |
| `rtl/` | control logic, `gruvic_control` and its per-channel `gruvic_sar` |
| `benches/` | ngspice decks, and the shim that packs the logic into vectors for d_cosim |
| `gruvic/` | measurement code: VCD reader, code check, decision time, plot |
| `tb/` | reset test of the logic in Icarus |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `signoff/` | `gruvic.toml`, the locked `gruvic.limits.toml`, and `pending` |
| `doc/` | block notes, the design review table and the failure log |

## 4. Run time

The CI run of this revision took 39 minutes of wall time on 8 cores (2323 s, of which 2230 s for the specification rows). The CPU time of each bench, one core a run, was measured in the same run and is given in the table below.

| bench | runs | CPU time a run | CPU time in all |
|---|---|---|---|
| comparator | 120 (30 samples at 4 corners) | 94 s on average, 110 s at most | 187 min |
| agreement | 4 | 12.8 min | 51 min |
| converter | 1, as 4 segments side by side | 12.9 min a segment | 52 min |
| sampler | 4 | 97 s | 6 min |
| cdac | 4 | 45 s | 3 min |
| logic | 1 | under 1 s | |
| faults (cdac at 4 corners, logic) | 5 | | 3 min |

On a machine with 2 cores the run would take about two and a half hours, over CI's time. The comparator bench is the largest share, because every trial simulates the sampler and the DAC in front of it from power-up.
