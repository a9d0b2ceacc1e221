Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and reported
only faults they could show. A second reading of the plan added two cases (R1 and R2),
and the first simulations of the whole filter showed where the plan itself was wrong (S1 to
S4, each with a note in ``doc/notes/``). Each row gives the failing case, how serious it was, what changed, and the test or run
that now covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With x1b carrying the same current as x1a, the divider loop makes N see
       -1 nF, and the filter has a right-half-plane pole near 29 us.
     - serious
     - x1a is the inverting output and x1b = -x1a, so N sees +100 C.
     - ``cmul`` rows: the phase of Z = (V(IN) - V(N))/i_x1b must lie within 6 deg
       of -90 deg, and a flipped x1b reads +90 deg.
   * - F2
     - The chain V-I, X, Ra, p2, z2 had no inversion, so N saw a negative
       22 kOhm and latched.
     - serious
     - Ra feeds n2 and z2 sinks alpha times the n2 current from N.
     - ``cdta2_yn`` prints Re{Y_N} at 1 kHz, held positive by the project row
       ``inductor_sign``. ``stab_loop`` and ``function`` rows.
   * - F3
     - The first values gave Q = 0.684 and f0 = 9.72 kHz at the nominal code,
       because the multiplier's high-frequency conductance adds a series loss.
     - serious
     - Cf = 200 pF, gm2 = 53 uS, alpha about 31, Ra = R_deg = 563 kOhm.
     - ``trim`` rows ``f0`` and ``q`` at every corner.
   * - F4
     - N carries (1 - H) IN, up to 1.27 IN near 13 kHz, which overdrives the
       N-side inputs and the x1b and z2 outputs at 1.3 Vpp.
     - moderate
     - x1a, x1b and z2 biased for 45 uA, N-side inputs specified over
       VCM +- 0.65 V, full scale stated as 1.3 Vpp below 5 kHz and 1.0 Vpp
       across the band.
     - ``function`` prints the THD of a 1.0 Vpp 13 kHz sine (project row
       ``function_band_thd``) and the overshoot of a 0.8 Vpp 1 kHz square
       (project row ``function_overshoot``).
   * - F5
     - Separate VCM copies for the Thevenin return and the p1 reference turn
       a load on the VCM pin or supply ripple into an offset at OUT.
     - moderate
     - p1 and n1 regulate to an unloaded replica of the divider's Thevenin
       ratio in the same array. The VCM pin takes gate loads only.
     - ``startup`` prints the OUT offset (project row ``offset``).
   * - F6
     - The body capacitance of R_big, or a capacitor across R_small, lags the
       CDTA1 loop by 15 to 42 deg at its crossover.
     - serious
     - Ru = 10 kOhm at 0.5 um width and no capacitor across R_small.
     - ``stab_mult`` at every corner.
   * - F7
     - The filter loop crossed near 4.3 MHz with 33 deg of phase margin.
     - serious
     - Cf = 200 pF puts the crossover near 1.5 MHz.
     - ``stab_loop`` and ``stab_loop_gm`` at every corner, and the square-wave
       overshoot row.
   * - F8
     - The trim table reached only -19 % to +18 %, short of the corners.
     - serious
     - Table recentred on the spread.
     - ``trim`` at the corners. R1 below replaced the table again.
   * - F9
     - A 15 uA p1 bias for a 4 MHz crossover cost 64.5 dB of dynamic range.
     - serious
     - With the 1.5 MHz crossover p1 runs at about 5 uA and n1 at 1 uA.
     - ``dr`` at every corner.
   * - F10
     - Tap switches at nodes that follow N are off at slow or add a
       signal-dependent resistance to R_deg alone.
     - moderate
     - Every tap switch sits at a virtual ground held at VCM.
     - ``trim`` prints Q at every code (project row ``q_each_code``), and
       ``thd`` at slow.
   * - R1
     - With F = 0.822 x 1.0545^code the top code gives F = 1.192, so a part at the
       -20 % crossing trims only to 9.53 kHz, under the 9.6 kHz limit, while
       every signed-off corner passes.
     - serious
     - F = 0.81 x 1.06^code. Code 4 stays nominal (F = 1.023), the -20 % crossing
       reaches 9.74 kHz, the +22 % crossing 9.88 kHz, and half a step is 3 %.
     - ``trim`` at the corners, and the crossing runs in ``doc/crossings.md``: the worst
       crossing (fast MOS with slow passives, 85 C) trims to 9.68 kHz.
   * - R2
     - A 100 kOhm load from OUT to the VCM pin puts 11 % to 33 % of the OUT
       signal on VCM, because the pin is an unbuffered divider. Both the DDA and
       the V-I stage refer to VCM, so f0 and Q rise by 6 % to 22 % and trim
       cannot correct Q.
     - serious
     - The OUT load is specified as 100 kOhm to VSS, and every whole-filter
       testbench returns it there. A trim run at typical with the load returned to the
       VCM pin gave f0 = 10.58 kHz at code 4 (10.14 kHz with the load to VSS) and
       Q = 0.58, under the 0.639 limit, so the case holds, though Q fell rather than rose.
     - Every whole-filter testbench (``function``, ``trim``, ``cmul``, ``thd``,
       ``dr``, ``stopband``, ``startup``, ``stab_loop``).
   * - S1
     - Broken at the DDA's N gate, the filter loop still holds the path through Cf and the
       source impedance at IN, whose gain exceeds one above 1 MHz, so the return ratio
       has a right-half-plane pole and its phase margin reads 14 deg on a loop that does
       not ring.
     - moderate
     - The loop is broken where OUT drives the multiplier, with double injection.
     - ``stab_loop`` and ``stab_loop_gm`` at every corner, and the square-wave overshoot row.
   * - S2
     - gm2 came out at 56 uS and the multiplier's loss took more Q than planned, so f0 was
       6 % high at code 4 and the fast corner could not be trimmed under 10.4 kHz. Q was
       0.687.
     - serious
     - Ca = 21.4 pF and the strings' nominal resistance 584 kOhm at F = 1.
     - ``trim`` rows ``f0``, ``q`` and ``q_each_code`` at every corner.
   * - S3
     - f_U reached 413 kHz at fast, so the filter loop crossed at 2.4 MHz with 8.7 dB of gain
       margin.
     - serious
     - Larger C_z, f_U about 300 kHz.
     - ``stab_mult``, ``stab_loop_gm`` and ``cmul_phase`` at every corner.
   * - S4
     - The first cut gave 456 to 474 uVrms of output noise against the planned 100 uVrms, and
       62.0 dB of dynamic range at slow. The plan counted the p1 bias sources but not the
       replica that biases the class-A sinks (its noise reaches x1b 15 times), nor the short
       mirrors of CDTA2 whose noise alpha multiplies.
     - serious
     - Long replica, sink, tail and fold devices and larger p1 and z units in CDTA1; long
       sources, sinks and mirrors with their own bias line in CDTA2.
     - ``dr`` at every corner, and ``offset``, which the same p1 balance sets.

