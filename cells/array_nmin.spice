* array_nmin NMOS matched array, smallest size

* Two devices of W 0.15 um, L 0.13 um in a row, sources shared.
* End dummies have every terminal on VSS and are left out here.
.subckt array_nmin D1 D2 G S VSS
X1 D1 G S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X2 D2 G S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
