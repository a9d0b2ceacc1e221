cdta2 input admittance at N, trim code 4
.include netlist/rudbiq.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
I1 vdd ib 10u
Vcm vcm_src 0 {vdd/3}
Rcm vcm_src vcm 10k
Vn n 0 dc {vdd/3} ac 1

Xcdta n x n2 rdt rdv vcm ib vdd 0 cdta2
Xtrim x n2 rdt rdv 0 0 vdd vdd 0 trim
Xca x vdd 0 ca

.control
ac dec 10 10 1e5
let yn = -i(vn)/v(n)
let yn_re = real(yn)
let yn_im = imag(yn)
let yn_mag = mag(yn)
meas ac re_1k find yn_re at=1e3
meas ac im_1k find yn_im at=1e3
meas ac mag_10 find yn_mag at=10
let re_yn_1k_us = re_1k*1e6
let gm2_us = mag_10*1e6
* series inductance from Im{1/Y}
let l_h = (-im_1k/(re_1k^2 + im_1k^2))/(2*pi*1e3)
echo "re_yn_1k_us = $&re_yn_1k_us"
echo "gm2_us = $&gm2_us"
echo "l_h = $&l_h"
.endc
.end