Bias and references
-------------------

Tried as a new user would, the first filter broke in three ways that matching and the bias lines
decided. The rows B1 to B3 are those cases, B4 to B8 the limits of the obvious fixes, and each
has a note in ``doc/notes/``. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - IREF at 12 uA instead of 10 uA latches the filter at slow (OUT - IN = 522 mV, N at
       0.48 V): the z source and its cascode line fall into triode and the p1 balance moves by
       0.3 uA.
     - serious
     - z source W/L 4, NMOS units of the p1 family 12 um by 12 um, so both stay saturated.
     - Project rows ``iref_range_offset`` and ``iref_range_startup`` (startup at 8 and 12 uA,
       every corner).
   * - B2
     - Offset under mismatch: sigma 35 to 38 mV against the 12 mV budget, while the nominal
       row read 5 mV.
     - serious
     - One mirror family for every current at p1 and z, wide rppd degeneration, larger output
       replica, degenerated p2 copy chain in cdta2, wide divider and DDA load resistors. Sigma
       is now 12.6 to 15 mV, short of the budget after three recorded attempts.
     - Project row ``offset`` (30 samples, 3 sigma, every corner), in ``signoff/pending``;
       ``offset_nominal``.
   * - B3
     - Supply rejection 14.7 dB at 10 kHz.
     - serious
     - Ca, the VCM filter and C_z split between the rails in the divider's ratio, VDD-side
       rppd bodies at VDD, replica cascode on a VSS-referenced line.
     - Project row ``psrr`` (at least 40 dB from 100 Hz to 20 kHz, every corner).
   * - B4
     - A slow servo on x1a needs a corner under about 20 Hz for 6 deg at 200 Hz, so it pulls
       in a power-up offset only after 15 to 30 ms, against the 500 us start-up row.
     - serious
     - No servo. The balance is held by matching, so nothing slow is left at power-up.
     - ``startup`` and ``settled`` at every corner.
   * - B5
     - The start-up figure only compared OUT with its value at 1 ms, so a slow tail could pass.
     - moderate
     - The testbench prints OUT's drift over the last 0.2 ms. A 5 ms run at slow outside CI
       read the same OUT to the microvolt.
     - Project row ``settled``; the long run in ``doc/crossings.md``.
   * - B6
     - Ca to VSS while the gyrator follows VCM: about 11 uA/V into N at 10 kHz.
     - serious
     - One Ca plate to VDD and two to VSS.
     - ``psrr``.
   * - B7
     - OUT follows the filtered VCM while p1 follows the unfiltered VREF replica: about
       1.8 uA/V at x1b.
     - serious
     - VCM's filter is 5 pF to VDD and 10 pF to VSS, so VCM is VDD/3 at every frequency.
     - ``psrr``.
   * - B8
     - Redrawn sheets with labels on supplies, bias lines and ports alone would rename z, zg,
       sp and sn, which testbenches and a ``.nodeset`` name.
     - moderate
     - Every net keeps its name (internal nets on ``lab_wire`` labels). Each redrawn sheet was
       netlisted and its sorted device lines compared with the earlier netlist by exact net
       name.
     - ``stab_mult``, ``stab_input`` and every row.

