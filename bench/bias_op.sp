* bias sink currents and common-mode references

.include ../circuit/bias.sp

vsup vdd 0 {vdd}
iref 0 ibias 20u

* sinks held across the range that the diode loads present
vibl ibl 0 0.6
vibo0 ibo0 0 0.30
vibo1 ibo1 0 0.36
vibo2 ibo2 0 0.42
vibo3 ibo3 0 0.48
vibo4 ibo4 0 0.54
vibo5 ibo5 0 0.60

xdut ibias vcm3 vcm6 ibl ibo0 ibo1 ibo2 ibo3 ibo4 ibo5 vdd 0 bias

.control
op
let ibl_ua = -i(vibl)*1e6
let ibo0_ua = -i(vibo0)*1e6
let ibo1_ua = -i(vibo1)*1e6
let ibo2_ua = -i(vibo2)*1e6
let ibo3_ua = -i(vibo3)*1e6
let ibo4_ua = -i(vibo4)*1e6
let ibo5_ua = -i(vibo5)*1e6
let vcm3 = v(vcm3)
let vcm6 = v(vcm6)
let vcm3_error_mv = (v(vcm3)-v(vdd)/4)*1e3
let vcm6_error_mv = (v(vcm6)-v(vdd)/2)*1e3
let idd_ma = -i(vsup)*1e3
let ibias_total_ma = idd_ma-(i(vibl)+i(vibo0)+i(vibo1)+i(vibo2)+i(vibo3)+i(vibo4)+i(vibo5))*1e3
print ibl_ua ibo0_ua ibo1_ua ibo2_ua ibo3_ua ibo4_ua ibo5_ua
print vcm3 vcm6 vcm3_error_mv vcm6_error_mv idd_ma ibias_total_ma

* one sink from 0.3 v to 1.1 v
dc vibl 0.3 1.1 0.8
let ibl_low_ua = -i(vibl)[0]*1e6
let ibl_high_ua = -i(vibl)[1]*1e6
print ibl_low_ua ibl_high_ua
.endc

.end
