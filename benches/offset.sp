Tautap data sampler input offset

* supply
vsup vdd 0 dc {vdd}

* The clock and the sampler come before y0's network because a sample's mismatch is drawn in
* instance order, so their draws stay the same when the FFE cells change size.

* 500 MHz clock through two inverters from 50 ps edges
vck cksrc 0 pulse(0 {vdd} 0.2n 50p 50p 950p 2n)
xpc1 ckb cksrc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnc1 ckb cksrc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=12.32 ps=18.48
xnc2 clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=5.16 ps=10.32

* sampler under test with a demux-like load on q
xdut inp inn clk q qb vdd 0 sampler
xpl ql q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* differential step in series with y0
vdp inp y0p dc 0
vdn inn y0n dc 0

* y0 from its own network, with the input buffer, the FFE bias and D6
.include $ROOT/benches/parts/y0_network.spice

.control
let input_cm_v = 0
let y0_offset = 0

* take y0's common mode and its own offset
op
let input_cm_v = (v(y0p) + v(y0n)) / 2
let y0_offset = v(y0p) - v(y0n)
destroy all

* bisect the sampler's input over +-200 mV, deciding on the second clock edge
let low = -0.2
let high = 0.2
let step = 0
while step < 12
  let middle = (low + high) / 2
  let half = middle / 2
  let minus = -half
  alter vdp dc = half
  alter vdn dc = minus
  tran 5p 3.1n 0 20p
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

* refer the threshold to the sampler's own pins
let abs_offset_mv = abs((low + high) / 2 + y0_offset) * 1000
print input_cm_v
print abs_offset_mv

* the CPU seconds of every analysis above, as ngspice times them
rusage time
.endc
.end
