tcam_array match-line capacitance bench

* Charge each match line in turn from an ideal current source
* Every cell stores X and SLEN is high with a key, so one search-line device of each cell
* conducts onto a data device that is off, as in a search where every cell of the word matches.
* C = (charge from the source) / (rise of ML) over 0.1 V to 0.5 V, with the other lines at 0 V.

Vdd VDD 0 {vdd}

* Search for the key 1010...10
* Even columns have KEY low, so SLB is high, odd columns KEY high, so SL is high. A cell left
* with D0 = 1 in an even column or D1 = 1 in an odd one would hold its line near 0 V, so the
* run would fail rather than read a wrong figure.
Vslen SLEN 0 {vdd}

* Write X into every cell
* All word lines rise together with BL low and BLB high for 500 ps, which writes D0 = D1 = 0.
* BL then returns to VDD, as it is precharged during a search.
Vwl WL 0 PWL(0 0 0.1n 0 0.15n {vdd} 0.65n {vdd} 0.7n 0)
Vbl BL 0 PWL(0 0 0.9n 0 0.95n {vdd})
Vblb BLB 0 {vdd}

* Place the array
Xdut 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD SLEN ML0 ML1 ML2 ML3 ML4 ML5 ML6 ML7 ML8 WL WL
+ WL WL WL WL WL WL WL WL WL WL WL WL WL WL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BLB BLB
+ BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB VDD 0 tcam_array

* Hold each line at 0 V outside its own slot
* The testbench holds the lines with ideal switches of 1 Ohm. Word k has 2 + 6 k ns to 7.5 + 6 k ns.
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vhold0 HOLD0 0 PWL(0 1 2n 1 2.01n 0 7.5n 0 7.51n 1)
Vhold1 HOLD1 0 PWL(0 1 8n 1 8.01n 0 13.5n 0 13.51n 1)
Vhold2 HOLD2 0 PWL(0 1 14n 1 14.01n 0 19.5n 0 19.51n 1)
Vhold3 HOLD3 0 PWL(0 1 20n 1 20.01n 0 25.5n 0 25.51n 1)
Vhold4 HOLD4 0 PWL(0 1 26n 1 26.01n 0 31.5n 0 31.51n 1)
Vhold5 HOLD5 0 PWL(0 1 32n 1 32.01n 0 37.5n 0 37.51n 1)
Vhold6 HOLD6 0 PWL(0 1 38n 1 38.01n 0 43.5n 0 43.51n 1)
Vhold7 HOLD7 0 PWL(0 1 44n 1 44.01n 0 49.5n 0 49.51n 1)
Vhold8 HOLD8 0 PWL(0 1 50n 1 50.01n 0 55.5n 0 55.51n 1)

Shold0 ML0 0 HOLD0 0 hold_switch
Shold1 ML1 0 HOLD1 0 hold_switch
Shold2 ML2 0 HOLD2 0 hold_switch
Shold3 ML3 0 HOLD3 0 hold_switch
Shold4 ML4 0 HOLD4 0 hold_switch
Shold5 ML5 0 HOLD5 0 hold_switch
Shold6 ML6 0 HOLD6 0 hold_switch
Shold7 ML7 0 HOLD7 0 hold_switch
Shold8 ML8 0 HOLD8 0 hold_switch

* Charge the line from 10 uA in its slot
* The ideal source starts as the switch opens, and Vcharge senses its current. A slot of 5.5 ns
* takes a line of 110 fF to 0.5 V, and the dummy word's line is about 70 fF.
.param i_charge=10u
Icharge0 0 FEED0 PWL(0 0 2n 0 2.01n {i_charge} 7.5n {i_charge} 7.51n 0)
Icharge1 0 FEED1 PWL(0 0 8n 0 8.01n {i_charge} 13.5n {i_charge} 13.51n 0)
Icharge2 0 FEED2 PWL(0 0 14n 0 14.01n {i_charge} 19.5n {i_charge} 19.51n 0)
Icharge3 0 FEED3 PWL(0 0 20n 0 20.01n {i_charge} 25.5n {i_charge} 25.51n 0)
Icharge4 0 FEED4 PWL(0 0 26n 0 26.01n {i_charge} 31.5n {i_charge} 31.51n 0)
Icharge5 0 FEED5 PWL(0 0 32n 0 32.01n {i_charge} 37.5n {i_charge} 37.51n 0)
Icharge6 0 FEED6 PWL(0 0 38n 0 38.01n {i_charge} 43.5n {i_charge} 43.51n 0)
Icharge7 0 FEED7 PWL(0 0 44n 0 44.01n {i_charge} 49.5n {i_charge} 49.51n 0)
Icharge8 0 FEED8 PWL(0 0 50n 0 50.01n {i_charge} 55.5n {i_charge} 55.51n 0)

Vcharge0 FEED0 ML0 0
Vcharge1 FEED1 ML1 0
Vcharge2 FEED2 ML2 0
Vcharge3 FEED3 ML3 0
Vcharge4 FEED4 ML4 0
Vcharge5 FEED5 ML5 0
Vcharge6 FEED6 ML6 0
Vcharge7 FEED7 ML7 0
Vcharge8 FEED8 ML8 0

* Clamp each line near 1.2 V
* Stop the ideal source from driving a charged line far above the supply. The ideal diode to
* 0.7 V is reverse biased by 0.2 V at the window's top, where it leaks about 1e-14 A.
.model clamp_diode d is=1e-14 n=1
Vclamp CLAMP 0 0.7
Dclamp0 ML0 CLAMP clamp_diode
Dclamp1 ML1 CLAMP clamp_diode
Dclamp2 ML2 CLAMP clamp_diode
Dclamp3 ML3 CLAMP clamp_diode
Dclamp4 ML4 CLAMP clamp_diode
Dclamp5 ML5 CLAMP clamp_diode
Dclamp6 ML6 CLAMP clamp_diode
Dclamp7 ML7 CLAMP clamp_diode
Dclamp8 ML8 CLAMP clamp_diode

* Solve with KLU
* It takes about half the time of the default solver on the extracted array.
.option klu

* Apply the measurements
.include $ROOT/benches/mlcap.control

.end
