* srcoff_latch source shut-off latch and switch drivers

* MLOFF sets SRCOFF, and only EN low clears it.
* SWOFF = SRCOFF or not EN drives the source switches of every word.
* RST follows SWOFF two stages later when a search starts, so the resets let go only after the
* sources are on, and rises one stage after SRCOFFB when MLOFF ends it, before the sources shut.
.subckt srcoff_latch MLOFF EN SRCOFF SWOFF RST VDDSA VSS

* Invert EN
XENP ENB EN VDDSA VDDSA sg13_lv_pmos w=0.6u l=0.13u
XENN ENB EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* Latch SRCOFF with two NOR gates
* MLOFF pulls SRCOFFB down through one wide NMOS against the PMOS that SRCOFF turns off.
XQP1 QN1 ENB VDDSA VDDSA sg13_lv_pmos w=1.2u l=0.13u
XQP2 SRCOFF SRCOFFB QN1 VDDSA sg13_lv_pmos w=1.2u l=0.13u
XQN1 SRCOFF ENB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XQN2 SRCOFF SRCOFFB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XBP2 SRCOFFB SRCOFF VDDSA VDDSA sg13_lv_pmos w=1.2u l=0.13u
XBN1 SRCOFFB MLOFF VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XBN2 SRCOFFB SRCOFF VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* Gate the switches with EN and not SRCOFF
XGP1 SWN SRCOFFB VDDSA VDDSA sg13_lv_pmos w=2u l=0.13u
XGP2 SWN EN VDDSA VDDSA sg13_lv_pmos w=2u l=0.13u
XGN1 SWN SRCOFFB GN VSS sg13_lv_nmos w=2u l=0.13u
XGN2 GN EN VSS VSS sg13_lv_nmos w=2u l=0.13u

* Drive the switch gates of nine words
XD1P SWI SWN VDDSA VDDSA sg13_lv_pmos w=4u l=0.13u
XD1N SWI SWN VSS VSS sg13_lv_nmos w=2u l=0.13u
XD2P SWOFF SWI VDDSA VDDSA sg13_lv_pmos w=16u l=0.13u
XD2N SWOFF SWI VSS VSS sg13_lv_nmos w=8u l=0.13u

* Drive the resets from RSTB and SRCOFFB
XR1P RSTB SWOFF VDDSA VDDSA sg13_lv_pmos w=1.2u l=0.13u
XR1N RSTB SWOFF VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR2P RST RSTB VDDSA VDDSA sg13_lv_pmos w=4u l=0.13u
XR2N RST RSTB RN VSS sg13_lv_nmos w=4u l=0.13u
XRSP RST SRCOFFB VDDSA VDDSA sg13_lv_pmos w=8u l=0.13u
XRSN RN SRCOFFB VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends
