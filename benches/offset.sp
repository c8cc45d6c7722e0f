Tautap data sampler input offset

* supply
vsup vdd 0 dc {vdd}

* 1.1 V common mode through 50 ohm legs
vcm cmsrc 0 dc 1.1
rcm cmsrc cm 25
ccm cm 0 1p
vdp inps cm dc 0
vdn inns cm dc 0
rp inps inp 50
rn inns inn 50

* 500 MHz clock through two inverters from 50 ps edges
vck cksrc 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
xpc1 ckb cksrc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnc1 ckb cksrc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=12.32 ps=18.48
xnc2 clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=5.16 ps=10.32

* sampler under test with a demux-like load on q
xdut inp inn clk q qb vdd 0 sampler
xpl ql q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
* bisect the differential input over +-200 mV, one decision per run
let low = -0.2
let high = 0.2
let step = 0
while step < 16
  let middle = (low + high) / 2
  let half = middle / 2
  let minus = -half
  alter vdp dc = half
  alter vdn dc = minus
  tran 5p 4.9n
  let last = length(time) - 1
  let decision = v(q)[last]
  if decision > 0.9
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let abs_offset_mv = abs(low + high) * 500
print abs_offset_mv
.endc
.end
