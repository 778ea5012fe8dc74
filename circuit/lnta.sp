.subckt lnta_unit RFIN OUTT OUTN VB VBL VDD VSS

* common-gate device and its load
* The load is diode-connected at dc through xloadbias and held by xloaddecap at rf, so the drain
* settles at about 0.29 v without a common-mode loop while the load stays a current source at flo.
xcg d VB RFIN VSS sg13_lv_nmos w=32u l=0.13u ng=10 $ 2.8 ms at 183 ua, a seventh of the 50 ohm match
xload d pg ps VDD sg13_lv_pmos w=80u l=0.13u ng=16 $ wide for a low vsg, leaves headroom to xdegen
xdegen VDD ps VSS rppd w=1u l=7.9u $ 2.1 kohm keeps the load noise near a fifth of the cg device's
xloadbias d pg VSS rppd w=0.5u l=96u $ 50 kohm, little noise current into the drain
xloaddecap pg VDD cap_cmim w=26u l=26u $ 1 pf filters the xloadbias noise at flo
xgatedecap VB VSS cap_cmim w=36.5u l=36.5u $ 2 pf rf ground at the cg gate

* noise-cancelling inverter
* The pmos copies the constant-gm reference current and the nmos takes it at the reference
* device's current density, so the inverter gm follows 1/xgmres and the gain follows rf/xgmres.
* The two gates are coupled apart because the nmos biases itself and the pmos gate comes from VBL.
xinvcapn RFIN gn cap_cmim w=36.5u l=36.5u $ 2 pf, about 25 times the nmos gate
xinvn o gn VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 $ six xgmref fingers, 3.0 ms at 208 ua
xinvfb o gn VSS rppd w=0.5u l=96u $ 50 kohm self-bias, little noise into the gate
xinvcapp RFIN gp cap_cmim w=26u l=26u $ 1 pf, about 25 times the pmos gate
xinvp o gp VDD VDD sg13_lv_pmos w=18u l=0.3u ng=6 $ six xgmtop fingers, adds 1.3 ms
xinvbias VBL gp VSS rppd w=0.5u l=96u $ 50 kohm, little noise into the gate

* output coupling
xcapt d OUTT cap_cmim w=36.5u l=36.5u $ 2 pf, small against the drain node impedance
xcapn o OUTN cap_cmim w=36.5u l=36.5u $ 2 pf, small against the inverter output resistance

.ends lnta_unit


.subckt lnta RFIN AP AN BP BN CP CN VBL VDD VSS

* unit slices, 2:3:2
xa1 RFIN AP AN vb VBL VDD VSS lnta_unit
xa2 RFIN AP AN vb VBL VDD VSS lnta_unit
xb1 RFIN BP BN vb VBL VDD VSS lnta_unit
xb2 RFIN BP BN vb VBL VDD VSS lnta_unit
xb3 RFIN BP BN vb VBL VDD VSS lnta_unit
xc1 RFIN CP CN vb VBL VDD VSS lnta_unit
xc2 RFIN CP CN vb VBL VDD VSS lnta_unit

* common-gate gate bias
* The replica drain sits at vgs (0.51 v) against 0.3 v on the cg drains, so xrepn is sized by
* simulation rather than as a fraction of the cg device.
xmirp vb VBL VDD VDD sg13_lv_pmos w=3u l=0.3u $ copy of xgmtop, 35 ua
xrepn vb vb VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=1 $ 183 ua a cg device at tt

* estimated wire loads
xwirerf RFIN VSS cparasitic c=100f $ pad to seven slices
xwireap AP VSS cparasitic c=50f $ route to the switch array
xwirean AN VSS cparasitic c=50f
xwirebp BP VSS cparasitic c=50f
xwirebn BN VSS cparasitic c=50f
xwirecp CP VSS cparasitic c=50f
xwirecn CN VSS cparasitic c=50f

.ends lnta
