* bias_bank schematic bias bank of the active-feedback block

* IBIAS and IFB are drawn out of the block by the bias generator.
* Each word's MB has its source on the word's switched node S and its drain on D.
* MF sits in each MLSA and takes VFB from here.
.subckt bias_bank VDDSA VSS IBIAS IFB PD VBIAS VFB VRES
+ S0 S1 S2 S3 S4 S5 S6 S7 S8
+ D0 D1 D2 D3 D4 D5 D6 D7 D8

* Invert PD
XPDP PDB PD VDDSA VDDSA sg13_lv_pmos w=0.6u l=0.13u
XPDN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Master of I_BIAS at a quarter of an output
* A quarter-size copy of the word's source switch sits above the master, so that both see the same drop.
XMBS MASTER VSS VDDSA VDDSA sg13_lv_pmos w=0.5u l=0.13u
XMBM VBIAS VBIAS MASTER VDDSA sg13_lv_pmos w=0.5u l=0.5u
XPBS VBIAS PDB IBIAS VSS sg13_lv_nmos w=2u l=0.13u
XPBC IBIAS PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPBU VBIAS PDB VDDSA VDDSA sg13_lv_pmos w=0.5u l=0.13u

* Master of I_FB at the narrowest width
* Its current flows for as long as PD is low, so the smallest master keeps that overhead low.
XMFM VFB VFB VDDSA VDDSA sg13_lv_pmos w=0.15u l=0.13u
XPFS VFB PDB IFB VSS sg13_lv_nmos w=2u l=0.13u
XPFC IFB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPFU VFB PDB VDDSA VDDSA sg13_lv_pmos w=0.5u l=0.13u

* Make VRES from a replica of M2's length
* Four 0.15 um fingers carry about 1.1 times I_BIAS at the current density of the first single finger, so VRES
* exceeds the gate drive that M2 needs for I_BIAS by the separation level. The single finger's threshold
* mismatch moved VRES of every word at once and gave wrong matches over the samples.
XRSP VRES VBIAS VDDSA VDDSA sg13_lv_pmos w=2.6u l=0.5u
XRSN VRES VRES VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4
XRSD VRES PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Decouple the bias lines
XCB VDDSA VBIAS VDDSA VDDSA sg13_lv_pmos w=10u l=1u m=75
XCF VDDSA VFB VDDSA VDDSA sg13_lv_pmos w=10u l=1u m=20
XCR VSS VRES VSS VSS sg13_lv_nmos w=12.5u l=1u m=25

* Source I_BIAS into each word
XMB0 D0 VBIAS S0 VDDSA sg13_lv_pmos w=2u l=0.5u ng=4
XMB1 D1 VBIAS S1 VDDSA sg13_lv_pmos w=2u l=0.5u ng=4
XMB2 D2 VBIAS S2 VDDSA sg13_lv_pmos w=2u l=0.5u ng=4
XMB3 D3 VBIAS S3 VDDSA sg13_lv_pmos w=2u l=0.5u ng=4
XMB4 D4 VBIAS S4 VDDSA sg13_lv_pmos w=2u l=0.5u ng=4
XMB5 D5 VBIAS S5 VDDSA sg13_lv_pmos w=2u l=0.5u ng=4
XMB6 D6 VBIAS S6 VDDSA sg13_lv_pmos w=2u l=0.5u ng=4
XMB7 D7 VBIAS S7 VDDSA sg13_lv_pmos w=2u l=0.5u ng=4
XMB8 D8 VBIAS S8 VDDSA sg13_lv_pmos w=2u l=0.5u ng=4
.ends
