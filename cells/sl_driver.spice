* sl_driver search-line driver of one bit column

* SL = KEY and SLEN, SLB = not KEY and SLEN, so SLEN low resets both lines.
* The output stages drive nine compare devices of 0.5 um and the column's wire.
.subckt sl_driver KEY SLEN SL SLB VDD VSS

* Invert the key
XKP KEYB KEY VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XKN KEYB KEY VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Gate the true line
XAP1 SLN KEY VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XAP2 SLN SLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XAN1 SLN KEY AN VSS sg13_lv_nmos w=0.6u l=0.13u
XAN2 AN SLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XAOP SL SLN VDD VDD sg13_lv_pmos w=2u l=0.13u
XAON SL SLN VSS VSS sg13_lv_nmos w=1u l=0.13u

* Gate the complement line
XBP1 SLBN KEYB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBP2 SLBN SLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN1 SLBN KEYB BN VSS sg13_lv_nmos w=0.6u l=0.13u
XBN2 BN SLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XBOP SLB SLBN VDD VDD sg13_lv_pmos w=2u l=0.13u
XBON SLB SLBN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
