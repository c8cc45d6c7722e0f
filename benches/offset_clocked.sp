Tautap data sampler offset through the lane's clock buffer

* supply
vsup vdd 0 dc {vdd}

* The clock buffer and the sampler come first, in the lane's instance order, because a sample's
* mismatch is drawn in instance order.

* two ring phases 180 degrees apart through 1 kohm, with the ring node's load
vp p0s 0 sin(1.4 0.3 5e+08 0 0 0)
vn p4s 0 sin(1.4 0.3 5e+08 0 0 180)
rp p0s p0 1k
rn p4s p4 1k
cp0 p0 0 30f
cp4 p4 0 30f

* sampler under test on the lane's clock buffer, with the demux's input on q
xck0 p0 p4 clk0 vdd 0 clock_buffer
xsd0 inp inn clk0 sq0 sqb0 vdd 0 sampler
cq1 sq0 0 5f
cq2 sqb0 0 5f

* differential step in series with y0
vdp inp y0p dc 0
vdn inn y0n dc 0

* y0 from its own network, with the input buffer, the FFE bias and D6
.include $ROOT/benches/parts/y0_network.spice

.save v(sq0) v(y0p) v(y0n)
.control
let input_cm_v = 0
let y0_offset = 0

* take y0's common mode and its own offset
op
let input_cm_v = (v(y0p) + v(y0n)) / 2
let y0_offset = v(y0p) - v(y0n)
destroy all

* bisect the sampler's input over +-200 mV, reading the decision held at 5 ns
let low = -0.2
let high = 0.2
let step = 0
while step < 14
  let middle = (low + high) / 2
  let half = middle / 2
  let minus = -half
  alter vdp dc = half
  alter vdn dc = minus
  tran 5p 5.0n 0 20p
  let last = length(time) - 1
  let decision = v(sq0)[last]
  if decision > 0.85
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
