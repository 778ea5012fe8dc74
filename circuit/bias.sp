.subckt bias IBIAS VCM3 VCM6 VBL IBO0 IBO1 IBO2 IBO3 IBO4 IBO5 VDD VSS

* reference diode and 20 ua sinks
* Every sink is a copy of the reference device. The long channel holds each sink within -3 % and
* +5 % of 20 ua from 0.3 v to 1.1 v on its drain.
xref IBIAS IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ long channel for output resistance
xsink0 IBO0 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink1 IBO1 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink2 IBO2 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink3 IBO3 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink4 IBO4 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink5 IBO5 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref

* constant-gm reference for the lnta
xgmtop VBL VBL VDD VDD sg13_lv_pmos w=3u l=0.3u $ one xinvp finger
xgmbot gmn VBL VDD VDD sg13_lv_pmos w=3u l=0.3u $ same as xgmtop
xgmref gmn gmn VSS VSS sg13_lv_nmos w=5u l=0.13u $ one xinvn finger
xgmdeg VBL gmn gms VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ four xgmref fingers
xgmres gms VSS VSS rppd w=1u l=7.6u $ 2 kohm, gm of xgmref near 1/xgmres
xgmdecap VBL VDD cap_cmim w=26u l=26u $ 1 pf against rf from the lnta gate resistors

* reference start-up
* The reference also rests with no current at all. xstart pulls VBL down until gmn rises,
* and xstartpd then turns it off.
xstartpu st VSS VDD VDD sg13_lv_pmos w=0.3u l=10u $ under 1 ua
xstartpd st gmn VSS VSS sg13_lv_nmos w=2u l=0.5u $ holds st low once gmn is up
xstart VBL st gmn VSS sg13_lv_nmos w=1u l=0.13u $ off once st is low

* common-mode references from four equal units
xdiv4 VDD vcm9 VSS rppd w=2u l=15.8u $ 2.1 kohm, 0.14 ma through the divider
xdiv3 vcm9 VCM6 VSS rppd w=2u l=15.8u $ same unit as xdiv4
xdiv2 VCM6 VCM3 VSS rppd w=2u l=15.8u $ same unit as xdiv4
xdiv1 VCM3 VSS VSS rppd w=2u l=15.8u $ same unit as xdiv4
xdecap6 VCM6 VSS cap_cmim w=51.6u l=51.6u $ 4 pf, 8 ns with the 2.1 kohm tap
xdecap3 VCM3 VSS cap_cmim w=51.6u l=51.6u $ 4 pf, 6 ns with the 1.6 kohm tap

.ends bias
