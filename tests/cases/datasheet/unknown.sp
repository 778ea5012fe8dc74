* a device without an area rule

.subckt top A VSS
xdiode A VSS dantenna l=0.78u w=0.78u
.ends top
