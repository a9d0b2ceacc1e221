RUDBIQ I/Q pair, gain and phase match of the two channels at one code
.include netlist/rudbiq.spice

Vdd vdd 0 {vdd}
Irefi vdd irefi 10u
Irefq vdd irefq 10u
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* preceding stage, a buffer of the VCM pin, one AC source into both channels
Ebuf src 0 vcm 0 1
Vac src ac dc 0 ac 1
Rsi ac ini 1k
Rsq ac inq 1k

* both channels as in the pair, at the receiving state, with the ladder and comparators off
xi ini outi vcm irefi trim0 trim1 trim2 vdd 0 ni ni outi ladp lad0 ladn 0 0 0 0 0 0 0 0
+ inai ibcmpi rudbiq_core
xq inq outq vcm irefq trim0 trim1 trim2 vdd 0 nq nq outq ladp lad0 ladn 0 0 0 0 0 0 0 0
+ inaq ibcmpq rudbiq_core
xladder ladp lad0 ladn 0 vdd 0 ladder
xcmpi outi inai 0 0 0 0 deci ibcmpi vdd 0 cmp
xcmpq outq inaq 0 0 0 0 decq ibcmpq vdd 0 cmp
Cli outi 0 5p
Rli outi 0 100k
Clq outq 0 5p
Rlq outq 0 100k

.control
save ini inq outi outq
ac dec 50 100 10k
let ratio = (v(outi) / v(ini)) / (v(outq) / v(inq))
let gain = db(ratio)
let phase = 180 / pi * cph(ratio)

* the signed difference where it is largest, so that 3 sigma is taken about the mean
meas ac gain_max max gain
meas ac gain_min min gain
meas ac phase_max max phase
meas ac phase_min min phase
if abs(gain_max) > abs(gain_min)
  let gain_db = gain_max
else
  let gain_db = gain_min
end
if abs(phase_max) > abs(phase_min)
  let phase_deg = phase_max
else
  let phase_deg = phase_min
end
echo "gain_db = $&gain_db"
echo "phase_deg = $&phase_deg"
.endc
.end
