* Active block under test

* Place tcam8x16
* Word lines sit at VSS, and every column's bit lines on the bench's nodes BL and BLB.
* Its inner nets are probed as v(xdut.ml0), and its storage nodes reached as v(xdut.xa.xw0c0.d0).
Xdut VDD VDDSA VDDML0 VDDML1 VDDML2 VDDML3 VDDML4 VDDML5 VDDML6 VDDML7 VDDML8 0 IBIAS IFB PD EN SLEN
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BLB BLB BLB BLB BLB BLB BLB
+ BLB BLB BLB BLB BLB BLB BLB BLB BLB MLSO0 MLSO1 MLSO2 MLSO3 MLSO4 MLSO5 MLSO6 MLSO7 MLOFF tcam8x16
