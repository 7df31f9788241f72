* ccpair_pmin PMOS common-centroid pair, smallest size

* Unit is W 0.15 um, L 0.13 um in one finger.
* Each device is four units in parallel, ABBA over BAAB.
* End dummies have every terminal on VDD and are left out here.
.subckt ccpair_pmin DA DB GA GB S VDD
XA DA GA S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4
XB DB GB S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4
.ends
