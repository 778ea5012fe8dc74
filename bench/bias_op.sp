* bias sink currents and common-mode references

.include ../circuit/bias.sp

vsup vdd 0 {vdd}
iref 0 ibias 20u

* sinks held across the range that the diode loads present
vibo0 ibo0 0 0.30
vibo1 ibo1 0 0.36
vibo2 ibo2 0 0.42
vibo3 ibo3 0 0.48
vibo4 ibo4 0 0.54
vibo5 ibo5 0 0.60

xdut ibias vcm3 vcm6 vbl ibo0 ibo1 ibo2 ibo3 ibo4 ibo5 vdd 0 bias

.control
op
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
let ibias_total_ma = idd_ma-(i(vibo0)+i(vibo1)+i(vibo2)+i(vibo3)+i(vibo4)+i(vibo5))*1e3
let id_ref_ua = @n.xdut.xgmref.nsg13_lv_nmos[ids]*1e6
let gm_ref_ms = @n.xdut.xgmref.nsg13_lv_nmos[gm]*1e3
let vbl = v(vbl)
print id_ref_ua gm_ref_ms vbl
print ibo0_ua ibo1_ua ibo2_ua ibo3_ua ibo4_ua ibo5_ua
print vcm3 vcm6 vcm3_error_mv vcm6_error_mv idd_ma ibias_total_ma

* one sink from 0.3 v to 1.1 v
dc vibo0 0.3 1.1 0.8
let ibo0_low_ua = -i(vibo0)[0]*1e6
let ibo0_high_ua = -i(vibo0)[1]*1e6
print ibo0_low_ua ibo0_high_ua
.endc

.end
