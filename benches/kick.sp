bias_bank search-start kick bench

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

* Sink the reference currents
Ibias IBIAS 0 5u
Ifb IFB 0 15u
Vpd PD 0 0

* Start a search at 2 ns
* EN rises, and the source shut-off latch lowers SWOFF and RST, so all nine source switches close
* at once. MLOFF from the dummy word sets the latch, which shuts the sources as in the block. The
* run starts from the operating point with EN low, so the bias lines are settled at 0 ns despite
* their large decoupling, and the 2 ns before the edge only show that they stay put. An .ic would
* have to name every node of the bank and the MLSAs to do the same.
Ven EN 0 PWL(0 0 2n 0 2.05n {vdd})
XL MLOFF EN SRCOFF SWOFF RST VDDSA 0 srcoff_latch

* Load each match line as the extracted array does
* Every line matches and rises, and the dummy's line carries the far-end load.
Cml0 ML0 0 39.6f
Cml1 ML1 0 39.6f
Cml2 ML2 0 39.6f
Cml3 ML3 0 39.6f
Cml4 ML4 0 39.6f
Cml5 ML5 0 39.6f
Cml6 ML6 0 39.6f
Cml7 ML7 0 39.6f
Cml8 ML8 0 69f

* Place the sense amplifiers and the bank
XS0 ML0 MLSO0 EN RST SWOFF VDDML0 VDDSA 0 VBIAS VFB VRES S0 D0 MLS0 FB0 mlsa_af
XS1 ML1 MLSO1 EN RST SWOFF VDDML1 VDDSA 0 VBIAS VFB VRES S1 D1 MLS1 FB1 mlsa_af
XS2 ML2 MLSO2 EN RST SWOFF VDDML2 VDDSA 0 VBIAS VFB VRES S2 D2 MLS2 FB2 mlsa_af
XS3 ML3 MLSO3 EN RST SWOFF VDDML3 VDDSA 0 VBIAS VFB VRES S3 D3 MLS3 FB3 mlsa_af
XS4 ML4 MLSO4 EN RST SWOFF VDDML4 VDDSA 0 VBIAS VFB VRES S4 D4 MLS4 FB4 mlsa_af
XS5 ML5 MLSO5 EN RST SWOFF VDDML5 VDDSA 0 VBIAS VFB VRES S5 D5 MLS5 FB5 mlsa_af
XS6 ML6 MLSO6 EN RST SWOFF VDDML6 VDDSA 0 VBIAS VFB VRES S6 D6 MLS6 FB6 mlsa_af
XS7 ML7 MLSO7 EN RST SWOFF VDDML7 VDDSA 0 VBIAS VFB VRES S7 D7 MLS7 FB7 mlsa_af
XS8 ML8 MLOFF EN RST SWOFF VDDML8 VDDSA 0 VBIAS VFB VRES S8 D8 MLS8 FB8 mlsa_af
Xbank VDDSA 0 IBIAS IFB PD VBIAS VFB VRES S0 S1 S2 S3 S4 S5 S6 S7 S8
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 bias_bank

* Apply the measurements
.include $ROOT/benches/kick.control

.end
