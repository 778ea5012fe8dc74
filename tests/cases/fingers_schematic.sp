.subckt pair A B Z VDD VSS
xn Z A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xp Z A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
xs1 Z B Y VSS sg13_lv_nmos w=2u l=0.13u
xs2 Z B Y VSS sg13_lv_nmos w=2u l=0.13u
.ends pair

.subckt top IN SEL OUT VDD VSS
x1 IN SEL OUT VDD VSS pair
.ends top
