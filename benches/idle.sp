tcam8x16 idle current bench

* Supply every pin from its own source
Vdd VDD 0 {vdd}
Vsa VDDSA 0 {vdd}
Vml0 VDDML0 0 {vdd}
Vml1 VDDML1 0 {vdd}
Vml2 VDDML2 0 {vdd}
Vml3 VDDML3 0 {vdd}
Vml4 VDDML4 0 {vdd}
Vml5 VDDML5 0 {vdd}
Vml6 VDDML6 0 {vdd}
Vml7 VDDML7 0 {vdd}
Vml8 VDDML8 0 {vdd}

* Sink the reference currents with the bank running
* The testbench stands in for the bias generator with ideal sinks.
Ibias IBIAS 0 5u
Ifb IFB 0 15u
Vpd PD 0 0

* Hold the block between searches
* EN low opens every source switch and resets the lines, and SLEN low holds the search lines at VSS.
Ven EN 0 0
Vslen SLEN 0 0

* Tip the dummy word's storage cells out of balance
* Their access gates sit on VSS and their nodes carry no names in the extracted array, so no store
* switch reaches them, and the operating point leaves each at its balance point, about 7 uA from VDD.
* BLB rising after the operating point tips them all one way through their access devices.
Vbl BL 0 {vdd}
Vblb BLB 0 PWL(0 0 100p 0 200p {vdd})

* Place the block
.include $ROOT/benches/tcam8x16_dut.inc

* Skip the plain Newton start of each operating point
* It never converges on the block and costs as many iterations as the gmin stepping that follows.
.option noopiter

* Solve with KLU
* It reads the same figures as the default solver, to six digits on one search, in about half
* the time on the extracted block.
.option klu

* Write every word and apply the measurements
* The key of the search pattern stands still and reaches no search line while SLEN is low.
.include $ROOT/benches/store_pattern_block.inc
.include $ROOT/benches/idle.control

.end
