* top, extracted
.subckt top IN SEL OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.3p w=2u l=0.13u
X1 VSS IN OUT VSS sg13_lv_nmos ad=0.3p w=2u l=0.13u
X2 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
X3 VDD IN OUT VDD sg13_lv_pmos w=2u l=0.13u
X4 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
X5 OUT SEL x1_y VSS sg13_lv_nmos w=2u l=0.13u
X6 x1_y SEL OUT VSS sg13_lv_nmos w=2u l=0.13u
C0 OUT VSS 1.5f
.ends top
