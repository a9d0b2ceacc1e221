RUDBIQ calibration front end: input switch, ladder switches and offset DAC

.param a_frac=0.07576

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm cm 0 {vdd/3}

* code sweep in the receiving state, N held at VCM through an ammeter
* the unused bias outputs return to VCM's source, as they would into their blocks
xbias iref vcm cm cm cm vdd 0 ib4 cm bias
Vib ib4 ib_dac 0
Vidd vdd vdd_dac 0
Vnofs n_src cm 0
Vn n_src n 0
xdac inx ina n lad_p lad_0 lad_n 0 0 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ib_dac vdd_dac 0 calfe

* OFS5..OFS0 count up, 4 us a code
Vc0 c0 0 dc 0 pulse(0 {vdd} 4u 5n 5n 3.995u 8u)
Vc1 c1 0 dc 0 pulse(0 {vdd} 8u 5n 5n 7.995u 16u)
Vc2 c2 0 dc 0 pulse(0 {vdd} 16u 5n 5n 15.995u 32u)
Vc3 c3 0 dc 0 pulse(0 {vdd} 32u 5n 5n 31.995u 64u)
Vc4 c4 0 dc 0 pulse(0 {vdd} 64u 5n 5n 63.995u 128u)
Vc5 c5 0 dc 0 pulse(0 {vdd} 128u 5n 5n 127.995u 256u)
Rc0 c0 ofs0 1k
Rc1 c1 ofs1 1k
Rc2 c2 ofs2 1k
Rc3 c3 ofs3 1k
Rc4 c4 ofs4 1k
Rc5 c5 ofs5 1k

* S_sig with 10 mV across, INX swept over VCM +-0.65 V
Vsw inx cm dc 0 ac 1
Voff10 drop 0 -10m
Eina ina_hold drop inx 0 1
Vina ina ina_hold 0

* the ladder switches, one select code each (Gray order: 01 LADP, 11 LAD0, 10 LADN),
* taps at their nominal levels
Etp lad_p 0 vdd 0 {1/3 + a_frac}
Et0 lad_0 0 vdd 0 {1/3}
Etn lad_n 0 vdd 0 {1/3 - a_frac}
Elp inp_hold drop lad_p 0 1
El0 in0_hold drop lad_0 0 1
Eln inn_hold drop lad_n 0 1
Vlp inp inp_hold 0
Vl0 in0 in0_hold 0
Vln inn inn_hold 0
xlp cm inp cm lad_p lad_0 lad_n vdd 0 0 0 0 0 0 0 0 vdd 0 calfe
xl0 cm in0 cm lad_p lad_0 lad_n vdd vdd 0 0 0 0 0 0 0 vdd 0 calfe
xln cm inn cm lad_p lad_0 lad_n 0 vdd 0 0 0 0 0 0 0 vdd 0 calfe

* DAC current noise into N read as OUT noise, N to OUT as 19 kOhm
Hout n_out 0 Vn 19k

* the same DAC fed from a noiseless 10 uA, for its own share of the noise
Iown vdd ib_own 10u
Vown own_src cm 0
Vnown own_src n_own 0
xown cm ina_own n_own lad_p lad_0 lad_n 0 0 own0 own1 own2 own3 own4 own5 ib_own vdd 0 calfe
Vo0 own0 0 0
Vo1 own1 0 0
Vo2 own2 0 0
Vo3 own3 0 0
Vo4 own4 0 0
Vo5 own5 0 0
Hown n_out_own 0 Vnown 19k

* With the default charge tolerance the code sweep stops with "timestep too small" at the
* 7 to 8 step, where four bits switch together.
.options chgtol=1e-16

.control
* output noise, 100 Hz to 20 kHz, at both full-scale codes
op
let level = v(vdd)
set level = "$&level"
foreach code 31 -32
  if $code = 31
    foreach bit 0 1 2 3 4
      alter vc$bit dc=$level
      alter vo$bit dc=$level
    end
    alter vc5 dc=0
    alter vo5 dc=0
  else
    foreach bit 0 1 2 3 4
      alter vc$bit dc=0
      alter vo$bit dc=0
    end
    alter vc5 dc=$level
    alter vo5 dc=$level
  end
  noise v(n_out) vsw dec 20 100 20k
  let noise_uvrms = onoise_total*1e6
  set noise_uvrms = "$&noise_uvrms"
  noise v(n_out_own) vsw dec 20 100 20k
  let own_uvrms = onoise_total*1e6
  if $code = 31
    echo "noise_pos_uvrms = $noise_uvrms"
    echo "noise_own_pos_uvrms = $&own_uvrms"
  else
    echo "noise_neg_uvrms = $noise_uvrms"
    echo "noise_own_neg_uvrms = $&own_uvrms"
  end
