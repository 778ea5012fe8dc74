* tuning: gain of the whole receiver at one LO frequency
.include receiver_rig.inc

.param flo=433.92e6
* the window opens about 30 ns after the preset release, once the wanted-tone gain has settled
.param t_b=70n

* wanted tone alone
venv_a env_a 0 0
venv_1 env_1 0 1
venv_b env_b 0 0
venv_c env_c 0 0

.csparam stim_t_b={t_b}

* the step follows the truncation error, which the 20 ps cap leaves free
.tran 2p {t_b+tw+0.5n} 0 20p
.control
run
write tuning.raw v(ioutp) v(ioutn) v(qoutp) v(qoutn)
print stim_flo stim_a_want stim_t_b
.endc
