* ccpair_nmin NMOS common-centroid pair, smallest size

* Unit is W 0.15 um, L 0.13 um in one finger.
* Each device is four units in parallel, ABBA over BAAB.
* End dummies have every terminal on VSS and are left out here.
.subckt ccpair_nmin DA DB GA GB S VSS
XA DA GA S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
XB DB GB S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
.ends
