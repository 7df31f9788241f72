study_af search cost bench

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
Ifb IFB 0 {ifb}
Vpd PD 0 0

* Place the block
Xdut VDD VDDSA 0 IBIAS IFB PD EN SLEN KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11
+ KEY12 KEY13 KEY14 KEY15 VDDML0 VDDML1 VDDML2 VDDML3 VDDML4 VDDML5 VDDML6 VDDML7 VDDML8 MLSO0
+ MLSO1 MLSO2 MLSO3 MLSO4 MLSO5 MLSO6 MLSO7 MLOFF ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 MLS0 MLS1
+ MLS2 MLS3 MLS4 MLS5 MLS6 MLS7 MLS8 SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 FB0 FB1 FB2 FB3 FB4 FB5
+ FB6 FB7 FB8 SRCOFF SWOFF VBIAS VFB VRES study_af

* Set the reference currents at the pins
.param ibias=5.5u ifb=17.5u

* Apply the pattern and the timing
.include $ROOT/benches/search_pattern.inc
* Time one 2.5 ns search at a 20 ps step
* The EN source of the search timing stays high through the run, so only the search itself is timed.
.include $ROOT/benches/search_timing.inc

.control
set num_threads=1
tran 20p 2.8n 0 20p
let time_points = length(time)
print time_points
.endc

.end
