tcam_array write and read bench

* Supply the array
Vdd VDD 0 {vdd}

* Place the array
* SLEN, the keys and the match lines come from the stimulus, which holds the search off.
Xdut KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 SLEN
+ ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 WL0_0 WL0_1 WL0_2 WL0_3 WL0_4 WL0_5 WL0_6 WL0_7
+ WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10
+ BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12
+ BLB13 BLB14 BLB15 VDD 0 tcam_array

* Solve with KLU
* It takes about half the time of the default solver on the extracted array.
.option klu

* Apply the stimulus and the measurements
* The bit-line drivers and the precharge are ideal sources behind switches, and the sensing is an
* ideal comparison of BL with BLB 200 ps after each read's word line rises.
.include $ROOT/benches/array_stimulus.inc
.include $ROOT/benches/array.control

.end
