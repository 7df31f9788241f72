* Block search bench body

* Supply every pin from its own source
* Each word's VDDML source carries only that word's current. VDDML3 runs ml3_offset above the
* supply, which the deck sets.
Vdd VDD 0 {vdd}
Vsa VDDSA 0 {vdd}
Vml0 VDDML0 0 {vdd}
Vml1 VDDML1 0 {vdd}
Vml2 VDDML2 0 {vdd}
Vml3 VDDML3 0 {vdd+ml3_offset}
Vml4 VDDML4 0 {vdd}
Vml5 VDDML5 0 {vdd}
Vml6 VDDML6 0 {vdd}
Vml7 VDDML7 0 {vdd}
Vml8 VDDML8 0 {vdd}

* Sink the reference currents
* The testbench stands in for the bias generator with ideal sinks.
Ibias IBIAS 0 {ibias}
Ifb IFB 0 {ifb}
Vpd PD 0 0

* Hold the bit lines high, since the bench only searches
Vbl BL 0 {vdd}
Vblb BLB 0 {vdd}

* Place the block
.include $ROOT/benches/tcam8x16_dut.inc

* Set the reference currents at the pins
.param ibias=5u ifb=15u

* Probe the block's labelled nets and hold its start-up limits
* SP of a k = 16 word or of the dummy may rise to 300 mV in the first 200 ps, and VBIAS may move
* by 5 mV during the search.
.control
set probe_path = "xdut."
set sp_peak_limit_mv = 300
set vbias_kick_limit_mv = 5
.endc

* Skip the plain Newton start of the operating point
* It never converges on the block and costs as many iterations as the gmin stepping that follows.
.option noopiter

* Solve with KLU
* It reads the same figures as the default solver, to six digits on one search, in about half
* the time on the extracted block.
.option klu

* Apply the timing and the measurements
* The deck includes its pattern before this body, since the pattern's vectors must exist when
* the measurements run.
.include $ROOT/benches/search_block_timing.inc
.include $ROOT/benches/search.control
