* mirror_n8 NMOS 1:8 current mirror

* Unit is W 2 um, L 0.5 um in two fingers of 1 um.
* End dummies have every terminal on VSS and are left out here.
.subckt mirror_n8 IN OUT VSS
XREF IN IN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
XOUT OUT IN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=16
.ends
