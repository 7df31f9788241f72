bias_bank word current spread bench

* Supply each word from its own source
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
* Each switch is the MLSA's MSB with its gate at 0 V, which the master's quarter-size copy mirrors.
Xsw0 S0 0 VDDML0 VDDML0 sg13_lv_pmos w=2u l=0.13u
Xsw1 S1 0 VDDML1 VDDML1 sg13_lv_pmos w=2u l=0.13u
Xsw2 S2 0 VDDML2 VDDML2 sg13_lv_pmos w=2u l=0.13u
Xsw3 S3 0 VDDML3 VDDML3 sg13_lv_pmos w=2u l=0.13u
Xsw4 S4 0 VDDML4 VDDML4 sg13_lv_pmos w=2u l=0.13u
Xsw5 S5 0 VDDML5 VDDML5 sg13_lv_pmos w=2u l=0.13u
Xsw6 S6 0 VDDML6 VDDML6 sg13_lv_pmos w=2u l=0.13u
Xsw7 S7 0 VDDML7 VDDML7 sg13_lv_pmos w=2u l=0.13u
Xsw8 S8 0 VDDML8 VDDML8 sg13_lv_pmos w=2u l=0.13u

* Hold each drain at SP's working level
* A mismatching word holds SP near 0.1 V for the whole search, as the study's k = 1 lines do.
.param drain_level=0.1
Vd0 D0 0 {drain_level}
Vd1 D1 0 {drain_level}
Vd2 D2 0 {drain_level}
Vd3 D3 0 {drain_level}
Vd4 D4 0 {drain_level}
Vd5 D5 0 {drain_level}
Vd6 D6 0 {drain_level}
Vd7 D7 0 {drain_level}
Vd8 D8 0 {drain_level}

* Sink the reference currents
.param ibias=5u
Ibias IBIAS 0 {ibias}
Ifb IFB 0 15u
Vpd PD 0 0

* Place the bank
Xdut VDDSA 0 IBIAS IFB PD VBIAS VFB VRES S0 S1 S2 S3 S4 S5 S6 S7 S8
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 bias_bank

* Set the word current
* The bank's master runs at a quarter of a word's MB, so a word carries four times IBIAS.
.csparam word_current={4*ibias}

* Apply the measurements
.include $ROOT/benches/bank_ibias.control

.end
