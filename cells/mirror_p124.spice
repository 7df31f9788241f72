* mirror_p124 PMOS 1:2:4 current mirror

* Unit is W 1.5 um, L 0.25 um in three fingers of 0.5 um.
* End dummies have every terminal on VDD and are left out here.
.subckt mirror_p124 IN OUT1 OUT2 VDD
XREF IN IN VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 m=3
XOUT1 OUT1 IN VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 m=6
XOUT2 OUT2 IN VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 m=12
.ends
