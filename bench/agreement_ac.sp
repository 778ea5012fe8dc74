* agreement paths: tia and combiner path gains of the whole receiver at one mismatch sample

.include receiver_rig.inc

.param flo=433.92e6

* no rf stimulus
venv_a env_a 0 0
venv_1 env_1 0 0
venv_b env_b 0 0
venv_c env_c 0 0

* test current into each tia, half into input k and half out of input k + 4
* A deck cannot reach the top cell's inner nets, so the command moves these lines into moulin_rx.
iin0 IN4 IN0 dc 0 ac 0
iin1 IN5 IN1 dc 0 ac 0
iin2 IN6 IN2 dc 0 ac 0
iin3 IN7 IN3 dc 0 ac 0

* the receiver is held in its preset state (RSTN low) for the operating point
.control
alter @i.xdut.iin0[acmag] = 0.5
ac lin 1 13.56meg 13.56meg
let i_out = v(ioutp) - v(ioutn)
let q_out = v(qoutp) - v(qoutn)
let i_re_t0 = real(i_out)
let i_im_t0 = imag(i_out)
let q_re_t0 = real(q_out)
let q_im_t0 = imag(q_out)
print i_re_t0 i_im_t0 q_re_t0 q_im_t0
alter @i.xdut.iin0[acmag] = 0

alter @i.xdut.iin1[acmag] = 0.5
ac lin 1 13.56meg 13.56meg
let i_out = v(ioutp) - v(ioutn)
let q_out = v(qoutp) - v(qoutn)
let i_re_t1 = real(i_out)
let i_im_t1 = imag(i_out)
let q_re_t1 = real(q_out)
let q_im_t1 = imag(q_out)
print i_re_t1 i_im_t1 q_re_t1 q_im_t1
alter @i.xdut.iin1[acmag] = 0

alter @i.xdut.iin2[acmag] = 0.5
ac lin 1 13.56meg 13.56meg
let i_out = v(ioutp) - v(ioutn)
let q_out = v(qoutp) - v(qoutn)
let i_re_t2 = real(i_out)
let i_im_t2 = imag(i_out)
let q_re_t2 = real(q_out)
let q_im_t2 = imag(q_out)
print i_re_t2 i_im_t2 q_re_t2 q_im_t2
alter @i.xdut.iin2[acmag] = 0

alter @i.xdut.iin3[acmag] = 0.5
ac lin 1 13.56meg 13.56meg
let i_out = v(ioutp) - v(ioutn)
let q_out = v(qoutp) - v(qoutn)
let i_re_t3 = real(i_out)
let i_im_t3 = imag(i_out)
let q_re_t3 = real(q_out)
let q_im_t3 = imag(q_out)
print i_re_t3 i_im_t3 q_re_t3 q_im_t3
alter @i.xdut.iin3[acmag] = 0
.endc
