study_cr search bench on the drawn array

* Supply every pin from its own source
* Each word's VDDML source carries only that word's current.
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

* Sink the reference currents
* The testbench stands in for the bias generator with ideal sinks.
Ibias IBIAS 0 {ibias}
Vpd PD 0 0

* Name the sense node
* M1 senses ML itself here, so SP is the match line for the measurements.
Vsp0 SP0 ML0 0
Vsp1 SP1 ML1 0
Vsp2 SP2 ML2 0
Vsp3 SP3 ML3 0
Vsp4 SP4 ML4 0
Vsp5 SP5 ML5 0
Vsp6 SP6 ML6 0
Vsp7 SP7 ML7 0
Vsp8 SP8 ML8 0

* Place the block around the drawn array
.include $ROOT/benches/block_cr.inc

* Set the reference currents at the pins
.param ibias=5u

* Apply the pattern, the timing and the measurements
.include $ROOT/benches/search_pattern_array.inc
.include $ROOT/benches/search_timing.inc
.include $ROOT/benches/search.control

.end
