* two tones for the raw reader test
vp ioutp 0 sin(0.6 0.1 13.56e6 0 0 0)
vn ioutn 0 sin(0.6 0.025 40.68e6 0 0 90)
r1 ioutp 0 1k
r2 ioutn 0 1k
.save v(ioutp) v(ioutn)
.tran 10p 74n
.control
run
write tones.raw v(ioutp) v(ioutn)
.endc
.end
