* mirror_pmin PMOS 1:1 current mirror at the smallest legal size

* Unit is one finger of W 0.15 um, L 0.13 um.
* End dummies have every terminal on VDD and are left out here.
.subckt mirror_pmin IN OUT VDD
XREF IN IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XOUT OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
