* mirror_nmin NMOS 1:1 current mirror at the smallest legal size

* Unit is one finger of W 0.15 um, L 0.13 um.
* End dummies have every terminal on VSS and are left out here.
.subckt mirror_nmin IN OUT VSS
XREF IN IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XOUT OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
