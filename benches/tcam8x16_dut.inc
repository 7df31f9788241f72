* Active block under test

* Place tcam8x16
* Word lines sit at VSS, and every column's bit lines on the bench's nodes BL and BLB.
* Its inner nets are probed as v(xdut.ml0), and its storage nodes reached as v(xdut.xa.xw0c0.d0).
Xdut VDD VDDSA VDDML0 VDDML1 VDDML2 VDDML3 VDDML4 VDDML5 VDDML6 VDDML7 VDDML8 0 IBIAS IFB PD EN SLEN
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BLB BLB BLB BLB BLB BLB BLB
+ BLB BLB BLB BLB BLB BLB BLB BLB BLB MLSO0 MLSO1 MLSO2 MLSO3 MLSO4 MLSO5 MLSO6 MLSO7 MLOFF tcam8x16

* Load each output with one sg13g2_inv_1 input
* The inverters run from their own source, so that no supply that a bench counts carries their
* current.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vload VDDLOAD 0 {vdd}
Xload0 LOAD0 MLSO0 VDDLOAD 0 sg13g2_inv_1
Xload1 LOAD1 MLSO1 VDDLOAD 0 sg13g2_inv_1
Xload2 LOAD2 MLSO2 VDDLOAD 0 sg13g2_inv_1
Xload3 LOAD3 MLSO3 VDDLOAD 0 sg13g2_inv_1
Xload4 LOAD4 MLSO4 VDDLOAD 0 sg13g2_inv_1
Xload5 LOAD5 MLSO5 VDDLOAD 0 sg13g2_inv_1
Xload6 LOAD6 MLSO6 VDDLOAD 0 sg13g2_inv_1
Xload7 LOAD7 MLSO7 VDDLOAD 0 sg13g2_inv_1
Xload8 LOAD8 MLOFF VDDLOAD 0 sg13g2_inv_1
