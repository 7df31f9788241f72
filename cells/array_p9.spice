* array_p9 PMOS matched array

* Nine devices of W 4 um, L 1 um in two fingers of 2 um, in a column at 5 um pitch, sources separate.
* End dummies have every terminal on VDD and are left out here.
.subckt array_p9 D1 D2 D3 D4 D5 D6 D7 D8 D9 G S1 S2 S3 S4 S5 S6 S7 S8 S9 VDD
X1 D1 G S1 VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
X2 D2 G S2 VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
X3 D3 G S3 VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
X4 D4 G S4 VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
X5 D5 G S5 VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
X6 D6 G S6 VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
X7 D7 G S7 VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
X8 D8 G S8 VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
X9 D9 G S9 VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
.ends