The change was reviewed once more by one reviewer with only the specification, the plan and the
change, by hand calculation. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The offset row is judged on mean and 3 sigma together, and 30 samples carry about 13 %
       error in sigma, so a sigma near 12 mV does not pass.
     - serious
     - The nominal offset was brought to within a few millivolts (third attempt). Sigma still
       misses, so the row stays pending.
     - ``offset``, ``offset_nominal``.
   * - V2
     - At 12 uA of reference the mismatch terms grow, and no row combines the two.
     - serious
     - None yet. The offset row already misses at 10 uA, so a combined row would only repeat
       that. The nominal offset at 8 and 12 uA is within 5 mV.
     - ``iref_range_offset``.
   * - V3
     - The review's hand budget puts the transistors, the p1 regulation pair and the
       Thevenin-against-replica difference ahead of the resistors.
     - moderate
     - Checked by simulation group by group (``doc/notes/cdta1-offset-matching.md``). The
       regulation pair gives 3.5 mV and the divider 2.3 mV; the p1 family is 6.9 mV.
     - The same partitioned runs.
   * - V4
     - A capacitive load on the VCM pin changes the split's ratio and the rejection.
     - moderate
     - The psrr testbench loads the pin with 1 pF, and the README limits the pin to gate loads
       of 1 pF. A run with 2 pF gave 40.2 dB at slow.
     - ``psrr``.
   * - V5
     - Wiring capacitance from p1 or z to a rail in the drawn core reaches x1b 100 times.
     - moderate
     - Left to the core's layout: keep p1 and z short and over their own shield.
     - ``psrr`` on the extracted core.
   * - V6
     - k now ratios 2 um units against 0.5 um units, so an error in the width offset moves k.
     - minor
     - The 12 nm offset was fitted to the model at three widths and three corners
       (``doc/notes/rppd-width-offset.md``). The layout may still build the wide units from
       0.5 um units.
     - ``cmul`` at every corner and on the extracted core.
   * - V7
     - Against VSS, OUT now carries a third of the supply ripple at every frequency.
     - minor
     - None: OUT is specified against VCM, and the next stage must reference VCM.
     - Stated in the README.

Layout of the core
------------------

