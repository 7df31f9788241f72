* Search timing

* Raise SLEN at 100 ps and EN at 300 ps, hold EN for 22.5 ns, and end the run at 22.9 ns.
* EN stays high about 20 ns after MLOFF, so a result that is not held shows in the second sample.
Vslen SLEN 0 PWL(0 0 100p 0 150p {vdd})
Ven EN 0 PWL(0 0 300p 0 350p {vdd} 22.8n {vdd} 22.85n 0)
.csparam search_stop=22.9n search_max_step=100p

* Force 20 ps steps through the first 2.8 ns
* The breakpoints of this source cap the step, and the 100 ps limit of the run holds after them.
Rstep STEP 0 1meg
Vstep STEP 0 PWL(0p 0 20p 1 40p 0 60p 1 80p 0 100p 1 120p 0 140p 1 160p 0 180p 1 200p 0 220p 1
+ 240p 0 260p 1 280p 0 300p 1 320p 0 340p 1 360p 0 380p 1 400p 0 420p 1 440p 0 460p 1 480p 0
+ 500p 1 520p 0 540p 1 560p 0 580p 1 600p 0 620p 1 640p 0 660p 1 680p 0 700p 1 720p 0 740p 1
+ 760p 0 780p 1 800p 0 820p 1 840p 0 860p 1 880p 0 900p 1 920p 0 940p 1 960p 0 980p 1 1000p 0
+ 1020p 1 1040p 0 1060p 1 1080p 0 1100p 1 1120p 0 1140p 1 1160p 0 1180p 1 1200p 0 1220p 1
+ 1240p 0 1260p 1 1280p 0 1300p 1 1320p 0 1340p 1 1360p 0 1380p 1 1400p 0 1420p 1 1440p 0
+ 1460p 1 1480p 0 1500p 1 1520p 0 1540p 1 1560p 0 1580p 1 1600p 0 1620p 1 1640p 0 1660p 1
+ 1680p 0 1700p 1 1720p 0 1740p 1 1760p 0 1780p 1 1800p 0 1820p 1 1840p 0 1860p 1 1880p 0
+ 1900p 1 1920p 0 1940p 1 1960p 0 1980p 1 2000p 0 2020p 1 2040p 0 2060p 1 2080p 0 2100p 1
+ 2120p 0 2140p 1 2160p 0 2180p 1 2200p 0 2220p 1 2240p 0 2260p 1 2280p 0 2300p 1 2320p 0
+ 2340p 1 2360p 0 2380p 1 2400p 0 2420p 1 2440p 0 2460p 1 2480p 0 2500p 1 2520p 0 2540p 1
+ 2560p 0 2580p 1 2600p 0 2620p 1 2640p 0 2660p 1 2680p 0 2700p 1 2720p 0 2740p 1 2760p 0
+ 2780p 1 2800p 0)
