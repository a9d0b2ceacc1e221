# RUDBIQ datasheet

RUDBIQ is a second-order low-pass channel filter with f0 = 10 kHz and Q = 0.71, for the
baseband of a narrowband sub-GHz receiver on IHP SG13G2. It runs from one 3.0 to 3.6 V supply
over -40 to 85 C, draws about 0.76 mA, and needs a 10 uA reference current. A 3-bit code on
pins trims f0 in 6 % steps without moving Q.

The filter is an active series RLC. IN drives a floating capacitance of 1.2 nF into node N,
and N is loaded by a synthetic inductor with its series resistance. A difference amplifier
copies the voltage across that capacitance to OUT. Most of it is a capacitance multiplier: a
CDTA with its z node unwired works as a current op-amp and, through a 1/100 resistor divider,
makes a 10 pF capacitor look like 1 nF between IN and N. A 200 pF MIM capacitor (Cf) in
parallel makes up the rest and keeps the filter's own loop stable. A second CDTA with Ra and Ca
makes the inductor.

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

With C_tot = 100 C + Cf and the inductor Y_N = gm2 / (1 + s Ra Ca), the response is

    H(s) = 1 / (1 + s C_tot / gm2 + s^2 C_tot Ra Ca / gm2)

so f0 goes as 1/(R C) and Q = sqrt(alpha Ca / (rho C_tot)) is a ratio of capacitors,
resistors and a mirror, which the trim code leaves alone.

## Pins

| Pin | Direction | Description |
|---|---|---|
| IN | input | Signal, DC at VCM. Gate input plus Cf |
| OUT | output | Low-pass output. Load up to 5 pF and 100 kOhm, returned to VSS |
| VCM | output | VDD/3 from an unbuffered divider (67 kOhm source), for gate loads up to 1 pF |
| IREF | input | 10 uA reference current into the pin |
| TRIM2..TRIM0 | input | Static CMOS levels. Code 4 is nominal, and f0 scales as 0.81 x 1.06^code against the design value |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 3.0 to 3.6 V |
| Temperature | -40 to 85 C |
| IREF | 10 uA, 8 to 12 uA checked |
| IN, DC level | VCM, held by the preceding stage |
| OUT load | up to 5 pF and at least 100 kOhm to VSS |
| Trim code | static during operation, chosen once per part |

## Application

The preceding stage holds IN at VCM. It must reference the VCM pin with a gate (an op-amp
input or a source follower) and return its own current to its supply, because VCM is a divider
with 67 kOhm source resistance and a resistive load on it feeds OUT back into the filter's
references. In a trim run at typical during design, with 100 kOhm on the VCM pin, Q fell to
0.58.

The next stage reads OUT against VCM. Every reference inside the filter follows VDD/3, so
supply ripple is rejected in OUT - VCM but not in OUT against VSS, where OUT carries a third
of it. OUT's load returns to VSS, never to the VCM pin.

The trim code is found once per part, for example by measuring f0 at code 4 and taking the
code whose factor 1.06^(code - 4) brings it nearest 10 kHz. At typical code 4 is right, the
slow corner needs code 7 and the fast corner code 1.

## Characteristics

Every figure below comes from one `signoff run signoff/rudbiq.toml` by `.ci/run` on a clean
clone of commit deaef6e on 2026-12-25, before the bias repairs of the third review and before
calfe stood in the channel's path, at the corners tt (27 C, 3.3 V), slow (ss, -40 C, 3.0 V) and
fast (ff, 85 C, 3.6 V), unless a row says otherwise. The figures of this page were
drawn from that run's folders by `make sweep twotone plots`. "Extracted core" means the filter
on transistors with the multiplier core extracted from its layout (capacitance only) and the
bias, difference amplifier, inductor and trim on their schematics. "Model" means the real-number model below,
with its parameters from block simulations at the same corner.

