* Reference block

* Place tcam8x16_cr beside the active block
* It shares VDD, PD, EN, SLEN, the key and the bit lines with the active block, and has its own
* counted supplies, IBIAS and outputs. Word lines sit at VSS.
Xref VDD VDDSA_REF VDDML_REF0 VDDML_REF1 VDDML_REF2 VDDML_REF3 VDDML_REF4 VDDML_REF5 VDDML_REF6
+ VDDML_REF7 VDDML_REF8 0 IBIAS_REF PD EN SLEN KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9
+ KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BL BL BL BL BL BL BL BL BL BL
+ BL BL BL BL BL BL BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB REF_MLSO0
+ REF_MLSO1 REF_MLSO2 REF_MLSO3 REF_MLSO4 REF_MLSO5 REF_MLSO6 REF_MLSO7 REF_MLOFF tcam8x16_cr

* Load each output with one sg13g2_inv_1 input, as the active block's
* The inverters share the active block's uncounted load supply and its cell library.
Xref_load0 REF_LOAD0 REF_MLSO0 VDDLOAD 0 sg13g2_inv_1
Xref_load1 REF_LOAD1 REF_MLSO1 VDDLOAD 0 sg13g2_inv_1
Xref_load2 REF_LOAD2 REF_MLSO2 VDDLOAD 0 sg13g2_inv_1
Xref_load3 REF_LOAD3 REF_MLSO3 VDDLOAD 0 sg13g2_inv_1
Xref_load4 REF_LOAD4 REF_MLSO4 VDDLOAD 0 sg13g2_inv_1
Xref_load5 REF_LOAD5 REF_MLSO5 VDDLOAD 0 sg13g2_inv_1
Xref_load6 REF_LOAD6 REF_MLSO6 VDDLOAD 0 sg13g2_inv_1
Xref_load7 REF_LOAD7 REF_MLSO7 VDDLOAD 0 sg13g2_inv_1
Xref_load8 REF_LOAD8 REF_MLOFF VDDLOAD 0 sg13g2_inv_1
