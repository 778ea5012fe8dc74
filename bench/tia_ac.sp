* tia transimpedance, bandwidth, noise and supply current

.include ../circuit/ota.sp
.include ../circuit/tia.sp

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/4}
ibias ib 0 20u
vsum sum 0 0.39  $ summing nodes of the combiner

* Baseband view of the switched lnta output. Its 1 kohm is kept noiseless so that the
* noise below is the tia's own, referred to the current that the lnta delivers.
vlo lo 0 {vdd}
xswp inp lo lntap 0 sg13_lv_nmos w=10u l=0.13u  $ one b-group switch, held on
xswn inn lo lntan 0 sg13_lv_nmos w=10u l=0.13u  $ one b-group switch, held on
rsp lntap vcm 1k noisy=0
rsn lntan vcm 1k noisy=0
xcsp lntap 0 cparasitic c=0.3p  $ lnta output and switch wiring
xcsn lntan 0 cparasitic c=0.3p  $ lnta output and switch wiring
iinp 0 lntap dc 0 ac 1
iinn lntan 0 dc 0 ac 1

xdut inp inn outp outn vcm ib vdd 0 outp outn cm cm tia

* t1 load, two weight-5 combiner inputs per side
xrlp1 outp sum 0 rppd w=1.5u l=20.1u  $ 3.5 kohm, to the i summing node
xrlp2 outp sum 0 rppd w=1.5u l=20.1u  $ 3.5 kohm, to the q summing node
xrln1 outn sum 0 rppd w=1.5u l=20.1u  $ 3.5 kohm, to the i summing node
xrln2 outn sum 0 rppd w=1.5u l=20.1u  $ 3.5 kohm, to the q summing node
xclp outp 0 cparasitic c=0.2p  $ estimated wiring to the combiner
xcln outn 0 cparasitic c=0.2p  $ estimated wiring to the combiner

.control
set num_threads=1
save outp outn vcm vdd#branch
op
let supply_ma = -1000*vdd#branch
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
print supply_ma out_cm_mv

* transimpedance for a current driven into the p side and drawn from the n side
ac dec 50 100k 1g
let zt = v(outp) - v(outn)
let zt_db = db(zt)
let zt_ph = 180/pi*cph(zt)
meas ac zt_13m56_dbohm find zt_db at=13.56e6
meas ac zt_13m56_deg find zt_ph at=13.56e6
meas ac zt_1m_dbohm find zt_db at=1e6
let zt_3db = zt_1m_dbohm - 3
meas ac f3db_hz when zt_db=zt_3db fall=1

* the noise source is one of the two injections, so refer the output to both
ac lin 1 13.56meg 13.56meg
let zt_spot = mag(v(outp) - v(outn))
delete all
noise v(outp,outn) iinp lin 1 13.56meg 13.56meg
let in_noise_pa = 1e12*onoise_spectrum/ac2.zt_spot
print in_noise_pa
.endc
.end
