shift bank: power-up state, DVDD good thresholds, delays and static currents
.include netlist/shift.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* VDD ramps with DVDD at 0, then DVDD ramps up, the inputs toggle, and DVDD ramps down
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 20u 0 70u {dvdd} 200u {dvdd} 250u 0)
Vdbuf dvbuf 0 pwl(0 0 20u 0 70u {dvdd} 200u {dvdd} 250u 0)
Vin din 0 pwl(0 0 90u 0 90.005u {dvdd} 130u {dvdd} 130.005u 0)
Vdec dec 0 pwl(0 0 95u 0 95.005u {vdd} 140u {vdd} 140.005u 0)
Rdeci dec deci 1k
Rdecq dec decq 1k

* standard-cell drivers
xb0 d_trim0 din dvbuf 0 sg13g2_buf_2
xb1 d_trim1 din dvbuf 0 sg13g2_buf_2
xb2 d_trim2 din dvbuf 0 sg13g2_buf_2
xb3 d_seli0 din dvbuf 0 sg13g2_buf_2
xb4 d_seli1 din dvbuf 0 sg13g2_buf_2
xb5 d_selq0 din dvbuf 0 sg13g2_buf_2
xb6 d_selq1 din dvbuf 0 sg13g2_buf_2
xb7 d_ofsi0 din dvbuf 0 sg13g2_buf_2
xb8 d_ofsi1 din dvbuf 0 sg13g2_buf_2
xb9 d_ofsi2 din dvbuf 0 sg13g2_buf_2
xb10 d_ofsi3 din dvbuf 0 sg13g2_buf_2
xb11 d_ofsi4 din dvbuf 0 sg13g2_buf_2
xb12 d_ofsi5 din dvbuf 0 sg13g2_buf_2
xb13 d_ofsq0 din dvbuf 0 sg13g2_buf_2
xb14 d_ofsq1 din dvbuf 0 sg13g2_buf_2
xb15 d_ofsq2 din dvbuf 0 sg13g2_buf_2
xb16 d_ofsq3 din dvbuf 0 sg13g2_buf_2
xb17 d_ofsq4 din dvbuf 0 sg13g2_buf_2
xb18 d_ofsq5 din dvbuf 0 sg13g2_buf_2
xb19 d_en din dvbuf 0 sg13g2_buf_2
xb20 d_mode din dvbuf 0 sg13g2_buf_2
xb21 d_sample din dvbuf 0 sg13g2_buf_2
xb22 d_strobe din dvbuf 0 sg13g2_buf_2

xdut d_trim0 d_trim1 d_trim2 d_seli0 d_seli1 d_selq0 d_selq1 d_ofsi0 d_ofsi1 d_ofsi2
+ d_ofsi3 d_ofsi4 d_ofsi5 d_ofsq0 d_ofsq1 d_ofsq2 d_ofsq3 d_ofsq4 d_ofsq5 d_en d_mode d_sample
+ d_strobe d_deci d_decq d_ok trim0 trim1 trim2 seli0 seli1 selq0 selq1 ofsi0 ofsi1 ofsi2 ofsi3
+ ofsi4 ofsi5 ofsq0 ofsq1 ofsq2 ofsq3 ofsq4 ofsq5 en mode sample strobe deci decq vdd dvdd 0 shift

* 50 fF on every output
C0 trim0 0 50f
C1 trim1 0 50f
C2 trim2 0 50f
C3 seli0 0 50f
C4 seli1 0 50f
C5 selq0 0 50f
C6 selq1 0 50f
C7 ofsi0 0 50f
C8 ofsi1 0 50f
C9 ofsi2 0 50f
C10 ofsi3 0 50f
C11 ofsi4 0 50f
C12 ofsi5 0 50f
C13 ofsq0 0 50f
C14 ofsq1 0 50f
C15 ofsq2 0 50f
C16 ofsq3 0 50f
C17 ofsq4 0 50f
C18 ofsq5 0 50f
C19 en 0 50f
C20 mode 0 50f
C21 sample 0 50f
C22 strobe 0 50f
C23 d_deci 0 50f
C24 d_decq 0 50f
C25 d_ok 0 50f

Ehalf half 0 vdd 0 0.5
Edhalf dhalf 0 dvdd 0 0.5

.control
save all
tran 1n 260u 0 20n

* receiving state with DVDD at 0, and the largest output during the VDD ramp
let receiving_ok = 1
foreach node trim0 trim1 seli0 seli1 selq0 selq1 ofsi0 ofsi1 ofsi2 ofsi3 ofsi4 ofsi5 ofsq0 ofsq1 ofsq2 ofsq3 ofsq4 ofsq5 en mode sample strobe d_deci d_decq d_ok
  meas tran vlow find v($node) at=15u
  if vlow > 0.1
    let receiving_ok = 0
  end
  meas tran vramp max v($node) from=0 to=15u
  if vramp > 0.5
    let receiving_ok = 0
  end
end
meas tran vhigh find v(trim2) at=15u
meas tran vdd15 find v(vdd) at=15u
if vhigh < 0.9*vdd15
  let receiving_ok = 0
end

* DVDD good thresholds
meas tran ok_rise_v find v(dvdd) when v(xdut.ok)=v(half) rise=1 from=20u
meas tran ok_fall_v find v(dvdd) when v(xdut.ok)=v(half) fall=1 from=200u

* delays, standard-cell output to shifter output at half swing
meas tran ta_r when v(d_trim0)=v(dhalf) rise=1 from=85u
meas tran ty_r when v(trim0)=v(half) rise=1 from=85u
meas tran ta_f when v(d_trim0)=v(dhalf) fall=1 from=125u
meas tran ty_f when v(trim0)=v(half) fall=1 from=125u
meas tran tb_r when v(d_trim2)=v(dhalf) rise=1 from=85u
meas tran tz_r when v(trim2)=v(half) rise=1 from=85u
meas tran tb_f when v(d_trim2)=v(dhalf) fall=1 from=125u
meas tran tz_f when v(trim2)=v(half) fall=1 from=125u
let up_delay_ns = 1e9*max(max(ty_r-ta_r, ty_f-ta_f), max(tz_r-tb_r, tz_f-tb_f))
meas tran td_r when v(deci)=v(half) rise=1 from=90u
meas tran te_r when v(d_deci)=v(dhalf) rise=1 from=90u
meas tran td_f when v(deci)=v(half) fall=1 from=135u
meas tran te_f when v(d_deci)=v(dhalf) fall=1 from=135u
let down_delay_ns = 1e9*max(te_r-td_r, te_f-td_f)

* static currents: DVDD at 0, then inputs high, then inputs low
meas tran ivdd_off avg i(vdd) from=14u to=19u
meas tran ivdd_high avg i(vdd) from=120u to=125u
meas tran ivdd_low avg i(vdd) from=180u to=195u
meas tran idv_high avg i(vdvdd) from=120u to=125u
meas tran idv_low avg i(vdvdd) from=180u to=195u
let idd_vdd_ua = -1e6*min(min(ivdd_off, ivdd_high), ivdd_low)
let idd_dvdd_ua = -1e6*min(idv_high, idv_low)

echo "receiving_ok = $&receiving_ok"
echo "ok_rise_v = $&ok_rise_v"
echo "ok_fall_v = $&ok_fall_v"
echo "up_delay_ns = $&up_delay_ns"
echo "down_delay_ns = $&down_delay_ns"
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_dvdd_ua = $&idd_dvdd_ua"
.endc
.end
