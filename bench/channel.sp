* channel: gain, HRR3, HRR5, blocker loss and power of the whole receiver
.include receiver_rig.inc

.param flo=433.92e6
.param t_a=85n gap=40n ramp=2n
.param t_b={t_a+tw+gap} t_c={t_b+tw+gap}

* window A: harmonic tones, B: wanted band, C: wanted tone and blocker
venv_a env_a 0 pwl(0 1 {t_a+tw} 1 {t_a+tw+ramp} 0)
venv_1 env_1 0 pwl(0 0 {t_a+tw} 0 {t_a+tw+ramp} 1)
venv_b env_b 0 pwl(0 0 {t_a+tw} 0 {t_a+tw+ramp} 1 {t_b+tw} 1 {t_b+tw+ramp} 0)
venv_c env_c 0 pwl(0 0 {t_b+tw} 0 {t_b+tw+ramp} 1)

.csparam stim_t_a={t_a}
.csparam stim_t_b={t_b}
.csparam stim_t_c={t_c}
.csparam window={tw}

* the step follows the truncation error, which the 20 ps cap leaves free
.tran 2p {t_c+tw+0.5n} 0 20p
.control
run
write channel.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
print stim_flo stim_a_want stim_a_harm stim_t_a stim_t_b stim_t_c

* supply power over window B
let stop_b = stim_t_b + window
meas tran supply_current avg i(vdd) from=$&stim_t_b to=$&stop_b
meas tran supply avg v(vdd) from=$&stim_t_b to=$&stop_b
let power_mw = -1000*supply_current*supply
print power_mw
.endc
