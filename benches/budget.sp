match line budget capacitance bench

* Measure each capacitance by charge over a triangle
* Drive each node up a 2 ns ramp and back down from its own source, and take C = (Q_up - Q_down) / (2 dV).
* The leakage is the same on both ramps, so it drops out; a 20 ns ramp gives the same figures within 0.2%.

Vdd VDD 0 {vdd}

* Hold one search-line device off
* Tie its source to VSS, where the conducting data device of a matching cell holds it.
Vml_off ML_OFF 0 PWL(0 0 0.5n 0 2.5n 0.2 4.5n 0)
Xsearch_off ML_OFF 0 0 0 sg13_lv_nmos w=0.5u l=0.13u

* Turn one search-line device on
Vml_on ML_ON 0 PWL(0 0 0.5n 0 2.5n 0.2 4.5n 0)
Xsearch_on ML_ON VDD STACK_ON 0 sg13_lv_nmos w=0.5u l=0.13u
Xdata_on STACK_ON 0 0 0 sg13_lv_nmos w=0.8u l=0.13u

* Search one matching cell
* Store a 1 with .ic and search for a 1, so that XS1 conducts onto a data device that is off and XS0 is off over one that is on.
Vml_cell ML_CELL 0 PWL(0 0 0.5n 0 2.5n 0.2 4.5n 0)
Xcell ML_CELL VDD 0 VDD VDD 0 0 VDD 0 tcam_cell
.ic v(xcell.d0)={vdd} v(xcell.d0b)=0 v(xcell.d1)=0 v(xcell.d1b)={vdd}

* Swing an NMOS gate about 0.5 V
Vgate GATE 0 PWL(0 0.49 0.5n 0.49 2.5n 0.51 4.5n 0.49)
Xgate 0 GATE 0 0 sg13_lv_nmos w=1u l=0.13u

* Swing a PMOS drain about 0.3 V
* Give the body its own source, whose current is the drain junction's alone; the drain's own source also carries the gate overlap.
Vdrain DRAIN 0 PWL(0 0.29 0.5n 0.29 2.5n 0.31 4.5n 0.29)
Vbody BODY 0 {vdd}
Xdrain DRAIN VDD VDD BODY sg13_lv_pmos w=4u l=1u

* Hold a conducting compare stack at 30 mV
* Both gates at VDD, as in a mismatching cell, so that the stack's resistance sets the ML1 level.
Vstack STACK 0 0.03
Xstack_search STACK VDD STACK_MID 0 sg13_lv_nmos w=0.5u l=0.13u
Xstack_data STACK_MID VDD 0 0 sg13_lv_nmos w=0.8u l=0.13u

.control
set num_threads=1
set numdgt=6

* Run the triangles
echo "budget: running the 4.5 ns triangle transient"
tran 5p 4.5n
echo "budget: integrating the source currents"

* Read the off drain from ML_OFF's charge, 0 to 0.2 V
* Send each measure to /dev/null, so that only the figures print as name = number.
meas tran q_off_up integ i(vml_off) from=0.5n to=2.5n > /dev/null
meas tran q_off_down integ i(vml_off) from=2.5n to=4.5n > /dev/null
let c_sl_drain_off_ff = 1e15*(q_off_down - q_off_up)/(2*0.2)

* Read the on stack from ML_ON's charge, 0 to 0.2 V
meas tran q_on_up integ i(vml_on) from=0.5n to=2.5n > /dev/null
meas tran q_on_down integ i(vml_on) from=2.5n to=4.5n > /dev/null
let c_sl_on_stack_ff = 1e15*(q_on_down - q_on_up)/(2*0.2)

* Read the whole cell from ML_CELL's charge, 0 to 0.2 V
meas tran q_cell_up integ i(vml_cell) from=0.5n to=2.5n > /dev/null
meas tran q_cell_down integ i(vml_cell) from=2.5n to=4.5n > /dev/null
let c_cell_devices_ff = 1e15*(q_cell_down - q_cell_up)/(2*0.2)

* Read the gate from GATE's charge, 0.49 to 0.51 V
* Divide the whole gate charge by W L, so the figure holds the overlaps and fringes too.
meas tran q_gate_up integ i(vgate) from=0.5n to=2.5n > /dev/null
meas tran q_gate_down integ i(vgate) from=2.5n to=4.5n > /dev/null
let c_gate_nmos_ff_per_um2 = 1e15*(q_gate_down - q_gate_up)/(2*0.02)/(1*0.13)

* Read the junction from BODY's charge, drain 0.29 to 0.31 V
* Keep the sign here, since the body returns the charge that the drain takes.
meas tran q_body_up integ i(vbody) from=0.5n to=2.5n > /dev/null
meas tran q_body_down integ i(vbody) from=2.5n to=4.5n > /dev/null
let c_drain_pmos_ff_per_um = 1e15*(q_body_up - q_body_down)/(2*0.02)/4

* Read the stack's resistance at the end of the run
meas tran stack_current find i(vstack) at=4.4n > /dev/null
let r_stack_kohm = -0.03/stack_current/1000

* Print the figures
print c_sl_drain_off_ff
print c_sl_on_stack_ff
print c_cell_devices_ff
print c_gate_nmos_ff_per_um2
print c_drain_pmos_ff_per_um
print r_stack_kohm
.endc

.end