| Parameter | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| f0 at code 4, Hz | 9930 | 8296 | 12124 | reported | extracted core |
| Best code | 4 | 7 | 1 | | extracted core |
| f0 at the best code, Hz | 9930 | 9909 | 10152 | 9600 to 10400 | extracted core |
| Q at the best code | 0.714 | 0.710 | 0.718 | 0.639 to 0.781 | extracted core |
| Q over the eight codes | 0.713 to 0.716 | 0.710 to 0.715 | 0.718 to 0.719 | 0.639 to 0.781 | extracted core |
| Gain at 1 kHz, dB | 0.002 | 0.003 | 0.000 | -0.5 to 0.5 | extracted core |
| Gain at 40 kHz, code 4, dB | -24.4 | -27.6 | -20.8 | at most -18 | extracted core |
| Least attenuation, 100 to 300 kHz, code 4, dB | 39.6 | 42.7 | 36.1 | at least 30 | extracted core |
| Least attenuation, 300 kHz to 1 MHz, code 4, dB | 56.4 | 59.4 | 53.7 | at least 20 | extracted core |
| C_eff deviation from 100 C, 200 Hz to 20 kHz, % | 0.41 | 0.69 | 0.29 | at most 5 | extracted core |
| Multiplier phase from -90 deg, 200 Hz to 20 kHz, deg | 3.98 | 4.25 | 3.75 | at most 6 | extracted core |
| THD at 0.8 Vpp out, 2 kHz, dB | -79.1 | -74.8 | -81.8 | at most -50 | extracted core |
| THD at 1.0 Vpp in, 13 kHz, dB | -58.0 | -50.9 | -57.3 | at most -40 | extracted core |
| Full scale (1 % THD at 2 kHz) at code 4, Vpp | 2.06 | 1.83 | 2.19 | | extracted core |
| Output noise at code 4, 100 Hz to 20 kHz, uVrms | 177 | 159 | 190 | | extracted core |
| Dynamic range at code 4, dB | 72.3 | 72.2 | 72.2 | at least 66 | extracted core |
| Supply rejection of OUT - VCM, 100 Hz to 20 kHz, dB | 43.4 | 40.7 | 43.2 | at least 40 | extracted core |
| Supply current, uA | 763 | 730 | 800 | at most 1200 at tt | extracted core |
| Start-up to within 10 mV, us | 64 | 75 | 54 | at most 500 | extracted core |
| Offset OUT - IN, no mismatch, mV | -2.5 | -5.0 | 1.1 | -12 to 12 | extracted core |
| Offset with IREF 8 or 12 uA, mV | | -4.3 worst | | -36 to 36 | extracted core |
| Overshoot, 0.8 Vpp 1 kHz square, % | 4.75 | 4.66 | 4.70 | at most 8 | extracted core |
| Filter loop PM, deg / GM, dB | 80.1 / 12.3 | 81.1 / 14.5 | 78.5 / 10.5 | 45 / 10 | extracted core |
| Difference amplifier PM, deg | 64.2 | 71.2 | 56.2 | at least 45 | schematic |
| Multiplier loop PM, deg | 85.1 | 85.0 | 85.2 | at least 45 | extracted core |

The offset under mismatch misses its budget. Over 30 fixed-seed mismatch samples per corner,
the mean plus or minus three sigma of OUT - IN reads -44.6 to +37.7 mV at tt, -49.8 to +38.0 mV
at slow and -38.6 to +38.4 mV at fast, against +-36 mV. This row stays open in
`signoff/pending` after three recorded attempts (`doc/notes/cdta1-offset-matching.md`). A
receiver that needs less must take out the DC after the filter.

Full scale is the output amplitude at 1 % THD. At 2 kHz it is the figure in the table above,
1.8 Vpp or more at every corner. Near the band edge N carries up to 1.27 times IN, so the
input limits first. At 13 kHz and code 4, 1 % THD comes at an input of 1.35, 1.21 and
1.26 Vpp at tt, slow and fast, an output of 0.67, 0.45 and 0.83 Vpp, and a dynamic range of
62.5, 59.8 and 63.7 dB over the same output noise (`dr_13k` in `signoff/records/`, run once
outside CI on 2026-12-25, extracted core). A source that keeps IN under 1.2 Vpp across the band
therefore stays under 1 % THD.

