# RUDBIQ

RUDBIQ is an I/Q pair of 10 kHz, Q = 0.71 second-order low-pass channel filters for the
baseband of a narrowband sub-GHz receiver, on IHP SG13G2. The pair tunes its own f0 against
the radio's crystal clock and cancels each channel's output offset whenever the radio raises
CAL, so that f0 holds over temperature and OUT sits on IN. The analog part runs from one 3.0 to
3.6 V supply over -40 to 85 C and uses only the kit's sg13_hv MOS, cap_cmim capacitors and
rppd and rhigh resistors. The calibration logic runs from a 1.2 V DVDD on the kit's standard
cells.

## The I/Q pair

```
  INI --[S_sig]--+-- INA --> channel I: filter, trim, offset DAC into N --+--> OUTI
                 +--[S_p S_0 S_n]-- ladder (VCM + a, VCM, VCM - a)       |
                                                                         +--> comparator I --+
  INQ --[S_sig]--+-- INA --> channel Q: the same ------------------------+--> OUTQ           |
                 +--[S_p S_0 S_n]                                        +--> comparator Q --+
                                                                                             |
  CLK, RST_N, CAL, RATIO (DVDD) --> tune --> level shifters --> TRIM, OFS_I, OFS_Q, SEL <----+
                                    DONE <--          DVDD-good detector forces the receiving state
```

Each channel is the filter described below with `calfe` in front of it: the signal switch
S_sig from IN to the filter's input INA, three switches to a shared reference ladder, and a
signed 6-bit current DAC into node N, fed from IREF through the channel's bias block. While the
pair receives, S_sig is closed, the ladder and comparators are off and every channel works as
a plain filter.

A rising edge of CAL starts a calibration. First `tune` drives channel I's INA from the ladder
with a three-level wave at f_ref = f_clk/(12·m), +a for 120 deg, 0 for 60 deg, -a for 120 deg
and 0 for 60 deg. Its comparator stores OUT at 3T/4 and compares OUT at T/4 with it, which
tells whether f0 lies above or below f_ref, and a three-bit SAR keeps the lowest code whose f0
lies above f_ref. f_ref sits at the midpoint between two codes (9.76 kHz, m = 222 at 26 MHz),
so the loop ends on the code nearest 10 kHz. Channel Q takes the same code. Then both channels'
inputs go to the ladder's middle tap, each comparator stores INA and compares OUT with it, and
a six-bit SAR sets each channel's DAC. DONE rises after 23 reference periods (2.36 ms at
26 MHz), and every output of `tune` then holds still. With DVDD off or below about 0.9 V, or
RST_N low, the pair is in the receiving state at code 4 with both DACs at zero.

| Pin | Direction | Description |
|---|---|---|
| INI, INQ | input | Signals, DC at VCM, from a buffered source |
| OUTI, OUTQ | output | Low-pass outputs. Load up to 5 pF and 100 kOhm to VSS each |
| VCM | output | VDD/3 from the channels' dividers, for gate loads of up to 1 pF |
| IREFI, IREFQ | input | 10 uA reference current into each pin |
| CLK | input | Crystal clock at DVDD levels, 26 MHz nominal |
| RATIO8..RATIO0 | input | m, the reference period in units of 12 clock cycles (222 at 26 MHz) |
| RST_N | input | Reset, low active |
| CAL | input | A rising edge starts a calibration |
| DONE | output | Calibration finished, codes held |
| VDD, VSS | supply | 3.0 to 3.6 V |
| DVDD | supply | 1.08 to 1.32 V, logic and the low side of the level shifters |

## The filter

The filter is an active series RLC. The input drives a floating capacitor from IN to node N,
and N is loaded by a synthetic inductor in series with a resistor. A differential-difference
amplifier (DDA) copies the voltage across the capacitor to OUT. Most of that capacitor is a
current-mode capacitance multiplier: a CDTA with its z node unwired works as a current
op-amp, and with a 10 pF capacitor and a 1/100 resistor divider it presents 1 nF from IN to N.
The factor is set by a resistor ratio, not by a transconductance. A second CDTA loaded by Ra
and Ca makes the inductor, and a 3-bit trim on pins scales Ra and R_deg together to set f0
without moving Q.

