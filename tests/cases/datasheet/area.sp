* two leaf cells and a capacitor, for the device-area rule

.subckt leaf A B VSS
xn A B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
xr A B VSS rppd w=1u l=10u
.ends leaf

.subckt pair A B VSS
x1 A B VSS leaf
x2 A B VSS leaf m=2
.ends pair

.subckt top A B VSS
xpair A B VSS pair
xcap A VSS cap_cmim w=10u
+ l=10u
xwire A VSS cparasitic c=10f
.ends top
