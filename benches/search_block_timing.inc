* Block search timing

* Raise SLEN at 100 ps and EN at 650 ps, hold EN until 8 ns, and end the run at 8.2 ns.
* SLEN is high 0.5 ns before EN starts to rise, so that the search lines have settled. MLOFF
* comes about 2 ns after EN at ss, so EN stays high at least 5 ns after it.
Vslen SLEN 0 PWL(0 0 100p 0 150p {vdd})
Ven EN 0 PWL(0 0 650p 0 700p {vdd} 8n {vdd} 8.05n 0)

* Cap the step at 40 ps for the whole run
* ngspice 45 keeps one cap through a transient, and a second transient or a source of
* breakpoints costs more than the finer cap in the hold. 40 ps reads t_ml0 at most 4 ps later
* than 20 ps on the extracted block at tt, ss and ff, for about three quarters of the time points.
.csparam search_stop=8.2n search_max_step=40p
