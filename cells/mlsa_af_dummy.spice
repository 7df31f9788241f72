* mlsa_af_dummy active-feedback MLSA of the dummy word

* MB sits in the bias bank with its source on XB and its drain on SP.
* MF carries I_FB into MLS, the match-line side of M2.
* SWOFF is high between searches and after MLOFF, and RST follows it.
.subckt mlsa_af_dummy ML MLSO EN RST SWOFF VDDML VDDSA VSS VBIAS VFB VRES XB SP MLS FB

* Switch the sources on the supply side
XMSB XB SWOFF VDDML VDDML sg13_lv_pmos w=2u l=0.13u
XMSF XS SWOFF VDDML VDDML sg13_lv_pmos w=6u l=0.13u

* Grade I_FB with the feedback node
XSF XF FB XS VDDML sg13_lv_pmos w=6u l=0.13u
XMF MLS VFB XF VDDSA sg13_lv_pmos w=4u l=0.13u ng=8

* Separate the sense node from the match line
XM2 SP VRES MLS VSS sg13_lv_nmos w=3u l=0.13u

* Sense the match-line current
XRS MLS ML VSS rsil w=0.5e-6 l=12.5e-6 b=0 m=1

* Amplify SP onto FB against a small load
* The load's gate is on VBIAS, so that its current follows I_BIAS at about 1/50.
XM1 FB SP VSS VSS sg13_lv_nmos w=1u l=0.13u
XM3 FB VBIAS VDDSA VDDSA sg13_lv_pmos w=0.15u l=2u

* Decide with a narrow low-threshold inverter
* The dummy's inverter is narrower than a word's, so that MLOFF trails the matching words.
XIP MLSO FB VDDSA VDDSA sg13_lv_pmos w=0.3u l=0.13u
XIN MLSO FB VSS VSS sg13_lv_nmos w=1u l=0.13u

* Hold a match after the sources shut
XK1 FB MLSO K VSS sg13_lv_nmos w=0.3u l=0.13u
XK2 K EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Reset ML, MLS and SP, and precharge FB
XR1 ML RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR2 MLS RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR3 SP RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP FB EN VDDSA VDDSA sg13_lv_pmos w=0.3u l=0.13u
.ends
