* array_n8 NMOS matched array

* Eight devices of W 2 um, L 0.5 um in two fingers of 1 um, in a row, sources shared.
* End dummies have every terminal on VSS and are left out here.
.subckt array_n8 D1 D2 D3 D4 D5 D6 D7 D8 G S VSS
X1 D1 G S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
X2 D2 G S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
X3 D3 G S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
X4 D4 G S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
X5 D5 G S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
X6 D6 G S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
X7 D7 G S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
X8 D8 G S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
.ends
