* tcam8x16 core block with active-feedback MLSAs

* Words 0 to 7 and the dummy word 8 share the bias bank, the MLSA column and the array.
* The dummy word's output is MLOFF, which sets the latch that shuts every word's sources.
* IBIAS and IFB are drawn out of the block by the bias generator.
.subckt tcam8x16 VDD VDDSA VDDML0 VDDML1 VDDML2 VDDML3 VDDML4 VDDML5 VDDML6 VDDML7 VDDML8 VSS
+ IBIAS IFB PD EN SLEN
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ WL0_0 WL0_1 WL0_2 WL0_3 WL0_4 WL0_5 WL0_6 WL0_7 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ MLSO0 MLSO1 MLSO2 MLSO3 MLSO4 MLSO5 MLSO6 MLSO7 MLOFF

* Bias the words
XB VDDSA VSS IBIAS IFB PD VBIAS VFB VRES
+ S0 S1 S2 S3 S4 S5 S6 S7 S8
+ SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SP8 bias_bank

* Sense each word
XS0 ML0 MLSO0 EN RST SWOFF VDDML0 VDDSA VSS VBIAS VFB VRES S0 SP0 MLS0 FB0 mlsa_af
XS1 ML1 MLSO1 EN RST SWOFF VDDML1 VDDSA VSS VBIAS VFB VRES S1 SP1 MLS1 FB1 mlsa_af
XS2 ML2 MLSO2 EN RST SWOFF VDDML2 VDDSA VSS VBIAS VFB VRES S2 SP2 MLS2 FB2 mlsa_af
XS3 ML3 MLSO3 EN RST SWOFF VDDML3 VDDSA VSS VBIAS VFB VRES S3 SP3 MLS3 FB3 mlsa_af
XS4 ML4 MLSO4 EN RST SWOFF VDDML4 VDDSA VSS VBIAS VFB VRES S4 SP4 MLS4 FB4 mlsa_af
XS5 ML5 MLSO5 EN RST SWOFF VDDML5 VDDSA VSS VBIAS VFB VRES S5 SP5 MLS5 FB5 mlsa_af
XS6 ML6 MLSO6 EN RST SWOFF VDDML6 VDDSA VSS VBIAS VFB VRES S6 SP6 MLS6 FB6 mlsa_af
XS7 ML7 MLSO7 EN RST SWOFF VDDML7 VDDSA VSS VBIAS VFB VRES S7 SP7 MLS7 FB7 mlsa_af
XS8 ML8 MLOFF EN RST SWOFF VDDML8 VDDSA VSS VBIAS VFB VRES S8 SP8 MLS8 FB8 mlsa_af

* Shut the sources after MLOFF
XL MLOFF EN SRCOFF SWOFF RST VDDSA VSS srcoff_latch

* Store and compare
XA KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 SLEN
+ ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8
+ WL0_0 WL0_1 WL0_2 WL0_3 WL0_4 WL0_5 WL0_6 WL0_7 WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ VDD VSS tcam_array
.ends
