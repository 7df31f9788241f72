Specification table that 'signoff run signoff/tcam.toml' wrote to build/signoff/tcam/spec/table.md at commit 7d31fcd, copied unchanged below this line.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong MLSO values over a pattern set covering k = 0, 1, 2 and 16 | at most 0 | 0 |  | tt temp=0 vdd=1.08 | 0 | 0 | met |
| the same, over 40 fixed-seed mismatch samples at each corner | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| enable to MLSO of a matching word (ML0) | at most 1.5 | 1.4848 | ns | ss temp=85 vdd=1.08 | 1.0187 | 1.4848 | met |
| the same, over mismatch samples | at most 1.5 | 1.5934 | ns | ss sample 20 | 0.9552 | 1.5934 | missed |
| sensing energy per word at k = 1 over that of the conventional CR-MLSA at the same sense time | at most 0.8 | 1.0021 |  | ff temp=85 vdd=1.32 | 0.91463 | 1.0021 | missed |
| stretch goal for the same ratio | at most 0.6 | 0.95693 |  | ss | 0.94009 | 0.95693 | missed (stretch) |
| mean I_ML1 over mean I_ML0 over the sensing window | at most 0.75 | 0.7281 |  | ss temp=0 vdd=1.08 | 0.49408 | 0.7281 | met |
| the same, over mismatch samples | at most 0.75 | 0.7827 |  | ss sample 20 | 0.42546 | 0.7827 | missed |
| sigma over mean of I_BIAS across the eight words | at most 0.03 | 5.5293e-15 |  | tt temp=0 vdd=1.32 | 0 | 5.5293e-15 | met |
| the same, over mismatch samples | at most 0.03 | 0.019491 |  | ff sample 27 | 0.004902 | 0.019491 | met |
| block supply current in standby | at most 1 | 0.014592 | uA | tt | 0.014592 | 0.014592 | met |
| transistor-level write, read and search pattern test through the search controller | at most 0 |  |  |  |  |  | not measured |
| match vectors where the behavioural Verilog model and the transistor run disagree | at most 0 |  |  |  |  |  | not measured |
| area of the active-feedback MLSA cell | at most 30 | 128.65 | um2 | the bounding box of mlsa_af | 128.65 | 128.65 | missed (stretch) |
| the project's own row: writes of 1 and 0 into D0 and D1 through ideal bit-line drivers with a 500 ps word-line pulse whose storage node is on the wrong side of VDD/2 1 ns after the pulse | at most 0 | 0 |  | tt temp=0 vdd=1.08 | 0 | 0 | met |
| the project's own row: the same, over 40 fixed-seed mismatch samples at each corner | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| the project's own row: reads of a stored 1 and 0 in D0 and D1 from bit lines precharged to VDD and floating on 18 fF, with a 500 ps word-line pulse, that flip the storage node | at most 0 | 0 |  | tt temp=0 vdd=1.08 | 0 | 0 | met |
| the project's own row: the same, over 40 fixed-seed mismatch samples at each corner | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| printed only: static voltage noise margin from the N-curve of each storage node with the word line and both bit lines at VDD, worst of the four nodes | no limit | 399.11 | mV | tt temp=0 vdd=1.08 | 375.29 | 487.14 | measured (stretch) |
| printed only: highest bit-line level that still flips a stored 1 with the word line at VDD, worst of the four nodes | no limit | 307.97 | mV | tt temp=0 vdd=1.08 | 289.98 | 479.94 | measured (stretch) |
| printed only: the read margin over 40 fixed-seed mismatch samples at each corner | no limit | 396.24 | mV | tt sample 1 | 342.52 | 463.95 | measured (stretch) |
| printed only: the write margin over 40 fixed-seed mismatch samples at each corner | no limit | 365.96 | mV | tt sample 1 | 253.98 | 471.93 | measured (stretch) |
| the project's own row: bits read back wrong after every word's D0 and D1 rows are written with different data through the bit lines, with ideal bit-line drivers and sensing | at most 0 | 0 |  | tt | 0 | 0 | met |
| the project's own row: ML level that one conducting compare stack holds with the MLSA study's I_BIAS of 22 uA; the study's hand budget needs it below the 0.1 V at which a matching line's M2 leaves the triode region | at most 100 | 83.804 | mV | ss temp=85 vdd=1.08 | 44.064 | 83.804 | met |
| the project's own row: match-line capacitance per cell, largest word over 16, with every cell matching; the MLSA study sized the sense amplifier for 4.83 fF per cell | at most 4.83 | 2.491 | fF | ff | 2.4538 | 2.491 | met |
| printed only: the dummy word's match line less the largest word, with the far-end load | no limit | 29.413 | fF | tt | 27.852 | 30.314 | measured (stretch) |
| printed only: slowest 10 to 90 % rise of SL and SLB of columns 0 and 15 | no limit | 114.73 | ps | tt | 80.144 | 173.5 | measured (stretch) |
| printed only: slowest 90 to 10 % fall of SL and SLB of columns 0 and 15 | no limit | 114.25 | ps | tt | 81.588 | 179.94 | measured (stretch) |
| the project's own row: largest move of VBIAS, VFB or VRES within 300 ps of nine source switches closing at once, every line matching; a larger kick changes every word's current at the start of a search | at most 5 | 4.2717 | mV | ss temp=85 vdd=1.32 | 3.1598 | 4.2717 | met |
| the project's own row: largest move of VBIAS over the 1.5 ns after the switches close, every line matching; VBIAS sets every word's I_BIAS for the whole search | at most 5 | 3.9944 | mV | tt temp=85 vdd=1.32 | 3.3594 | 3.9944 | met |
| printed only: largest move of VFB over the 1.5 ns after the switches close, as the matching lines rise | no limit | 8.8081 | mV | tt temp=0 vdd=1.08 | 6.2594 | 11.274 | measured (stretch) |
| printed only: largest move of VRES over the 1.5 ns after the switches close, as the matching lines rise | no limit | 5.2802 | mV | tt temp=0 vdd=1.08 | 3.3957 | 7.1387 | measured (stretch) |
| the project's own row: cycles of a 1 ns clock from PD falling until VBIAS, VFB and VRES stay within 1 % of their final values; the search controller counts its hold-off in 12 bits | at most 4095 | 2182 |  | ss temp=85 vdd=1.08 | 1532 | 2182 | met |
| the project's own row: supply current of the bank with PD high, the larger of the reference sinks on and off, against the whole block's standby budget | at most 1 | 0.00066034 | uA | tt | 0.00066034 | 0.00066034 | met |
| the project's own row: block supply current with PD low and EN low between searches, leakage only; sources left on draw about 90 uA | at most 10 | 46.351 | uA | ss | 44.598 | 46.351 | missed |
| the project's own row: searches of mismatching words right after the controller's hold-off from PD falling that report a match | at most 0 | 0 |  | tt | 0 | 0 | met |
| the project's own row: wrong MLSO values of the search bench at ff, 1.32 V, 0 C with word 3, a k = 1 word, fed 42 mV above the supply, which puts its SP at about 530 mV when MLOFF rises, near the onset of a mismatch sample that turns into a match after MLOFF | at most 0 | 0 |  | ff | 0 | 0 | met |
| the project's own row: wrong MLSO values over 40 fixed-seed mismatch samples at ff, 1.08 V, 85 C, sampled 200 ps after MLOFF and again before EN falls | at most 0 | 0 |  | ff temp=85 vdd=1.08 sample 1 | 0 | 0 | met |
