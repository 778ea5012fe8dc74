* agreement: HRR3 and HRR5 of the whole receiver at one mismatch sample
.include receiver_rig.inc

.param flo=433.92e6
.param t_a=85n gap=40n ramp=2n
.param t_b={t_a+tw+gap}

* window A: harmonic tones, B: wanted band
venv_a env_a 0 pwl(0 1 {t_a+tw} 1 {t_a+tw+ramp} 0)
venv_1 env_1 0 pwl(0 0 {t_a+tw} 0 {t_a+tw+ramp} 1)
venv_b env_b 0 pwl(0 0 {t_a+tw} 0 {t_a+tw+ramp} 1)
venv_c env_c 0 0

* lo nodes for the edge check against the model's edge deck
.save v(xdut.xcore.clk) v(xdut.xcore.lo0) v(xdut.xcore.lo1) v(xdut.xcore.lo2) v(xdut.xcore.lo3)
+ v(xdut.xcore.lo4) v(xdut.xcore.lo5) v(xdut.xcore.lo6) v(xdut.xcore.lo7)

.csparam stim_t_a={t_a}
.csparam stim_t_b={t_b}

* the step follows the truncation error, which the 20 ps cap leaves free
.tran 2p {t_b+tw+0.5n} 0 20p
.control
run
write agreement.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
write agreement_lo.raw v(xdut.xcore.clk) v(xdut.xcore.lo0) v(xdut.xcore.lo1) v(xdut.xcore.lo2) v(xdut.xcore.lo3)
+ v(xdut.xcore.lo4) v(xdut.xcore.lo5) v(xdut.xcore.lo6) v(xdut.xcore.lo7)
print stim_flo stim_a_want stim_a_harm stim_t_a stim_t_b
.endc
