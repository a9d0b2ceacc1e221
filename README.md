# RUDBIQ

RUDBIQ is a 10 kHz, Q = 0.71 second-order low-pass channel filter for the baseband of a
narrowband sub-GHz receiver, on IHP SG13G2. It runs from one 3.0 to 3.6 V supply over
-40 to 85 C, and uses only the kit's sg13_hv MOS, cap_cmim capacitors and rppd and rhigh
resistors.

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

Every figure below comes from the schematic (the leaf netlists with estimated wire loads,
no layout yet), from one `signoff run signoff/rudbiq.toml` by `.ci/run` on a clean clone on
2026-12-25, copied from its `spec/table.md`. The worst corner is named in each row; the f0, Q
and multiplier mismatch rows use five fixed-seed samples at typical, and the offset row 30
samples at every corner. The run ended SIGNOFF OPEN: the model's row is not measured yet and
the offset under mismatch misses its 12 mV sigma budget, and both, with the other parts not
built yet, are listed in `signoff/pending`. The shortest testbenches were also run at five
crossings of the ranges, and the multiplier and trim testbenches with 30 samples at slow and
fast (`doc/crossings.md`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband gain at 1 kHz, whole filter in transient at the nominal trim code (transistors, typical) | at least -0.5, at most 0.5 | 0.0017526 | dB | tt | 0.0017526 | 0.0017526 | met on the schematic |
| Passband gain at 1 kHz, whole filter in transient at the nominal trim code (transistors) | at least -0.5, at most 0.5 | 0.0036106 | dB | slow | 0.00014095 | 0.0036106 | met on the schematic |
| Gain at 40 kHz, whole filter in transient at the nominal trim code (transistors) | at most -18 | -20.826 | dB | fast | -27.536 | -20.826 | met on the schematic |
| f0 at the best trim code (transistors, extracted core) | at least 9600, at most 10400 | 10156 | Hz | fast | 9912.5 | 10156 | met on the schematic |
| Q at the best trim code (transistors, extracted core) | at least 0.639, at most 0.781 | 0.71883 |  | fast | 0.71064 | 0.71883 | met on the schematic |
| f0 at each sample's best trim code (transistors, extracted core, mismatch) | at least 9600, at most 10400 | 9909 | Hz | tt sample 3 | 9909 | 9966.8 | met on the schematic |
| Q at each sample's best trim code (transistors, extracted core, mismatch) | at least 0.639, at most 0.781 | 0.71709 |  | tt sample 4 | 0.71333 | 0.71709 | met on the schematic |
| f0 at the nominal trim code, reported | no limit | 9933.1 | Hz | tt | 8299 | 12127 | measured on the schematic (stretch) |
| Largest deviation of the effective capacitance from 100 C, 200 Hz to 20 kHz (extracted core) | at most 5 | 0.85097 | % | slow | 0.47603 | 0.85097 | met on the schematic |
| Largest deviation of the multiplier's phase from -90 degrees, 200 Hz to 20 kHz (extracted core) | at most 6 | 4.2 | deg | slow | 3.6709 | 4.2 | met on the schematic |
| Effective capacitance deviation from 100 C under mismatch (extracted core) | at most 5 | 0.69047 | % | tt sample 1 | 0.26685 | 0.69047 | met on the schematic |
| Multiplier phase deviation under mismatch (extracted core) | at most 6 | 3.9556 | deg | tt sample 3 | 3.8705 | 3.9556 | met on the schematic |
| THD at 0.8 Vpp output with a 2 kHz input (transistors) | at most -50 | -74.788 | dB | slow | -81.236 | -74.788 | met on the schematic |
| 1%-THD output amplitude over .noise output noise integrated from 100 Hz to 20 kHz; the worst corner counts (transistors) | at least 66 | 72.165 | dB | slow | 72.165 | 72.266 | met on the schematic |
| Dynamic range, stretch goal (transistors) | at least 72 | 72.165 | dB | slow | 72.165 | 72.266 | met on the schematic (stretch) |
| Least attenuation from 100 kHz to 300 kHz (extracted core) | at least 30 | 36.071 | dB | fast | 36.071 | 42.639 | met on the schematic |
| Least attenuation from 300 kHz to 1 MHz (extracted core) | at least 20 | 53.859 | dB | fast | 53.859 | 59.22 | met on the schematic |
| Supply current, settled, from a transient (transistors, typical) | at most 1200 | 762.66 | uA | tt | 762.66 | 762.66 | met on the schematic |
| Time from the supply ramp until the output stays within 10 mV of its final level (transistors) | at most 500 | 75.069 | us | slow | 54.06 | 75.069 | met on the schematic |
| Phase margin of the difference amplifier's own loop with its real load (transistors) | at least 45 | 56.176 | deg | fast | 56.176 | 71.236 | met on the schematic |
| Phase margin of the multiplier's current loop through the divider (transistors) | at least 45 | 85.361 | deg | slow | 85.361 | 85.486 | met on the schematic |
| Phase margin of the filter's loop through the difference amplifier's floating-port input (transistors) | at least 45 | 79.803 | deg | fast | 79.803 | 82.825 | met on the schematic |
| Gain margin of the filter's loop through the difference amplifier's floating-port input (transistors) | at least 10 | 10.547 | dB | fast | 10.547 | 14.445 | met on the schematic |
| Worst phase margin of the common-gate inputs' local loops (transistors) | at least 45 | 56.49 | deg | fast | 56.49 | 122.89 | met on the schematic |
| Difference between the model's f0 and the transistors' f0 at the same corner | at most 3 |  | % |  |  |  | not measured |
| Two-tone SFDR of the model, stretch goal | at least 60 |  | dB |  |  |  | not measured (stretch) |
| THD at OUT of a 1.0 Vpp 13 kHz sine, where N swings most; full scale across the band (transistors) | at most -40 | -50.866 | dB | slow | -57.895 | -50.866 | met on the schematic |
| Overshoot of a 0.8 Vpp 1 kHz square; Q = 0.781 alone gives 7.3 %, so more is ringing (transistors) | at most 8 | 4.7754 | % | tt | 4.6768 | 4.7754 | met on the schematic |
| Re{Y_N} of the inductor at 1 kHz; a negative value latches the filter (transistors) | at least 0 | 49.274 | uS | slow | 49.274 | 59.264 | met on the schematic |
| Q at every one of the eight trim codes (transistors) | at least 0.639, at most 0.781 | 0.72049 |  | fast | 0.71064 | 0.72049 | met on the schematic |
| DC of OUT against IN once settled, 3 sigma of 30 mismatch samples; the 12 mV sigma budget (transistors) | at least -36, at most 36 | -47.521 | mV | slow, 3sigma of 30 samples | -47.521 | 42.357 | missed on the schematic |
| DC of OUT against IN once settled, without mismatch; one sigma of the budget (transistors) | at least -12, at most 12 | -5.198 | mV | slow | -5.198 | 0.219 | met on the schematic |
| Drift of OUT over the last 0.2 ms of the start-up run, so that the offset rows read a settled state (transistors) | at least -1000, at most 1000 | 0 | uV | tt | 0 | 0 | met on the schematic |
| DC of OUT against IN with the reference current 20 % low and high; a wrong p1 balance latches the filter (transistors) | at least -36, at most 36 | -4.6623 | mV | slow iref=8u | -4.6623 | 1.061 | met on the schematic |
| Start-up time with the reference current 20 % low and high (transistors) | at most 500 | 75.82 | us | slow iref=8u | 53.218 | 75.82 | met on the schematic |
| Worst rejection of VDD ripple at OUT - VCM from 100 Hz to 20 kHz, IN held at VCM by the preceding stage (transistors) | at least 40 | 41.157 | dB | slow | 41.157 | 42.925 | met on the schematic |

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

LAYOUT_FIGURES

## Getting started

On a fresh machine, two commands do all the set-up. `make` netlists the leaf cells and runs
the function testbench at the typical corner, so you can see the filter work:

    make

`make test` runs the tests of the measurement scripts, which `.ci/run` calls:

    make test

`make sim BENCH=trim CORNER=slow` runs one testbench at one corner, and `make signoff` runs the
whole sign-off. `make schematics` types out the two regular cells, `trim` and the divider, again.

## Sign-off

The project needs the `signoff` command, which judges every figure against the
specification's limits in `signoff/rudbiq.limits.toml` at the typical, slow and fast
corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed, with its reason, in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | KLayout scripts of the drawn core: `mcore.py` places `cdta1.py`, the divider array of `divider.py` and C, wires and labels them; `kit.py` holds the kit's layers, PCells and vias; `png.py` draws the picture in `doc/` |
| `cells/` | xschem leaf schematics and symbols. `bias`, `dda`, `cdta1` and `cdta2` are drawn sheets and the source of their blocks; the regular `trim` sheet is typed out by `trim.py` and `divider.spice` by `divider.py`, both sizing rppd through `rppd.py` |
| `netlist/` | hand-written SPICE above the leaves: `mcore.spice` (cdta1, divider and C) and `rudbiq.spice` (the top, with Ca and Cf) |
| `benches/` | ngspice testbenches, one per figure group |
| `scripts/` | Python measurements: THD, f0 and Q, trim search, noise integration and dynamic range, and our own LU.b and wide-metal space measurement of the drawn core |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`rudbiq.toml` for the filter, `mcore.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | the design review table and the notes on design failures |
