# tune

`tune` is the calibration logic of the I/Q pair. It runs from DVDD on one clock, the crystal
(26 MHz, `ratio` = 222), and in the ngspice runs on a 117.12 kHz clock with `ratio` = 1. A rising
edge of `cal` first sets the shared trim code with a three-bit SAR on channel I's f0 detector,
then runs a six-bit offset SAR on both channels at once, and ends with `done` high. After `done`
every output holds still and only the `cal` and reset synchronisers are clocked, so a new edge
of `cal` starts the next calibration.

## Timing

We count in phases of `ratio` clock cycles, twelve to a reference period of 12 x `ratio`
cycles. Every output is a register, so its edges fall exactly on phase boundaries. While channel
I is tuned, `sel_i` drives the ladder with a three-level wave whose fundamental crosses zero
rising at the start of phase 0:

| Phase | 0 | 1 to 4 | 5, 6 | 7 to 10 | 11 |
|---|---|---|---|---|---|
| `sel_i` | 3 (0) | 1 (+a) | 3 (0) | 2 (-a) | 3 (0) |

The detector therefore stores OUT when `sample` falls at the start of phase 9 (3T/4) and
compares at the start of phase 3 of the next period (T/4). See
`doc/notes/tune-reference-phase.md` for why the wave does not start at its +a step.

| Periods | Stage | Outputs |
|---|---|---|
| 0 | settle after `enable` rises | `sel_i` runs the wave, `sel_q` = 0, `mode` = 0, `trim` held |
| 1 to 9 | three f0 steps of three periods | a trial code from the start of the first period, `sample` high in phase 8 of the second, `strobe` high in phase 3 of the third |
| 10 | settle on the ladder middle tap | `sel_i` = `sel_q` = 3, `mode` = 1, `trim` at its final code |
| 11 to 22 | six offset bits of two periods | a trial code from the start of the first period, `sample` high in phase 8 and `strobe` high in phase 10 of the second |
| 23 | done | `sel` = 0, `enable` = `mode` = 0, `trim` and `ofs` held, `done` = 1 |

A decision is taken on the clock edge where `strobe` falls, so `dec_i` and `dec_q` must be
valid for the last cycle of the `strobe` pulse. The f0 step keeps the lower half when `dec_i`
is 0 (f0 of the trial code below the reference), so the result is the lowest code whose f0 lies
above the reference, or 7. The offset step keeps a bit when the decision is 1. A calibration
takes 23 periods plus two or three cycles for the `cal` synchroniser, 2.357 ms at 26 MHz.

`ratio` is taken once, at the `cal` edge, so a change during a calibration waits for the next
one. A `cal` edge with `ratio` at zero is refused, because its phases would be 512 cycles long.
The f0 search tests code 3 first, then 1 or 5, then an even code, because it looks for the
lowest code above the reference. A standard SAR that tests 4 first would find the highest code
below it instead.

## Ports

| Port | Direction | Width | Reset | Description |
|---|---|---|---|---|
| `clk` | in | 1 | | clock |
| `rst_n` | in | 1 | | reset, asynchronous assert and synchronous release |
| `power_ok` | in | 1 | | DVDD good, low acts like `rst_n` low |
| `ratio` | in | 9 | | m, the reference period is 12·m cycles |
| `cal` | in | 1 | | a rising edge starts a calibration, a level held through reset counts as one |
| `dec_i`, `dec_q` | in | 1 each | | comparator decisions |
| `trim` | out | 3 | 4 | trim code of both channels |
| `ofs_i`, `ofs_q` | out | 6 each | 0 | offset DAC codes, two's complement |
| `sel_i`, `sel_q` | out | 2 each | 0 | input select in Gray order: 0 signal, 1 ladder +a, 3 ladder middle, 2 ladder -a |
| `sample` | out | 1 | 0 | comparator sampling phase, its falling edge is the sampling instant |
| `strobe` | out | 1 | 0 | comparator latch, its rising edge is the decision instant |
| `enable` | out | 1 | 0 | ladder and comparators on |
| `mode` | out | 1 | 0 | comparator stores INA (1) or OUT (0) |
| `done` | out | 1 | 0 | calibration finished and codes steady |

## Co-simulation

`tune_cosim` wraps `tune` with one input and one output vector for ngspice's `d_cosim`, which
runs the Icarus image `build/logic/tune_cosim.vvp`:

    iverilog -g2012 -Wall -s tune_cosim -o build/logic/tune_cosim.vvp logic/tune.sv logic/tune_cosim.sv

| Vector | Bits |
|---|---|
| `din[14:0]` | `ratio` [14:6], `dec_q` [5], `dec_i` [4], `cal` [3], `power_ok` [2], `rst_n` [1], `clk` [0] |
| `dout[23:0]` | `done` [23], `mode` [22], `enable` [21], `strobe` [20], `sample` [19], `sel_q` [18:17], `sel_i` [16:15], `ofs_q` [14:9], `ofs_i` [8:3], `trim` [2:0] |

The first node of an XSPICE vector is the most significant bit, so the instance lists `ratio[8]`
first and `clk` last, and `done` first and `trim[0]` last:

    Atune [r8 r7 r6 r5 r4 r3 r2 r1 r0 dec_q dec_i cal power_ok rst_n clk]
    + [done mode enable strobe sample selq1 selq0 seli1 seli0 ofsq5 ofsq4 ofsq3 ofsq2 ofsq1 ofsq0
    + ofsi5 ofsi4 ofsi3 ofsi2 ofsi1 ofsi0 trim2 trim1 trim0] tune_model
    .model tune_model d_cosim simulation="ivlng" sim_args=["/path/to/build/logic/tune_cosim.vvp"]

`netlist/rudbiq_iq.spice` holds these lines in the subcircuit `tune_cells`, and the pair's
testbenches define `tune_model` with the image's absolute path.

The `adc_bridge` in front of it must have `in_low` equal to `in_high`, because a bridge with an
unknown band between them gives Icarus two rising edges for every clock edge
(`doc/notes/tune-bridge-threshold.md`).

## Commands

`make -C logic` builds both images and runs the self-checking testbench `tune_tb`, which prints a
PASS or FAIL line for each check and ends with `failures = N` (about 30 s). `make -C logic cosim`
(or `make logic` from the top) builds only the image that the pair's ngspice runs load.

The testbench holds two behavioural channels, each a second-order low pass (Q = 0.71, f0 =
f0_base x 1.06^code) stepped once a clock, and comparators that follow `sample`, `strobe` and
`mode`. It checks the following:

| Check | Condition |
|---|---|
| Unknown outputs | none in reset or after release with `cal`, `ratio` and the decisions unknown |
| Phase positions at m = 5 | +a, first samples and strobes, start of the offset stage, `done` |
| f0 search at m = 1 | the nearest code for f0_base from -25 % to +25 % of 10 kHz/1.06^4, with an ideal detector and with the filter, every code 0 to 7 reached |
| Offset search at m = 1 | both channels within ±2.3 mV for offsets from -70 to +70 mV |
| 26 MHz, m = 222 | f0 and offset sweeps, `done` within 2.5 ms |
| After `done` | no output toggles over 3 ms |
| Repeated calibration | cal, done, cal, done with other channels each time |
| `rst_n` or `power_ok` low mid-calibration | every output at its reset value at once, then a full calibration |

With the filter model, a code whose f0 lies within 1.5 % of the reference may come out one code
either way, because the wave's 5th and 7th harmonics bias the decision by 0.5 % towards low f0.
The testbench counts these cases and accepts them.