```
            +-----------+
  IN --+----| DDA       |--------------------+----------------- OUT
       |  +-| IN - N    |                    |
       |  | | + VCM     |                    C = 10 pF
      Cf  | +-----------+                    |
  200 pF  |                     +------------p1-------------+
       |  |                     |  CDTA1, z unwired          |
       |  |                     |  x1a -> D -> divider -> p1  |
       |  |                     |  x1b = -x1a ---------> N    |
       |  |                     +-----------------------------+
       +--+---------------- N <---- z2 of CDTA2 (sinks alpha * i_n2)
                            N ----> V-I of CDTA2 --> X --[Ca 21 pF]
                                                  X --[Ra, trimmed]--> n2
```

| Pin | Direction | Description |
|---|---|---|
| IN | input | Signal, DC at VCM. Gate input plus Cf |
| OUT | output | Low-pass output. Load up to 5 pF and 100 kOhm to VSS |
| VCM | output | VDD/3 from an unbuffered divider, for gate loads of up to 1 pF |
| IREF | input | 10 uA reference current into the pin |
| TRIM2..TRIM0 | input | Static CMOS levels, code 4 nominal, f0 factor 0.81 x 1.06^code |
| VDD, VSS | supply | 3.0 to 3.6 V |

Every reference in the filter follows VDD/3 with the same dynamics, so supply ripple is
rejected in OUT - VCM, not in OUT against VSS, where OUT carries a third of the ripple. The
next stage must therefore reference the VCM pin.

The OUT load must return to VSS and never to the VCM pin. VCM is a divider with a 67 kOhm
source resistance, so a resistive load on it feeds OUT back into both references. In a trim
run at typical with the 100 kOhm load on the VCM pin, Q fell to 0.58, under the 0.639 limit.

## Results

### The pair

The pair calibrates itself from reset at typical. In the `calibrate` run below, RST_N rises
at 100 us and CAL at 150 us, the loop picks code 4, which the AC of channel I at every code
also finds nearest 10 kHz, both channels end at f0 = 9,936 Hz, and OUT - IN reads 0.72 mV on
both channels after DONE. The figures come from `signoff sim signoff/rudbiq.toml BENCH
--corner CORNER` runs of 2026-12-25 on the circuits of this commit, the core extracted
(capacitance only) wherever a bench holds mcore, and `tune` in Icarus through `d_cosim`. The
calibrate run predates the renaming of the logic's enable node
(`doc/notes/tune-enable-node-name.md`). After the renaming, the same bench in the clean-clone
CI run stopped with "timestep too small" at 558 us, in the f0 loop, as did the supply_lost bench
at the same instant, so every calibrate row and the rows of a DVDD lost in a calibration
stand in `signoff/pending` until the run is made robust.

| Row | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| f0 of channel I after calibration from reset, Hz | 9600 to 10400 | 9936 | code 7, see below | stops at 1.02 ms | extracted core |
| f0 of channel Q, which takes channel I's code, Hz | 9600 to 10400 | 9936 | code 7, see below | stops at 1.02 ms | extracted core |
| Chosen code less the nearest code | 0 | 0 (code 4) | | | extracted core |
| OUT - IN after calibration, channel I and Q, mV | -10 to 10 | 0.72, 0.72 | | | extracted core |
| CAL to DONE, us | at most 2500 | 2382 | | | extracted core, logic in Icarus |
| Gain of I over Q, 100 Hz to 10 kHz, 3 sigma of 30 samples, dB | -0.1 to 0.1 | -0.154 to +0.135, missed | | | extracted core |
| Phase of I against Q, 3 sigma of 30 samples, deg | -1 to 1 | -0.80 to +0.81 | | | extracted core |
| Code with DVDD off, with DVDD 300 us late, after DVDD lost in a calibration | 4 | 4, 4, 4 | | | extracted core |
| OUT - IN in those cases, mV | -12 to 12 | -3.5 | | | extracted core |
| S_sig resistance over VCM +- 0.65 V, Ohm | at most 300 | 129 | 188 | 109 | schematic |
| Output noise added by the offset DAC at full scale, uVrms | at most 10 | 6.94 | 6.68 | 6.96 | schematic |
| Offset DAC current at the top and bottom codes, uA | at least 3.5 | 3.69, 3.80 | 3.67, 3.78 | 3.70, 3.81 | schematic |
| Ladder current while receiving, nA | at most 100 | 0.06 | 0.06 | 0.43 | schematic |
| Comparator compare-path delay, ns | at most 100 | 10.8 | 11.0 | 10.3 | schematic |
| Comparator residual offset, mV | -2 to 2 | 0.32 | 0.51 | 0.06 | schematic |
| Comparator auto-zero loop phase margin, deg | at least 45 | 99.0 | 99.4 | 97.9 | schematic |
| DVDD at which the DVDD-good detector releases and trips, V | rise at most 1.0 | 0.953, 0.887 | 0.978, 0.916 | 0.943, 0.874 | schematic |
| Worst Vds - Vdsat of every source, mirror, cascode and pair, mV | at least 50 | 171.5 | 81.6 | 119.9 | core on its schematic |
| The same at IREF 8 and 12 uA, mV | at least 50 | 105.6, 127.8 | 95.6, 53.2 | 61.7, 61.2 | core on its schematic |

