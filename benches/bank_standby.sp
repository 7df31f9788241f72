bias_bank standby current bench

* Supply every word from its own source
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

* Close each word's source switch
Xsw0 S0 0 VDDML0 VDDML0 sg13_lv_pmos w=2u l=0.13u
Xsw1 S1 0 VDDML1 VDDML1 sg13_lv_pmos w=2u l=0.13u
Xsw2 S2 0 VDDML2 VDDML2 sg13_lv_pmos w=2u l=0.13u
Xsw3 S3 0 VDDML3 VDDML3 sg13_lv_pmos w=2u l=0.13u
Xsw4 S4 0 VDDML4 VDDML4 sg13_lv_pmos w=2u l=0.13u
Xsw5 S5 0 VDDML5 VDDML5 sg13_lv_pmos w=2u l=0.13u
Xsw6 S6 0 VDDML6 VDDML6 sg13_lv_pmos w=2u l=0.13u
Xsw7 S7 0 VDDML7 VDDML7 sg13_lv_pmos w=2u l=0.13u
Xsw8 S8 0 VDDML8 VDDML8 sg13_lv_pmos w=2u l=0.13u

* Ground each drain
* The resets hold SP at VSS between searches.
Vd0 D0 0 0
Vd1 D1 0 0
Vd2 D2 0 0
Vd3 D3 0 0
Vd4 D4 0 0
Vd5 D5 0 0
Vd6 D6 0 0
Vd7 D7 0 0
Vd8 D8 0 0

* Sink the reference currents and power the bank down
* The control block also runs with both sinks at 0. With PD high the bank clamps IBIAS and IFB to
* VSS, so an ideal sink draws its current from VSS through the clamp and not from a supply, as intended.
Ibias IBIAS 0 5u
Ifb IFB 0 15u
Vpd PD 0 {vdd}

* Place the bank
Xdut VDDSA 0 IBIAS IFB PD VBIAS VFB VRES S0 S1 S2 S3 S4 S5 S6 S7 S8
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 bias_bank

* Apply the measurements
.include $ROOT/benches/bank_standby.control

.end
