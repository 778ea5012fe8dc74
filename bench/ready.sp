* ready: READY of the whole receiver once rx_ctrl has counted one token
.include receiver_rig.inc

.param flo=433.92e6

* no rf stimulus
venv_a env_a 0 0
venv_1 env_1 0 0
venv_b env_b 0 0
venv_c env_c 0 0

.save v(ready) v(xdut.preset)

* READY comes on the 21st CLKREF edge, at about 740 ns: the release on the second edge, one
* cycle to settle, a 16-cycle count and the synchroniser's two cycles.
.tran 2p 800n 0 20p
.control
run
* the 100 ps reset pulse dips PRESET at 0.27 ns, so the release is looked for after it
meas tran preset_release when v(xdut.preset)=0.6 fall=1 td=1n
meas tran ready_rise when v(ready)=0.6 rise=1
let preset_release_ns = preset_release * 1e9
let ready_rise_ns = ready_rise * 1e9
let ready_after = ready_rise + 5e-9
meas tran ready_low_v min v(ready) from=$&ready_after to=800n
meas tran preset_high_v max v(xdut.preset) from=$&ready_after to=800n
print preset_release_ns ready_rise_ns
.endc