The drawn core (``layout/mcore.py``) changed no block of the plan, so it had no review of its
own. The cases below came up while drawing it and running the filter on its extraction, and
each has a note in ``doc/notes/`` where it was a failure. The figures are from ``signoff sim``
runs on the extracted core at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Magic extracts every rppd body as a net that joins no device. With 450 of them the
       operating point of one testbench took 7 min 22 s, which no CI budget holds.
     - serious
     - ``rshunt=1e12`` in the spice options of both configurations (9 s); the cmul figures
       moved by under 0.01 percentage points. 1e13 was as fast but stopped one start-up run
       at a crossing.
     - Every run on the extracted core, and the CI wall time.
   * - L2
     - Serial rppd segments each add a head, and uneven heads across the p1 family and the
       fold sources moved the offset by up to 12 mV.
     - serious
     - Segments shortened by their extra heads; the extracted offset is within 1 mV of the
       schematic's at tt, slow and fast.
     - ``offset_nominal``, ``offset``, ``iref_range_offset``.
   * - L3
     - The tall fingers of MP2 reached 20.07 um from a substrate tie. The kit's deck passed,
       and only the Euclidean measure that the rule states caught it.
     - moderate
     - VSS track and ties above the small NMOS row (farthest N+ point 16.2 um).
     - ``lu_b`` in ``signoff/mcore.toml``.
   * - L4
     - p1 carries 93 fF of wiring (the plan estimated 50 fF): the P pin sits at cdta1's east
       edge while the MP1 units spread over the whole mirror row.
     - minor
     - None needed: in the CI run the multiplier's phase error at slow reads 4.25 deg (4.20 on
       the schematic) and the input loops keep 56.5 deg at fast.
     - ``cmul_phase``, ``stab_input``.
   * - L5
     - The device arrays of cdta1 have no dummies, so the units at each end of an
       interdigitated row see other neighbours than the inner ones.
     - minor
     - None yet. The offset row on mismatch already misses its budget for area reasons
       (``doc/notes/cdta1-offset-matching.md``); a systematic end effect is not modelled by the
       kit and would show only in silicon.
     - ``offset`` (mismatch only).
   * - L6
     - The wide Thevenin and replica units and the narrow R_big units share one array but not
       one width, so the width offset still enters k (V6).
     - minor
     - The three groups have the same centroid within 2.5 nm, with dummies on every side.
     - ``cmul`` at every corner on the extracted core.

The model
---------

The real-number model (``model/rudbiq.sv``) and its bench change no block of the plan, so they
had no review of their own. The plan's review had one finding on the model, M1 below. The other
rows came up while fitting it, each with a note in ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A third-order term taken from HD3 at 0.8 Vpp alone extrapolates to -58 dB at 2 Vpp,
       while OUT clips near its lower limit, so sweeps and SFDR would come out about 25 dB
       optimistic.
     - serious
     - The rails and knee come from the difference amplifier's DC transfer, and A2, A3, the
       lower rail and the knee are fitted to harmonics 2 to 5 of four transients from 0.3 to
       1.07 times the headroom.
     - ``model_thd_amplitude`` at every corner, ``sfdr_model``.
   * - M2
     - The trim coefficients were set in a block that never ran at time zero, so only G_N held
       N and the step response took milliseconds.
     - serious
     - Coefficients worked out on every step where the code differs from the last one applied.
     - ``model/rudbiq_tb.sv`` (tones at f0 at codes 4 and 0), ``model_f0``.
   * - M3
     - A single lag in the inductor put the stopband 5 dB off at 300 kHz.
     - moderate
     - A pole pair, G_N and C_N fitted from 20 kHz to 1.2 MHz, and G_M2 and TAU_A made exact
       at 10 kHz, which took the f0 difference at code 4 from 0.7 % to 0.05 %.
     - ``model_f0``, the response figure of the datasheet.
   * - M4
     - Harmonic levels do not tell the sign of A2 or A3.
     - minor
     - Signs from the harmonics aligned to the fundamental where the levels leave them open.
     - ``tests/test_model.py``.
   * - M5
     - Under the z2 fault OUT sits 466 mV low at slow, so the model's THD sweep, which began
       at 0.3 times the headroom, never crossed 1 % and the bench stopped before it printed Q.
     - moderate
     - The model's sweep starts at 0.05 times the headroom, and the drives of both the
       transistor transients and the model's sweep are reckoned from OUT's DC level.
     - The ``z2_fingers`` fault at every corner.

Third review: repairs of the filter
-----------------------------------

