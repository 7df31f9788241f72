* array_pmin PMOS matched array, smallest size

* Two devices of W 0.15 um, L 0.13 um in a column, sources separate.
* End dummies have every terminal on VDD and are left out here.
.subckt array_pmin D1 D2 G S1 S2 VDD
X1 D1 G S1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
X2 D2 G S2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
