* ccpair_p8 PMOS common-centroid pair

* Unit is W 2 um, L 0.5 um in two fingers of 1 um.
* Each device is four units in parallel, ABBA over BAAB.
* End dummies have every terminal on VDD and are left out here.
.subckt ccpair_p8 DA DB GA GB S VDD
XA DA GA S VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=8
XB DB GB S VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=8
.ends
