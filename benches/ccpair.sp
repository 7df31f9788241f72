ccpair_n8 offset bench

* Pull 20 uA out of S with an ideal tail source, so that only the pair sets the offset
* Hold both drains at VDD through the sense sources, which keeps both devices saturated from 1.08 V to 1.32 V
* Set V(GA) - V(GB) with Vdiff, split in halves about VDD/2 by Ega and Egb
* Keep the control block to the sense sources and Vdiff, since the meter test runs it alone

Vdd VDD 0 {vdd}
Xdut DA DB GA GB S 0 ccpair_n8
Itail S 0 20u
Vsense_a VDD DA 0
Vsense_b VDD DB 0
Vcm CM 0 {vdd/2}
Vdiff DIFF 0 0
Ega GA CM DIFF 0 0.5
Egb GB CM DIFF 0 -0.5

.control
set num_threads=1
set numdgt=10

* Sweep the differential input
dc vdiff -30m 30m 0.1m
let vin = "v-sweep"
let delta = i(vsense_a) - i(vsense_b)

* Count the crossings of I(DA) - I(DB)
* Count falling ones too, since a falling crossing means swapped sense sources or gates.
let points = length(delta)
let rising = 0
let falling = 0
let index = 0
let k = 0
while k < points - 1
  if delta[k] < 0 and delta[k+1] >= 0
    let rising = rising + 1
    let index = k
  end
  if delta[k] >= 0 and delta[k+1] < 0
    let falling = falling + 1
  end
  let k = k + 1
end

* Interpolate at the one rising crossing
* Fail without a figure unless the sweep has all 601 points and exactly one crossing, which is rising.
if points = 601 and rising = 1 and falling = 0
  let lower = vin[index]
  let upper = vin[index+1]
  let below = delta[index]
  let above = delta[index+1]
  let offset_mv = 1000*(lower - below*(upper - lower)/(above - below))
  let offset_abs_mv = abs(offset_mv)
  print offset_mv
  print offset_abs_mv
else
  echo "Error: no single rising crossing of I(DA) - I(DB) in the sweep"
  quit 1
end
.endc

.end
