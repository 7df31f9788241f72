tcam_array search-line slew bench

* Step the keys of columns 0 and 15 and time their search lines
* SLEN is high, so KEY rising raises SL and lowers SLB, and KEY falling does the reverse.
* Each line carries its own column's load in the array, nine compare gates and the wire.

Vdd VDD 0 {vdd}
Vslen SLEN 0 {vdd}

* Write X into every cell
* All word lines rise together with BL low and BLB high for 500 ps, which writes D0 = D1 = 0.
* BL then returns to VDD, as it is precharged during a search.
Vwl WL 0 PWL(0 0 0.1n 0 0.15n {vdd} 0.65n {vdd} 0.7n 0)
Vbl BL 0 PWL(0 0 0.9n 0 0.95n {vdd})
Vblb BLB 0 {vdd}

* Step the two keys
* The testbench drives KEY0 and KEY15 from one ideal source with edges of 20 ps, 0 to 100 %.
* The other keys stay low, and the match lines are held at 0 V, where a conducting compare
* device puts its whole channel on the search line. The keys rise 450 ps after BL returns and
* fall 1 ns later, when the lines have settled within 0.1 mV at ss.
Vstep STEP 0 PWL(0 0 1.4n 0 1.42n {vdd} 2.4n {vdd} 2.42n 0)

* Place the array
Xdut STEP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 STEP SLEN 0 0 0 0 0 0 0 0 0 WL WL WL WL WL WL WL WL WL WL WL
+ WL WL WL WL WL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BLB BLB BLB BLB BLB BLB BLB BLB BLB
+ BLB BLB BLB BLB BLB BLB BLB VDD 0 tcam_array

* Solve with KLU
* It takes about half the time of the default solver on the extracted array.
.option klu

* Apply the measurements
.include $ROOT/benches/slew.control

.end
