* mlsa_cr conventional current-race match-line sense amplifier

* MB sits in the bias bank with its source on XB and its drain on MLS.
* M1 senses the match line itself, so the line must reach M1's decision level.
.subckt mlsa_cr ML MLSO EN RST SWOFF VDDML VDDSA VSS VBIAS XB MLS FB

* Switch the source on the supply side
XMSB XB SWOFF VDDML VDDML sg13_lv_pmos w=2u l=0.13u

* Sense the match-line current
XRS MLS ML VSS rsil w=0.5e-6 l=12.5e-6 b=0 m=1

* Amplify ML onto FB against a small load
XM1 FB ML VSS VSS sg13_lv_nmos w=1u l=0.13u
XM3 FB VBIAS VDDSA VDDSA sg13_lv_pmos w=0.15u l=2u

* Decide with a low-threshold inverter
XIP MLSO FB VDDSA VDDSA sg13_lv_pmos w=0.74u l=0.13u
XIN MLSO FB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* Hold a match after the source shuts
XK1 FB MLSO K VSS sg13_lv_nmos w=0.3u l=0.13u
XK2 K EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Reset ML and MLS, and precharge FB
XR1 ML RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR2 MLS RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP FB EN VDDSA VDDSA sg13_lv_pmos w=0.3u l=0.13u
.ends
