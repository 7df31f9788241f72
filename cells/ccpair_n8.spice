* ccpair_n8 NMOS common-centroid pair

* Unit is W 2 um, L 0.5 um in two fingers of 1 um.
* Each device is four units in parallel, ABBA over BAAB.
* End dummies have every terminal on VSS and are left out here.
.subckt ccpair_n8 DA DB GA GB S VSS
XA DA GA S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=8
XB DB GB S VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=8
.ends