The pair draws 1,585 uA from VDD while it receives and 1,704 uA while it calibrates (the
calibrate run at tt). Against twice the filter's 763 uA in the run of deaef6e, before the bias
repairs, that is about 30 uA a channel more while receiving, where the plan allows 20 uA a
channel for the added parts. How much of it the repairs' tail bias line takes was not
measured. Calibrating adds 60 uA a channel. In the clean-clone CI run the calibrate bench ran to DONE at slow (code 7, OUT - IN 1.76 mV
on both channels, CAL to DONE 2,382 us, 1 nA from DVDD) and stopped at 1.02 ms at fast. A start from the operating point with RST_N low gets past 80 us at
every corner and is the next step. The I/Q gain match misses under mismatch and is open too.

### The filter


Every figure below comes from one `signoff run signoff/rudbiq.toml` by `.ci/run` on a clean
clone of commit deaef6e on 2026-12-25 (22 min 35 s on 8 cores), copied from its
`spec/table.md`, before the bias repairs of the third review and before calfe stood in the
channel's path. Every row is rerun by CI on every landing; the figures below were not updated
from those runs. Every testbench that contains mcore
simulates the extracted core (capacitance only, from `build/layout/mcore.gds`) with the other
blocks on their schematics, marked "extracted core" in the last column; the sign-off table
itself says "on the schematic" for these rows, because bias, dda, cdta2 and trim are not drawn.
The difference amplifier's and the inductor's own testbenches hold schematics only, and the
model's rows compare the real-number model with the transistors at the same corner. The worst
corner is named in each row; the f0, Q and multiplier mismatch rows use five fixed-seed samples
at typical, and the offset row 30 samples at every corner. The run ended SIGNOFF OPEN: the
offset under mismatch misses its 12 mV sigma budget after three recorded attempts, and it is
the only item in `signoff/pending`. The three planted faults (the sign of x1b, the z2 finger
count and a dropped jumper in R_big's layout) were caught. The shortest testbenches were also
run at five crossings of the ranges on the extracted core (`doc/crossings.md`). The datasheet
(`doc/datasheet.md`) gives the figures by corner, with their curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| Passband gain at 1 kHz, whole filter in transient at the nominal trim code (transistors, typical) | at least -0.5, at most 0.5 | 0.0015756 | dB | tt | 0.0015756 | 0.0015756 | met | extracted core |
| Passband gain at 1 kHz, whole filter in transient at the nominal trim code (transistors) | at least -0.5, at most 0.5 | 0.0034145 | dB | slow | -1.0838e-05 | 0.0034145 | met | extracted core |
| Gain at 40 kHz, whole filter in transient at the nominal trim code (transistors) | at most -18 | -20.844 | dB | fast | -27.555 | -20.844 | met | extracted core |
| f0 at the best trim code (transistors, extracted core) | at least 9600, at most 10400 | 10152 | Hz | fast | 9909.4 | 10152 | met | extracted core |
| Q at the best trim code (transistors, extracted core) | at least 0.639, at most 0.781 | 0.71764 |  | fast | 0.70983 | 0.71764 | met | extracted core |
| f0 at each sample's best trim code (transistors, extracted core, mismatch) | at least 9600, at most 10400 | 9898.8 | Hz | tt sample 4 | 9898.8 | 9941.1 | met | extracted core |
| Q at each sample's best trim code (transistors, extracted core, mismatch) | at least 0.639, at most 0.781 | 0.71521 |  | tt sample 2 | 0.71102 | 0.71521 | met | extracted core |
| f0 at the nominal trim code, reported | no limit | 9930 | Hz | tt | 8296 | 12124 | measured (stretch) | extracted core |
| Largest deviation of the effective capacitance from 100 C, 200 Hz to 20 kHz (extracted core) | at most 5 | 0.68688 | % | slow | 0.28547 | 0.68688 | met | extracted core |
| Largest deviation of the multiplier's phase from -90 degrees, 200 Hz to 20 kHz (extracted core) | at most 6 | 4.2542 | deg | slow | 3.7543 | 4.2542 | met | extracted core |
| Effective capacitance deviation from 100 C under mismatch (extracted core) | at most 5 | 0.46996 | % | tt sample 1 | 0.1057 | 0.46996 | met | extracted core |
| Multiplier phase deviation under mismatch (extracted core) | at most 6 | 4.0035 | deg | tt sample 3 | 3.9567 | 4.0035 | met | extracted core |
| THD at 0.8 Vpp output with a 2 kHz input (transistors) | at most -50 | -74.788 | dB | slow | -81.779 | -74.788 | met | extracted core |
| 1%-THD output amplitude over .noise output noise integrated from 100 Hz to 20 kHz; the worst corner counts (transistors) | at least 66 | 72.171 | dB | slow | 72.171 | 72.274 | met | extracted core |
| Dynamic range, stretch goal (transistors) | at least 72 | 72.171 | dB | slow | 72.171 | 72.274 | met (stretch) | extracted core |
| Least attenuation from 100 kHz to 300 kHz (extracted core) | at least 30 | 36.097 | dB | fast | 36.097 | 42.695 | met | extracted core |
| Least attenuation from 300 kHz to 1 MHz (extracted core) | at least 20 | 53.708 | dB | fast | 53.708 | 59.406 | met | extracted core |
| Supply current, settled, from a transient (transistors, typical) | at most 1200 | 762.75 | uA | tt | 762.75 | 762.75 | met | extracted core |
| Time from the supply ramp until the output stays within 10 mV of its final level (transistors) | at most 500 | 75.049 | us | slow | 54.053 | 75.049 | met | extracted core |
| Phase margin of the difference amplifier's own loop with its real load (transistors) | at least 45 | 56.176 | deg | fast | 56.176 | 71.236 | met | schematic |
| Phase margin of the multiplier's current loop through the divider (transistors) | at least 45 | 84.955 | deg | slow | 84.955 | 85.201 | met | extracted core |
| Phase margin of the filter's loop through the difference amplifier's floating-port input (transistors) | at least 45 | 78.487 | deg | fast | 78.487 | 81.141 | met | extracted core |
| Gain margin of the filter's loop through the difference amplifier's floating-port input (transistors) | at least 10 | 10.487 | dB | fast | 10.487 | 14.454 | met | extracted core |
| Worst phase margin of the common-gate inputs' local loops (transistors) | at least 45 | 56.49 | deg | fast | 56.49 | 124.31 | met | extracted core |
| Difference between the model's f0 and the transistors' f0 at the same corner | at most 3 | 0.72804 | % | fast | 0.55249 | 0.72804 | met | model against extracted core |
| Two-tone SFDR of the model, stretch goal | at least 60 | 73.759 | dB | slow | 73.759 | 81.929 | met (stretch) | model |
| THD at OUT with a 1.0 Vpp 13 kHz input, where N swings most (transistors) | at most -40 | -50.946 | dB | slow | -58.022 | -50.946 | met | extracted core |
| Overshoot of a 0.8 Vpp 1 kHz square; Q = 0.781 alone gives 7.3 %, so more is ringing (transistors) | at most 8 | 4.7478 | % | tt | 4.6562 | 4.7478 | met | extracted core |
| Re{Y_N} of the inductor at 1 kHz; a negative value latches the filter (transistors) | at least 0 | 49.273 | uS | slow | 49.273 | 59.264 | met | schematic |
| Q at every one of the eight trim codes (transistors) | at least 0.639, at most 0.781 | 0.71901 |  | fast | 0.70983 | 0.71901 | met | extracted core |
| DC of OUT against IN once settled, 3 sigma of 30 mismatch samples; the 12 mV sigma budget (transistors) | at least -36, at most 36 | -49.844 | mV | slow, 3sigma of 30 samples | -49.844 | 38.363 | missed | extracted core |
| DC of OUT against IN once settled, without mismatch; one sigma of the budget (transistors) | at least -12, at most 12 | -5.0323 | mV | slow | -5.0323 | 1.063 | met | extracted core |
| Drift of OUT over the last 0.2 ms of the start-up run, so that the offset rows read a settled state (transistors) | at least -1000, at most 1000 | 0 | uV | tt | 0 | 0 | met | extracted core |
| DC of OUT against IN with the reference current 20 % low and high; a wrong p1 balance latches the filter (transistors) | at least -36, at most 36 | -4.3277 | mV | slow iref=8u | -4.3277 | 2.003 | met | extracted core |
| Start-up time with the reference current 20 % low and high (transistors) | at most 500 | 75.878 | us | slow iref=8u | 53.264 | 75.878 | met | extracted core |
| Q of the model at the nominal code, from the block benches alone; a slip in a block that sets Q moves it (model) | at least 0.639, at most 0.781 | 0.71758 |  | fast | 0.71104 | 0.71758 | met | model |
| The model's 1 %-THD output amplitude at 2 kHz against the transistors' at the same corner (model, transistors) | at most 10 | 1.1548 | % | slow | 0.71959 | 1.1548 | met | model against extracted core |
| Worst rejection of VDD ripple at OUT - VCM from 100 Hz to 20 kHz, IN held at VCM by the preceding stage (transistors) | at least 40 | 40.709 | dB | slow | 40.709 | 43.386 | met | extracted core |

The two dynamic range rows are measured at code 4 at every corner. At the fast corner's own
code (code 1) the output noise is higher, and the 72 dB stretch goal is missed there.

## The drawn core

The multiplier core `mcore` (cdta1, the divider and C) is the drawn block. `layout/mcore.py`
places the kit's PCells one at a time in KLayout, and `make layout` writes
`build/layout/mcore.gds`. The picture below comes from `make layout-png`.

![mcore layout](doc/mcore_layout.png)

cdta1 (left) is built as rows of devices, each row with a routing channel above it that holds
one Metal3 track per net. Devices reach their tracks on Metal2, and runs between channels are
Metal4. The fold sources and sinks, the transconductor pair, the p1 and n1 regulation pairs
and the mirror family that shares vbnd are split into units and interdigitated, and the 3 um
resistors of that family sit side by side in one band. The divider (right) is one array of
rppd units, whose column pattern is the `COLUMNS` string in `layout/divider.py`: R_big's 99
units in columns of three, and the six Thevenin and six replica units as wide columns, each
Thevenin unit point-symmetric to its replica unit about the centre, with dummy units on every
side. C is a 2 x 2 quad of 2.5 pF plates under the divider, bottom plates on OUT.

A long resistor is drawn as serial segments, and each segment is shortened by the head
resistance that the extra segments add (`doc/notes/mcore-segment-heads.md`). Magic extracts
every resistor body as a net of its own, so both configurations give each node 1 TOhm to
ground (`rshunt`), without which one operating point took minutes
(`doc/notes/mcore-resistor-body-nets.md`).

| Figure of the drawn core | Value |
|---|---|
| Bounding box | 171,359 um2 (0.171 mm2) |
| DRC, the kit's KLayout deck | no error |
| LVS | match |
| Extracted wiring capacitance, all nets | 7.41 pF |
| Wiring on p1, d, vref and N | 93, 25, 50 and 43 fF |
| Farthest N+ point from a substrate tie (own LU.b measurement) | 16.2 um |
| Wide-metal space violations (own measurement) | 0 |
| Phase margin of the multiplier loop, core alone | 85.1 deg at slow |

These come from `signoff run signoff/mcore.toml` in the same CI run, which ended SIGNOFF PASS,
and from its extracted netlist. The planted layout fault (`tests/faults/divider_jumper.patch`,
a dropped jumper in R_big) is caught by LVS.

## The model

`model/rudbiq.sv` is a real-number SystemVerilog model of the filter for the radio's chip
simulations in Icarus Verilog. It steps the circuit's series RLC with the trapezoidal rule:
Cf and the multiplier with its series loss between IN and N, the inductor at N with the pole
pair, conductance and capacitance that cdta2 shows above the band, and an output stage with a
second- and third-order term and soft limits at both rails. A seeded current at N gives the
output noise. The model bench (`scripts/model.py`) takes every parameter from block
simulations at the corner, on the extracted core, runs the model in Icarus, and compares its
f0 and Q at every code, its 1 %-THD amplitude and its noise with the transistors. The datasheet
(`doc/datasheet.md`) lists the parameters, their sources and the agreement at each corner, and
says what the model leaves out.

The planted fault `tests/faults/z2_fingers.patch` draws the z2 mirror of cdta2 with 21 fingers
in place of 31. The model built from the blocks then predicts Q = 0.58, and the row `model_q`
catches it.

## Getting started

On a fresh machine, two commands do all the set-up. `make` netlists the leaf cells and runs
the function testbench at the typical corner, so you can see the filter work:

    make

`make test` runs the tests of the measurement scripts, which `.ci/run` calls:

    make test

`make sim BENCH=trim CORNER=slow` runs one testbench at one corner, and `make signoff` runs the
whole sign-off of the pair, the filter and the drawn core. `make sim BENCH=calibrate` runs the
pair from reset through a calibration at typical, which takes about 20 minutes. `make model-test` runs the model's
self-checking testbench in Icarus. `make sweep` and `make twotone` run the model from the
parameters of the last sign-off run (slow corner; `MODEL_CORNER=tt` for another, or
`make model-params` and `MODEL_PARAMS=build/model/spec/model/slow` without a sign-off run), and
`make plots` draws the datasheet's figures from that run. `make blockers` records two
out-of-band blockers on the transistors, a run too long for CI. `make layout` draws the core (it needs
KLayout, and the `klayout` Python module for our own rule measurement), and `make crossings`
runs the shortest testbenches at the crossings of the ranges. `make schematics` types out the
two regular cells, `trim` and the divider, again.

## Sign-off

The project needs the `signoff` command, which judges every figure against the
specification's limits in `signoff/rudbiq.limits.toml` at the typical, slow and fast
corners. `signoff/mcore.toml` signs off the drawn core on its own: DRC, LVS, the extraction,
the multiplier loop's phase margin and our own LU.b and wide-metal space measurements. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed, with its reason, in `signoff/pending`.

The calibration logic `tune` is synthesisable SystemVerilog in `logic/`. Its Icarus testbench
(`make -C logic test`, run by `make test`) checks the sequence against behavioural channels
over an f0 sweep, the offset SARs, reset, a refused ratio of zero and cal, done, cal, done. In
the sign-off runs ngspice loads it through `d_cosim` with its outputs buffered by the kit's
standard cells. The logic rows of the specification (the bench around the real-number model,
the reset test on the flow's netlist and the stock OpenROAD flow at slow and fast) are not
built yet and stand in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | KLayout scripts of the drawn core: `mcore.py` places `cdta1.py`, the divider array of `divider.py` and C, wires and labels them; `kit.py` holds the kit's layers, PCells and vias; `png.py` draws the picture in `doc/` |
| `cells/` | xschem leaf schematics and symbols. `bias`, `dda`, `cdta1`, `cdta2`, `calfe`, `ladder`, `cmp`, `levelup`, `leveldown` and `dvddgood` are drawn sheets and the source of their blocks; the regular `trim` sheet is typed out by `trim.py` and `divider.spice` by `divider.py`, both sizing rppd through `rppd.py` |
| `netlist/` | hand-written SPICE above the leaves: `mcore.spice` (cdta1, divider and C), `rudbiq.spice` (a channel, with Ca, Cf and calfe), `shift.spice` (the level shifters and the DVDD-good detector) and `rudbiq_iq.spice` (the pair, with `tune` through `d_cosim`) |
| `logic/` | the calibration logic `tune` in SystemVerilog, its Icarus testbench and the wrapper that `d_cosim` loads |
| `benches/` | ngspice testbenches, one per figure group |
| `model/` | the real-number model `rudbiq.sv`, its self-checking testbench and the record bench that the scripts drive |
| `scripts/` | Python measurements: the pair's calibration and supply-order runs (`calibrate.py`, `supply_order.py`, `pair.py`), the headroom of every source, THD, f0 and Q, trim search, noise integration and dynamic range, our own LU.b and wide-metal space measurement of the drawn core, the model bench and its fits, the amplitude sweep, the two-tone records and the datasheet plots |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`rudbiq.toml` for the filter, `mcore.toml` for the drawn core), the locked limits and the pending list; `crossings/` and `records/` hold the configurations of runs made once outside CI |
| `doc/` | the datasheet with its figures, the design review table, the crossings and the notes on design failures |