end
alter vc5 dc=0
alter vo5 dc=0

save i(vn) i(vidd) i(vib) i(vina) i(vlp) i(vl0) i(vln)

* on-resistance of S_sig and of the ladder switches
dc vsw -0.65 0.65 0.01
let ron = 0.01/i(vina)
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let rlad_p = 0.01/i(vlp)
let rlad_0 = 0.01/i(vl0)
let rlad_n = 0.01/i(vln)
let ron_ladp_ohm = rlad_p[0]
let ron_lad0_ohm = rlad_0[0]
let ron_ladn_ohm = rlad_n[0]
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_ladp_ohm = $&ron_ladp_ohm"
echo "ron_lad0_ohm = $&ron_lad0_ohm"
echo "ron_ladn_ohm = $&ron_ladn_ohm"

* code sweep with N at VCM, VCM - 0.65 V and VCM + 0.65 V
set dnl_worst = 1
set dnl_most = -1
foreach shift 0 -0.65 0.65
  alter vnofs dc=$shift
  tran 0.1u 256u 0 0.2u
  linearize i(vn) i(vidd) i(vib)
  * current into N at each unsigned code u, read 3.2 us into its step
  let unsigned = vector(64)
  let u = 0
  while u < 64
    let unsigned[u] = -i(vn)[40*u + 32]
    let u = u + 1
  end
  * reorder to signed codes -32..31
  let signed = vector(64)
  let j = 0
  while j < 32
    let signed[j] = unsigned[j + 32]
    let signed[j + 32] = unsigned[j]
    let j = j + 1
  end
  let lsb = (signed[63] - signed[0])/63
  let step = signed[1,63] - signed[0,62]
  let dnl = step/lsb - 1
  let dnl_low = vecmin(dnl)
  let dnl_high = vecmax(dnl)
  if dnl_low < $dnl_worst
    set dnl_worst = "$&dnl_low"
  end
  if dnl_high > $dnl_most
    set dnl_most = "$&dnl_high"
  end
  let full_pos = signed[63]
  let full_neg = -signed[0]
  if $shift = 0
    let lsb_na = lsb*1e9
    let dac_full_pos_ua = full_pos*1e6
    let dac_full_neg_ua = full_neg*1e6
    let dnl_vcm_lsb = dnl_low
    let i_zero_na = unsigned[0]*1e9
    let idd_ua = (i(vidd)[32] + i(vib)[32])*1e6
    echo "lsb_na = $&lsb_na"
    echo "dac_full_pos_ua = $&dac_full_pos_ua"
    echo "dac_full_neg_ua = $&dac_full_neg_ua"
    echo "dnl_vcm_lsb = $&dnl_vcm_lsb"
    echo "i_zero_na = $&i_zero_na"
    echo "idd_ua = $&idd_ua"
    set pos_mid = "$&full_pos"
    set neg_mid = "$&full_neg"
  end
  if $shift = -0.65
    set pos_low = "$&full_pos"
    set neg_low = "$&full_neg"
  end
  if $shift = 0.65
    set pos_high = "$&full_pos"
    set neg_high = "$&full_neg"
  end
end
echo "dnl_worst_lsb = $dnl_worst"
echo "dnl_max_lsb = $dnl_most"

* full-scale error at the ends of the N swing, the larger of the two signs
let err_pos_low = 100*($pos_low/$pos_mid - 1)
let err_neg_low = 100*($neg_low/$neg_mid - 1)
let err_pos_high = 100*($pos_high/$pos_mid - 1)
let err_neg_high = 100*($neg_high/$neg_mid - 1)
let compliance_low_pct = err_pos_low
if abs(err_neg_low) > abs(err_pos_low)
  let compliance_low_pct = err_neg_low
end
let compliance_high_pct = err_pos_high
if abs(err_neg_high) > abs(err_pos_high)
  let compliance_high_pct = err_neg_high
end
echo "compliance_low_pct = $&compliance_low_pct"
echo "compliance_high_pct = $&compliance_high_pct"
.endc
.end
