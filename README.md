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

The table gives the figures of the specification's rows and of the project's own rows. Every figure comes from the schematic (no block is drawn yet) and names the run that made it. Rows not listed are not built yet and stand in `signoff/pending`.

RESULTS_TABLE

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

RUN_TIME