Two fresh reviewers read the landed filter, one its circuits and benches and one its drawn
core, and ran an operating point, the core's sign-off and KLayout queries. The rows below are
their findings that this stage repaired, in the project's words. Figures name the run that
made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At slow (ss, 3.0 V, -40 C, 10 uA) cdta1's vbpk unit MB13 had 58 mV of Vds against
       180 mV of Vdsat, the p1 and n1 regulation tails MP7 and MN7 187 and 206 mV against
       260 mV, and cdta2's p2 copies MP8 and MP9 537 against 555 mV, though the sheets call
       them saturated.
     - serious
     - A tail bias line vbt from a W/L 20 diode; MB13 short and undegenerated on it; MP7 and
       MN7 on vbt; the n1 mirror and vbnc units shorter; MP8 and MP9 at four times the W/L
       (``doc/notes/cdta1-bias-headroom.md``, ``doc/notes/cdta2-p2-copies-headroom.md``).
       The headroom bench reads 81.6 mV at slow, 171.5 mV at tt and 119.9 mV at fast, and
       53.2 mV at slow with 12 uA (schematic of the core, ``signoff sim ... headroom``).
     - ``headroom`` at every corner, ``headroom_iref`` at 8 and 12 uA.
   * - D2
     - The dynamic-range row takes the 1 %-THD amplitude at 2 kHz, while the datasheet gave
       full scale as 1.3 Vpp below 5 kHz and 1.0 Vpp across the band from the plan; DR and
       THD had not run hot at 3.0 V.
     - moderate
     - The datasheet states the measured full scale and DR at 2 kHz and at 13 kHz; ``dr``
       and ``thd`` ran once at the crossings, slow and hot at 3.0 V among them.
     - ``dr`` in CI, ``dr_13k`` in ``signoff/records/``, ``doc/crossings.md``.
   * - D3
     - ``stab_dda`` loaded the DDA with an ideal 2 kOhm and 10 pF to an ideal VCM, not with
       the core and N behind Cf.
     - moderate
     - The bench breaks the DDA's feedback inside the real filter, with mcore and Cf in
       place.
     - ``stab_dda`` at every corner.
   * - D4
     - Start-up ramped IREF with VDD; a reference arriving late or a slow supply ramp never
       ran, though z has a latched state.
     - serious
     - Start-up variants through ``at``: IREF 200 us after VDD, and a 1 ms VDD ramp.
     - ``startup_order``, ``startup_order_offset``, ``startup_order_settled``.
   * - L1
     - The p1 mirror family's degeneration resistors lay side by side with centroids spread
       over 207 um and RN1 228 um away, so a gradient of 1 %/mm left about 12 mV at OUT.
     - serious
     - The family's resistors redrawn in ``layout/cdta1.py`` as interleaved segments of equal
       length with identical joins, RN1, RN3 and RN4 in the same band, a dummy at each end.
     - The offset rows on the extracted core; the mcore configuration.
   * - L2
     - RT3's halves were joined by 22.6 Ohm of Metal2 and RT4's by 1.2 Ohm, on 3.3 kOhm: a
       0.65 % error, about 7 mV at OUT, which capacitance-only extraction cannot show.
     - moderate
     - RT3 and RT4 joined alike.
     - The offset rows; the drawn core in ``layout/cdta1.py``.

The I/Q pair
------------

The plan of the pair with its calibration was reviewed before any of it was drawn, by one
reviewer with only the specification and the plan. Its four findings were fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ngspice stops at every clock edge, so a calibration clocked at 26 MHz would take 0.4
       to 1 million steps, 29 to 83 minutes a corner, against a 30-minute CI.
     - serious
     - The reference period is 12·m clock cycles with m a register input, and the ngspice
       run clocks tune at 12·f_ref with m = 1. The Icarus testbench covers 26 MHz.
       Even so the first run was far slower than the plan's few minutes (P8 below).
     - The CI wall time stated in the README.
   * - C2
     - With VDD up and DVDD at 0 V both inputs of every up-shifter sit below the hv NMOS
       threshold, so each control line keeps its power-up state: S_sig may be open, the DAC
       at -32 and the code at 0.
     - serious
     - A DVDD-good detector on VDD (``dvddgood``) forces every shifter output to the
       receiving state, and feeds the logic's reset as ``power_ok``.
     - ``supply_order_early``, ``supply_order_late``, ``supply_order_lost`` and their offset
       rows; ``dvdd_good_rise``, ``dvdd_good_fall``, ``shift_receiving``.
   * - C3
     - Channel Q can end 4.9 % low: quantisation, the wave's 5th and 7th harmonics, the
       comparator's delay and 1 deg of I/Q phase mismatch all pull the same way.
     - serious
     - Threshold raised by the harmonic bias (f_ref = 9.76 kHz), compare-path delay under
       100 ns at slow, both channels' tuned f0 judged.
     - ``cal_f0_i``, ``cal_f0_q``, ``cmp_delay``, ``iq_match_phase``.
   * - C4
     - With the clock stopped after done, a later cal edge would never be seen.
     - moderate
     - Only the divider, sequencer and SARs stop after done; the request synchroniser
       stays clocked.
     - cal, done, cal, done in ``logic/tune_tb.sv``.

