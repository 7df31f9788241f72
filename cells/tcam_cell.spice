* tcam_cell TCAM storage and compare cell

* Two 6T storage cells share BL and BLB and have their own word lines.
* The NOR compare stacks run ML, search-line device, data device, VSS.
* A stored 1 is D0 = 1 and D1 = 0, which discharges ML when SLB is high.
.subckt tcam_cell ML SL SLB BL BLB WL0 WL1 VDD VSS

* Store D0
XP0 D0 D0B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN0 D0 D0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP0B D0B D0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN0B D0B D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XA0 BL WL0 D0 VSS sg13_lv_nmos w=0.2u l=0.13u
XA0B BLB WL0 D0B VSS sg13_lv_nmos w=0.2u l=0.13u

* Store D1
XP1 D1 D1B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN1 D1 D1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1B D1B D1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN1B D1B D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XA1 BL WL1 D1 VSS sg13_lv_nmos w=0.2u l=0.13u
XA1B BLB WL1 D1B VSS sg13_lv_nmos w=0.2u l=0.13u

* Compare a key of 0 against D0
XS0 ML SLB N0 VSS sg13_lv_nmos w=0.5u l=0.13u
XD0 N0 D0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* Compare a key of 1 against D1
XS1 ML SL N1 VSS sg13_lv_nmos w=0.5u l=0.13u
XD1 N1 D1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends
