.subckt clock_rx CLKP CLKN CKP CKN VDD VSS

* termination and coupling
xterm CLKP CLKN VSS rppd w=4u l=1.3u b=0  $ 100 ohm differential
xcoupp CLKP xp cap_cmim w=12u l=12u  $ 0.22 pF, ten times the pair input
xcoupn CLKN xn cap_cmim w=12u l=12u  $ same as the other side

* input pair bias, 0.85 of the supply
* the pair gates sit high because the ss corner leaves an inverter at its trip point
* with too little overdrive to gain at 3.5 GHz.
xbiasa VDD vb VSS rppd w=0.5u l=20u b=0  $ 10 kohm, top of the divider
xbiasb vb VSS VSS rppd w=0.5u l=110u b=0  $ 57 kohm, sets 0.85 of the supply
xgbp xp vb VSS rppd w=0.5u l=50u b=0  $ 25 kohm, corner far below the clock with the coupling
xgbn xn vb VSS rppd w=0.5u l=50u b=0  $ same as the other side

* resistively loaded input pair
xpairp yp xp tail VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ wide for gm at the 1 mA tail
xpairn yn xn tail VSS sg13_lv_nmos w=8u l=0.13u ng=4  $ same as the other side
xtail tail VSS VSS rppd w=2u l=2u b=0  $ about 1 mA from the pair sources
xloadp VDD yp VSS rppd w=2u l=9u b=0  $ 1.2 kohm, about 0.5 V swing per side at ss_hot
xloadn VDD yn VSS rppd w=2u l=9u b=0  $ same as the other side

* second stage, ac-coupled and self-biased
xcoup2p yp sp cap_cmim w=8u l=8u  $ 0.1 pF, three times the stage input
xcoup2n yn sn cap_cmim w=8u l=8u  $ same as the other side
xfb2p sp zp VSS rppd w=0.5u l=25u b=0  $ 12.5 kohm, bias settles within a few ns
xfb2n sn zn VSS rppd w=0.5u l=25u b=0  $ same as the other side
xsecpn zp sp VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ gain to spare at 3.47 GHz at ss, cold, low-resistance rppd
xsecpp zp sp VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2  $ twice the nmos, trip near mid-supply
xsecnn zn sn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ same as the other side
xsecnp zn sn VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2  $ same as the other side

* third stage, ac-coupled and self-biased
xcoup3p zp tp cap_cmim w=8u l=8u  $ 0.1 pF, three times the stage input
xcoup3n zn tn cap_cmim w=8u l=8u  $ same as the other side
xfb3p tp CKP VSS rppd w=0.5u l=25u b=0  $ 12.5 kohm, as in the second stage
xfb3n tn CKN VSS rppd w=0.5u l=25u b=0  $ same as the other side
xthipn CKP tp VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2  $ fanout of about one into the fourth stage
xthipp CKP tp VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2  $ twice the nmos
xthinn CKN tn VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2  $ same as the other side
xthinp CKN tn VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2  $ same as the other side

.ends clock_rx
