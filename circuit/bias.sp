.subckt bias IBIAS VCM3 VCM6 IBL IBO0 IBO1 IBO2 IBO3 IBO4 IBO5 VDD VSS

* reference diode and 20 ua sinks
* Every sink is a copy of the reference device. The long channel holds each sink within -3 % and
* +5 % of 20 ua from 0.3 v to 1.1 v on its drain.
xref IBIAS IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ long channel for output resistance
xsinkl IBL IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink0 IBO0 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink1 IBO1 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink2 IBO2 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink3 IBO3 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink4 IBO4 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref
xsink5 IBO5 IBIAS VSS VSS sg13_lv_nmos w=20u l=20u ng=2 $ 1:1 with xref

* common-mode references from four equal units
xdiv4 VDD vcm9 VSS rppd w=2u l=15.8u $ 2.1 kohm, 0.14 ma through the divider
xdiv3 vcm9 VCM6 VSS rppd w=2u l=15.8u $ same unit as xdiv4
xdiv2 VCM6 VCM3 VSS rppd w=2u l=15.8u $ same unit as xdiv4
xdiv1 VCM3 VSS VSS rppd w=2u l=15.8u $ same unit as xdiv4
xdecap6 VCM6 VSS cap_cmim w=51.6u l=51.6u $ 4 pf, 8 ns with the 2.1 kohm tap
xdecap3 VCM3 VSS cap_cmim w=51.6u l=51.6u $ 4 pf, 6 ns with the 1.6 kohm tap

.ends bias
