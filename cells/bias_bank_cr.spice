* bias_bank_cr schematic bias bank of the conventional block

* The bank of the reference block has no feedback devices and no VRES.
* Each word's MB has its source on the word's switched node S and its drain on D.
.subckt bias_bank_cr VDDSA VSS IBIAS PD VBIAS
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

* Decouple the bias line
XCB VDDSA VBIAS VDDSA VDDSA sg13_lv_pmos w=10u l=1u m=125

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
