mirror_p4 ratio bench

* Sink 10 uA out of IN and hold OUT at VDD/2
* Keep the control block to the two sense sources, since the meter test runs it alone

Vdd VDD 0 {vdd}
Xdut IN OUT VDD mirror_p4
Vsense_in IN nsink 0
Isink nsink 0 10u
Vsense_out OUT 0 {vdd/2}

.control
set num_threads=1
set numdgt=10
op
let ratio = i(vsense_out)/(4*i(vsense_in))
let ratio_error = abs(ratio-1)
print ratio
print ratio_error
.endc

.end
