.subckt lnta_unit RFIN OUTT OUTN VB VDD VSS

* common-gate device and its load
* The load is diode-connected at dc through xloadbias and held by xloaddecap at rf, so the drain
* settles at about 0.29 v without a common-mode loop while the load stays a current source at flo.
xcg d VB RFIN VSS sg13_lv_nmos w=32u l=0.13u ng=10 $ 2.85 ms at 187 ua, a seventh of the 50 ohm match
xload d pg ps VDD sg13_lv_pmos w=80u l=0.13u ng=16 $ wide for a low vsg, leaves headroom to xdegen
xdegen VDD ps VSS rppd w=1u l=7.9u $ 2.1 kohm keeps the load noise near a fifth of the cg device's
xloadbias d pg VSS rppd w=0.5u l=96u $ 50 kohm, little noise current into the drain
xloaddecap pg VDD cap_cmim w=26u l=26u $ 1 pf filters the xloadbias noise at flo
xgatedecap VB VSS cap_cmim w=36.5u l=36.5u $ 2 pf rf ground at the cg gate

* noise-cancelling inverter
xinvcap RFIN g cap_cmim w=36.5u l=36.5u $ 2 pf, about 25 times the inverter gate
xinvn o g VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 $ most of the 2.86 ms, lower gamma than the pmos
xinvp o g VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3 $ long and narrow, self-bias settles near 0.47 v
xinvfb o g VSS rppd w=0.5u l=96u $ 50 kohm self-bias, little noise into the gate

* output coupling
xcapt d OUTT cap_cmim w=36.5u l=36.5u $ 2 pf, small against the drain node impedance
xcapn o OUTN cap_cmim w=36.5u l=36.5u $ 2 pf, small against the inverter output resistance

.ends lnta_unit


.subckt lnta RFIN AP AN BP BN CP CN IBL VDD VSS

* unit slices, 2:3:2
xa1 RFIN AP AN vb VDD VSS lnta_unit
xa2 RFIN AP AN vb VDD VSS lnta_unit
xb1 RFIN BP BN vb VDD VSS lnta_unit
xb2 RFIN BP BN vb VDD VSS lnta_unit
xb3 RFIN BP BN vb VDD VSS lnta_unit
xc1 RFIN CP CN vb VDD VSS lnta_unit
xc2 RFIN CP CN vb VDD VSS lnta_unit

* common-gate gate bias
* The replica drain sits at vgs (0.51 v) against 0.29 v on the cg drains, so xrepn is narrower
* than one cg finger to give 187 ua per unit.
xrefp IBL IBL VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ takes the 20 ua of ibl
xmirp vb IBL VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ 1:1 copy into the replica
xrepn vb vb VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 $ replica of a cg finger

* estimated wire loads
xwirerf RFIN VSS cparasitic c=100f $ pad to seven slices
xwireap AP VSS cparasitic c=50f $ route to the switch array
xwirean AN VSS cparasitic c=50f
xwirebp BP VSS cparasitic c=50f
xwirebn BN VSS cparasitic c=50f
xwirecp CP VSS cparasitic c=50f
xwirecn CN VSS cparasitic c=50f

.ends lnta