Building the pair changed the plan in a few places: the logic has two more ports, ``mode``
(the comparator stores INA in the offset loop) and ``power_ok``; the bias block has two more
outputs, IB4 for the offset DAC and IB5 for the comparator; the pair has one VCM pin that both
channels' dividers drive, and one reference input a channel (IREFI, IREFQ); every logic output
is a standard-cell buffer on DVDD; the select lines run in Gray order; and the wave starts half
a step earlier than the plan drew it (``doc/notes/tune-reference-phase.md``). The changed plan
was reviewed by one fresh reviewer with only the specification and the new plan, by hand.
Its findings, and the cases that came up while building the pair:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At slow the DVDD-good detector releases at a DVDD where the up-shifters may not yet
       switch cleanly (0.86 to 0.95 V).
     - moderate
     - None yet; the shifters' own switching point against the detector's release is for
       the corners of the pair.
     - ``dvdd_good_rise`` at every corner; open.
   * - P2
     - Channel Q's f0 error, with channel I's code and the I/Q mismatch added, reaches
       -4.4 % in the worst hand case.
     - serious
     - None yet; judged under mismatch with the corners of the pair.
     - ``cal_f0_q``; open.
   * - P3
     - The f0 SAR's order of trial codes was not tested against a filter whose f0 moves
       with the code.
     - moderate
     - The Icarus testbench runs behavioural channels over an f0 sweep and checks the
       nearest code at every point.
     - ``logic/tune_tb.sv``.
   * - P4
     - A ratio of zero makes 512-cycle phases.
     - minor
     - A cal edge with ratio zero is refused, and ratio is taken at the cal edge.
     - ``logic/tune_tb.sv``.
   * - P5
     - With two select bits switching at once, a skew between them passes through the signal
       input for a moment.
     - moderate
     - Gray order, one bit a step (``doc/notes/calfe-select-order.md`` for the decoder).
     - ``calfe`` bench, each switch's resistance by its code.
   * - P6
     - The DAC and comparator mirrors run in weak inversion, where mismatch is largest.
     - moderate
     - None yet; for the pair under mismatch.
     - ``cal_offset_i``, ``cal_offset_q`` under mismatch; open.
   * - P7
     - The comparator's auto-zero loop may ring or oscillate.
     - moderate
     - Phase margin measured with the loop closed; the isolation stage got its own
       reference (``doc/notes/cmp-vref-oscillation.md``).
     - ``cmp_stab``.
   * - P8
     - With XSPICE devices in a deck ngspice cuts trtol from 7 to 1. The first calibration
       run on the extracted core took 8 min 41 s for 0.3 ms of simulated time, so a whole
       calibration would have taken over an hour a corner, against the plan's few minutes.
     - serious
     - The pair's transient decks set ``xtrtol=7``, the default that every analog bench runs
       with, use KLU (they have no .noise) and a 2 us largest step; the clock is unchanged.
     - The wall time of ``calibrate``, ``supply_late`` and ``supply_lost``.
   * - P9
     - The plan took the ladder and switches as harmless because at f0 the input admittance
       is real. Above the band the channel's input shows a negative conductance, and both
       channels on the 13 kOhm middle tap oscillated at 7.4 MHz in the offset loop.
     - serious
     - 10 pF of MIM on each tap (``doc/notes/ladder-tap-oscillation.md``).
     - ``calibrate``; a two-channel transient on the middle tap at tt, slow and fast.
   * - P10
     - At slow the whole pair stops with "timestep too small" 2 us into the calibrate bench's
       10 us supply ramp, and a 50 us ramp stops too, so the pair's rows at slow have no
       figure.
     - serious
     - None yet. A start from the operating point with RST_N low passes 80 us at tt, slow
       and fast. After the node renaming of P11 the clean-clone CI run got through the
       ramp at slow and calibrated there, but stopped at 558 us at tt and 1.02 ms at fast.
     - ``cal_f0_i`` and the other calibrate rows, in ``signoff/pending``.
   * - P11
     - Within the pair's tune_cells a digital node named en was also the port EN, because
       ngspice folds case, so the enable line sat at 2.3 V and 20 mA flowed into DVDD.
     - moderate
     - Node renamed (``doc/notes/tune-enable-node-name.md``); a comment quoting the old name
       then stopped the deck (``doc/notes/pair-netlist-comment.md``).
     - The DVDD current printed by ``calibrate``.
   * - P12
     - Datasheet rows read as 1.0 Vpp out at 13 kHz, as the trimmed part's noise and DR,
       and as the present circuit's.
     - minor
     - Rows name 1.0 Vpp in, code 4 and deaef6e's place before the repairs.
     - No run.
