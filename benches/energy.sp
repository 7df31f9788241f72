tcam8x16 energy bench against tcam8x16_cr

* Supply every counted pin of both blocks from its own source
* The storage cells and search-line drivers share VDD, which is not counted.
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
Vsa_ref VDDSA_REF 0 {vdd}
Vml_ref0 VDDML_REF0 0 {vdd}
Vml_ref1 VDDML_REF1 0 {vdd}
Vml_ref2 VDDML_REF2 0 {vdd}
Vml_ref3 VDDML_REF3 0 {vdd}
Vml_ref4 VDDML_REF4 0 {vdd}
Vml_ref5 VDDML_REF5 0 {vdd}
Vml_ref6 VDDML_REF6 0 {vdd}
Vml_ref7 VDDML_REF7 0 {vdd}
Vml_ref8 VDDML_REF8 0 {vdd}

* Sink the reference currents
* The testbench stands in for the bias generator with ideal sinks.
Ibias IBIAS 0 {ibias}
Ifb IFB 0 {ifb}
Ibias_ref IBIAS_REF 0 {ibias_ref}
Vpd PD 0 0

* Hold the bit lines high, since the bench only searches
Vbl BL 0 {vdd}
Vblb BLB 0 {vdd}

* Place the active block and the reference
.include $ROOT/benches/tcam8x16_dut.inc
.include $ROOT/benches/tcam8x16_cr_ref.inc

* Set the reference currents at the pins
* The reference's first current is the one that meets the active sense time on the extracted
* blocks at tt, 9.3 uA, and the control block rescales it at every other point. A start far off
* costs a third run and leaves the last two runs on one side of the sense time.
.param ibias=5u ifb=15u ibias_ref=9.3u
.csparam ibias_ref_start={ibias_ref}

* Skip the plain Newton start of each operating point
* It never converges on the blocks and costs as many iterations as the gmin stepping that follows.
.option noopiter

* Solve with KLU
* It reads the same figures as the default solver, to six digits on one search, in about half
* the time on the extracted block.
.option klu

* Apply the pattern, the timing and the measurements
.include $ROOT/benches/energy_pattern_block.inc
.include $ROOT/benches/energy_timing.inc
.include $ROOT/benches/energy.control

.end
