* mirror_p4 PMOS 1:4 current mirror

* Unit is W 4 um, L 1 um in two fingers of 2 um.
* End dummies have every terminal on VDD and are left out here.
.subckt mirror_p4 IN OUT VDD
XREF IN IN VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XOUT OUT IN VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=8
.ends