Out-of-band blockers reach N as they reach IN, because above the passband N follows IN
(|V(N) / V(IN)| = 1.003 at 150 kHz in the model bench's AC at slow), so the difference
amplifier's pair 1 and the inductor's V-I stage see them in full. We recorded this once outside
CI (`make blockers`, slow corner, code 4, extracted core) with a 50 mV probe at 3 kHz and two
blockers at 150 and 295 kHz, whose third-order product falls at 5 kHz. The product was -77 dBc
of the probe (7 uV) with 0.1 V peak per blocker, and -40 dBc (0.47 mV) with 0.3 V. It grows
faster than the cube of the blocker level, so large blockers want a passive pre-filter ahead of
RUDBIQ.

The multiplier core is the only drawn block. Its bounding box is 0.143 mm2, with DRC clean and
LVS matched (`signoff run signoff/mcore.toml` in the same CI run). Cf and Ca are 0.133 mm2 and
0.014 mm2 of MIM plates. The bias, difference amplifier, inductor and trim are not drawn, so
no total area is given.

## Curves

The response at the code nearest 10 kHz at each corner, on transistors with the extracted
core (solid) and from the model's parameters (dashed). Both flatten near -62 dB above 400 kHz,
where the parasitic zero sits.

![response](response.png)

The multiplier's effective capacitance and its phase error at code 4, read in the filter as
Z = (V(IN) - V(N)) / i_x1b. C_eff follows the MIM capacitance of the corner (1.10 nF at slow,
0.90 nF at fast), and the factor itself stays within 0.7 % of 100.

![multiplier](multiplier.png)

THD against output amplitude at 2 kHz at the slow corner: the model's sweep (`make sweep`) as a
line and the transistor transients of the model bench as points. The rise near 1.8 Vpp is the
difference amplifier's output reaching its lower limit, about 70 mV above VSS.

![thd](thd.png)

Output noise density at code 4 from `.noise` on the transistors (solid) and the density that the
model's noise current gives (dashed). Below 100 Hz the model reads low, because its flicker
goes as 1/f and is fitted from 100 Hz to 20 kHz, while the transistors' rises faster below it.

![noise](noise.png)

Supply rejection of OUT - VCM, IN held at VCM by the preceding stage.

![psrr](psrr.png)

The drawn multiplier core, cdta1 on the left, the divider array on the right, and C under it.

![layout](mcore_layout.png)

## The model

`model/rudbiq.sv` is a real-number SystemVerilog model for the radio's chip simulations in
Icarus Verilog (`iverilog -g2012`). It steps the series RLC with the trapezoidal rule every
100 ns: Cf and the multiplier (C_MUL with its series loss R_MUL) between IN and N, and at N the
inductor with a pole pair, a shunt conductance and capacitance,

    Y_N = G_M2 / ((1 + s TAU_A)(1 + s / (2 pi F_POLE Q_POLE) + (s / 2 pi F_POLE)^2)) + G_N + s C_N

OUT is VCM plus GAIN (IN - N) + OFFSET through a second- and third-order term (A2, A3) and
soft limits at VSS + V_LOW and VDD - V_HIGH with a knee KNEE. A seeded current at N with a
white level and a flicker corner gives the output noise. The trim code scales G_M2 down and
TAU_A up by TRIM_STEP per code, as Ra and R_deg scale together.

| Port | Type | Description |
|---|---|---|
| vin | input real | IN, in volts |
| vdd | input real | VDD, in volts |
| trim | input logic [2:0] | trim code; an unknown bit makes vout NaN |
| vout | output real | OUT, in volts |
| vcm | output real | VCM, VCM_SHARE x vdd |

The model bench (`scripts/model.py`, bench `model` of the sign-off) writes the parameters for
each corner into `rudbiq_params.svh`, with the macros `RUDBIQ_FILTER` (the filter) and
`RUDBIQ_NOISE` (the noise current and its seed). A radio testbench includes that file and
instantiates the model as

    `include "rudbiq_params.svh"
    rudbiq #(`RUDBIQ_FILTER, `RUDBIQ_NOISE) filter (.vin(baseband), .vdd(3.3), .trim(3'd4),
                                               .vout(channel), .vcm(reference));

Each parameter comes from a block simulation at the corner, never from the whole filter's f0:

| Parameter | Source |
|---|---|
| C_MUL, R_MUL | multiplier impedance (V(IN) - V(N)) / i_x1b at 10 kHz, in the filter's wiring |
| C_F | the `cf` plates in AC at 10 kHz |
| G_M2, TAU_A | Y_N of cdta2 with the trim and the `ca` plates, exact at 10 kHz |
| F_POLE, Q_POLE, G_N, C_N | the same Y_N, 20 kHz to 1.2 MHz |
| TRIM_STEP | L = TAU_A / G_M2 over the eight codes |
| GAIN, V_HIGH | the difference amplifier's DC transfer at unity gain with OUT's load |
| V_LOW, KNEE, A2, A3 | that DC transfer as the start, then harmonics 2 to 5 of four transients of the whole filter at 2 kHz |
| OFFSET, VCM_SHARE | the whole filter's operating point |
| NOISE_WHITE, NOISE_CORNER | `.noise` at OUT, divided by the model's transfer from a current at N |

The model then runs in Icarus, and the bench measures its f0 and Q from step records at every
code, its 1 %-THD amplitude from its own sweep, its two-tone SFDR and its output noise, and
compares them with the transistors:

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| f0 at code 4, model, Hz | 9935 | 8301 | 12129 | |
| Q at code 4, model | 0.714 | 0.711 | 0.718 | 0.639 to 0.781 |
| Largest f0 difference over the eight codes, model against transistors, % | 0.62 | 0.55 | 0.73 | at most 3 |
| Largest Q difference over the eight codes, % | 0.24 | 0.36 | 0.20 | |
| 1 %-THD amplitude, model / transistors, Vpp | 2.04 / 2.06 | 1.86 / 1.84 | 2.18 / 2.19 | within 10 % |
| Two-tone SFDR, 4 and 5 kHz at 0.2 V peak each, model, dB | 79.5 | 73.8 | 81.9 | at least 60 (stretch) |
| Output noise 100 Hz to 20 kHz, model / transistors, uVrms | 185 / 177 | 167 / 159 | 197 / 190 | |

The f0 difference is largest at codes 0 and 7, because the pole pair is fitted at code 4 and its
Q moves with the code. Above 100 kHz the model's |Y_N| stays within 1 dB of the transistors up to
1 MHz.

The model leaves some effects out. Its nonlinearity sits at OUT, after the filter, and was fitted at
2 kHz, so it does not see N's swing near 13 kHz, and out-of-band blockers are attenuated before
they reach it. On the transistors the difference amplifier's pair 1 sees a blocker at both
inputs (IN and N move together out of band), so the blocker records of `make twotone` are
optimistic, and the CSV says so. Where the model shows no product at all, the transistor record
above gives -40 dBc at 0.3 V peak per blocker. The difference amplifier's common-mode feed-through, which
sets the transistors' response above about 1 MHz, is not modelled. The offset is the nominal
one, with no mismatch.

`make sweep` and `make twotone` run the model from a parameter folder (by default the slow
corner of the last sign-off run) and write `doc/sweep.csv`, `doc/sweep.png`,
`doc/twotone.csv` and `doc/twotone.png`. The CSV files name the run that made them. At slow
the model reaches 1 % THD at 1.87 Vpp, and two in-band tones at 0.5 V peak each give an SFDR
of 48 dB.

![sweep](sweep.png)

![twotone](twotone.png)

## What changed from the published biquad and why

RUDBIQ builds the low-pass biquad of "CDTA-Based Capacitance Multipliers" (Biolek, Vavra and
Keskin, Circuits, Systems, and Signal Processing 38(4), Sect. 5, Fig. 8 and Eqs. (15) to (19)):
a floating capacitance multiplier of the kind in Sect. 3, Fig. 4b, in series with a CDTA
inductor, with the capacitor voltage read by a difference amplifier. The paper's filter used
C = Ca = 100 pF, Ra = 328 kOhm and m = 100 from 9.9 kOhm and 100 Ohm, with on-chip CDTAs of
about 1.22 mS, an off-chip 1.5 MHz instrumentation amplifier and +-5 V supplies, for about
9.7 kHz and Q = 2.

| Item | Published | RUDBIQ | Why |
|---|---|---|---|
| Supply | +-5 V | one 3.0 to 3.6 V supply, references at VDD/3 | the receiver's supply; PMOS input pairs reach VDD - 1.35 V at slow |
| Q | 2 | 0.71 | a channel filter wants a flat passband and a clean step |
| C and the divider | 100 pF, 9.9 kOhm / 100 Ohm | 10 pF, R_big = 99 x 10 kOhm and R_small = 10 kOhm as a Thevenin of 30 and 15 kOhm, one common-centroid rppd array | 10 pF keeps the die small, and 10 kOhm units keep R_big's own lag under 5 degrees at the loop's crossover; the factor is a resistor ratio |
| Ca, Ra | 100 pF, 328 kOhm | 21.4 pF, 584 kOhm with R_deg its twin | f0 and Q at 10 kHz and 0.71 with C_tot = 1.2 nF |
| Difference amplifier | off-chip instrumentation amplifier | on-chip two-stage Miller DDA | the filter must be one block on the die |
| Cf | none | 200 pF floating MIM from IN to N | above its loop crossover the multiplier acts as a conductance into N, and without a capacitor at N the filter's own loop would cross near 100 MHz and oscillate; Cf moves the crossover to about 1.5 MHz |
| Trim | none | 3 bits on Ra and R_deg together, 6 % steps | f0 moves -17 % to +22 % over the corners; Q does not move |
| p1 balance | matched | p1 and n1 regulated to an unloaded replica of the divider's Thevenin ratio | a DC error at p1 leaves x1b 100 times larger |
| Corners | one measured circuit | tt, slow and fast, and five crossings | the product must hold over process, supply and temperature |
| Parasitic zero | near 200 kHz, from 22 pF at the x and z terminals resonating with L_z = 27 mH | where Im{Y_N} crosses zero, at 363 kHz (tt), 388 kHz (slow) and 339 kHz (fast), after which the response flattens near -62 dB | the capacitance at N is only 0.2 pF (it would resonate with L = 0.22 H near 740 kHz), so the zero comes from the inductor's own pole pair near 390 kHz, which turns its reactance capacitive |

The figures in the last row come from the cdta2 testbench and the whole filter's AC in the
model bench of the same CI run (extracted core).
