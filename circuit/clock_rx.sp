.subckt clock_rx CLKP CLKN CKP CKN VDD VSS

* termination and coupling
xterm CLKP CLKN VSS rppd w=4u l=1.3u b=0  $ 100 ohm differential
xcoupp CLKP xp cap_cmim w=20u l=20u  $ 0.6 pF, ten times the pair input
xcoupn CLKN xn cap_cmim w=20u l=20u  $ same as the other side

* bias reference
* the gain stages have no tail, so their gates sit at the vgs of this diode. the stage
* currents then follow (vdd - vgs)/rref, and every load drop follows a resistor ratio.
xref VDD vb VSS rppd w=0.5u l=18u b=0  $ 9.3 kohm, about 70 ua at tt
xrefn vb vb VSS VSS sg13_lv_nmos w=2u l=0.13u  $ unit of every gain device
xrefdec vb VSS cap_cmim w=14u l=14u  $ 0.3 pF, keeps the bias quiet

* first stage, pseudo-differential
* without a tail the drains keep their headroom at the ss corners, where a tailed pair
* went into triode before its gain reached two.
xgbp xp vb VSS rppd w=0.5u l=50u b=0  $ 25 kohm, corner far below the clock
xgbn xn vb VSS rppd w=0.5u l=50u b=0  $ same as the other side
xpairp yp xp VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16  $ 16 units, about 0.9 ma at tt
xpairn yn xn VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16  $ same as the other side
xloadp VDD yp VSS rppd w=2u l=6u b=0  $ 800 ohm, drop near 0.7 v at tt
xloadn VDD yn VSS rppd w=2u l=6u b=0  $ same as the other side

* second stage, ac-coupled and pseudo-differential
xcoup2p yp sp cap_cmim w=13u l=13u  $ 0.25 pF, five times the stage input
xcoup2n yn sn cap_cmim w=13u l=13u  $ same as the other side
xgb2p sp vb VSS rppd w=0.5u l=20u b=0  $ 10 kohm, bias settles within a few ns
xgb2n sn vb VSS rppd w=0.5u l=20u b=0  $ same as the other side
xoutp zp sp VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12  $ 12 units, about 0.7 ma at tt
xoutn zn sn VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12  $ same as the other side
xload2p VDD zp VSS rppd w=3u l=9u b=0  $ 800 ohm
xload2n VDD zn VSS rppd w=3u l=9u b=0  $ same as the other side

* coupling into the bus input stage, with duty correction
* a stage without a tail rises slower than it falls, and its mean moves once the clock starts,
* so a bus input biased at a fixed threshold gives a skewed duty cycle until the coupling settles.
* each bus input is instead biased by a small copy of the bus input inverter fed back through
* 6 kohm. the copy's output mean then equals its input mean, which holds the bus duty cycle near
* one half within a few clock periods. the park at the top level outpulls the 6 kohm.
xcoupckp zp CKP cap_cmim w=10u l=10u  $ 0.15 pF, small so that the bias settles fast
xcoupckn zn CKN cap_cmim w=10u l=10u  $ same as the other side
xdutypn dutyp CKP VSS VSS sg13_lv_nmos w=1u l=0.13u  $ bus input inverter at one sixth
xdutypp dutyp CKP VDD VDD sg13_lv_pmos w=2u l=0.13u  $ same ratio as the bus input inverter
xdutynn dutyn CKN VSS VSS sg13_lv_nmos w=1u l=0.13u  $ same as the other side
xdutynp dutyn CKN VDD VDD sg13_lv_pmos w=2u l=0.13u  $ same as the other side
xfbp dutyp CKP VSS rppd w=0.5u l=12u b=0  $ 6 kohm
xfbn dutyn CKN VSS rppd w=0.5u l=12u b=0  $ same as the other side

.ends clock_rx
