* rppd alone: resistance from its operating point and its noise in .noise
.lib $KIT/models/cornerRES.lib res_typ
.temp 27

iin 0 n dc 1u ac 1
xr n 0 0 rppd w=1.5u l=8u

.control
op
let resistance = v(n)/1e-6
print resistance
noise v(n) iin lin 1 1meg 1meg
let density = onoise_spectrum
print density
.endc
.end
