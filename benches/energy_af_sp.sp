study_af_sp energy bench against study_cr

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

* Place the active block and the reference
Xdut VDD VDDSA 0 IBIAS IFB PD EN SLEN KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11
+ KEY12 KEY13 KEY14 KEY15 VDDML0 VDDML1 VDDML2 VDDML3 VDDML4 VDDML5 VDDML6 VDDML7 VDDML8 MLSO0
+ MLSO1 MLSO2 MLSO3 MLSO4 MLSO5 MLSO6 MLSO7 MLOFF ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 MLS0 MLS1
+ MLS2 MLS3 MLS4 MLS5 MLS6 MLS7 MLS8 SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 FB0 FB1 FB2 FB3 FB4 FB5
+ FB6 FB7 FB8 SRCOFF SWOFF VBIAS VFB VRES study_af_sp
Xref VDD VDDSA_REF 0 IBIAS_REF PD EN SLEN KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10
+ KEY11 KEY12 KEY13 KEY14 KEY15 VDDML_REF0 VDDML_REF1 VDDML_REF2 VDDML_REF3 VDDML_REF4
+ VDDML_REF5 VDDML_REF6 VDDML_REF7 VDDML_REF8 REF_MLSO0 REF_MLSO1 REF_MLSO2 REF_MLSO3 REF_MLSO4
+ REF_MLSO5 REF_MLSO6 REF_MLSO7 REF_MLOFF REF_ML0 REF_ML1 REF_ML2 REF_ML3 REF_ML4 REF_ML5
+ REF_ML6 REF_ML7 REF_ML8 REF_MLS0 REF_MLS1 REF_MLS2 REF_MLS3 REF_MLS4 REF_MLS5 REF_MLS6
+ REF_MLS7 REF_MLS8 REF_FB0 REF_FB1 REF_FB2 REF_FB3 REF_FB4 REF_FB5 REF_FB6 REF_FB7 REF_FB8
+ REF_SRCOFF REF_SWOFF REF_VBIAS study_cr

* Set the reference currents at the pins
* The reference's first current is a guess, which the control block rescales.
.param ibias=5.5u ifb=17.5u ibias_ref=20u
.csparam ibias_ref_start={ibias_ref}

* Apply the pattern, the timing and the measurements
.include $ROOT/benches/energy_pattern.inc
.include $ROOT/benches/energy_timing.inc
.include $ROOT/benches/energy.control

.end
