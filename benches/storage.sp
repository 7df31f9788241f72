tcam_cell storage bench

* Supply the cell and hold both compare stacks off
Vdd VDD 0 {vdd}
Vml ML 0 {vdd}
Vsl SL 0 0
Vslb SLB 0 0

* Place the cell
* D0 starts at 0 and D1 at 1, so that every write of the schedule flips its storage cell.
Xdut ML SL SLB BL BLB WL0 WL1 VDD 0 tcam_cell
.ic v(xdut.d0)=0 v(xdut.d0b)={vdd} v(xdut.d1)={vdd} v(xdut.d1b)=0

* Load each bit line with the rest of its column
* The column holds nine cells, eight tcam_cell and the tcam_dummy, each with two access drains on BL.
* The other eight cells add 16 drains of 0.203 fF, the budget bench's 0.508 fF for a 0.5 um drain
* (doc/reports/study/budget.txt, tt) scaled to 0.2 um, which makes 3.25 fF. The wire is taken as
* 3.5 um of minimum Metal2 per cell, as the MLSA study takes a search line, at 0.462 fF/um
* (doc/reports/study/wire.txt), which makes 14.55 fF over nine cells. The sum, 17.8 fF, is
* rounded up to 18 fF, since a heavier line holds the read disturb longer.
Cbl BL 0 18f
Cblb BLB 0 18f

* Drive the bit lines
* The testbench stands in for the write drivers and the precharge with ideal sources behind
* 1 Ohm switches. CONNECT opens the switches while a read's word line is high, so that both
* lines float from VDD. The DC values, switches closed and both lines at VDD, set the read
* condition of the static sweeps.
.model bitline_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Sbl DRIVE_BL BL CONNECT 0 bitline_switch
Sblb DRIVE_BLB BLB CONNECT 0 bitline_switch

* Force the storage nodes for the N-curves
* The control block sets the resistors of d0 and d1, then those of d0b and d1b, to 2 mOhm for a
* sweep, and reads each node's current in its sense source. At 1e15 Ohm they leave the other
* analyses alone.
Vforce FORCE 0 dc 0
Vsense_d0 FORCE_D0 FORCE 0
Vsense_d0b FORCE_D0B FORCE 0
Vsense_d1 FORCE_D1 FORCE 0
Vsense_d1b FORCE_D1B FORCE 0
Rforce_d0 FORCE_D0 xdut.d0 1e15
Rforce_d0b FORCE_D0B xdut.d0b 1e15
Rforce_d1 FORCE_D1 xdut.d1 1e15
Rforce_d1b FORCE_D1B xdut.d1b 1e15

* Hold a stored 1 at the start of each write sweep
* A write sweep starts with its bit-line drive 50 mV above VDD, where these ideal switches tie
* the nodes on that side to VDD; they let go below VDD + 25 mV. A DC sweep starts from a fresh
* operating point, which finds the symmetric cell at its metastable point without them.
.model hold_switch sw vt=0.025 vh=0.005 ron=1 roff=1e15
Shold_d0 VDD xdut.d0 DRIVE_BL VDD hold_switch
Shold_d1 VDD xdut.d1 DRIVE_BL VDD hold_switch
Shold_d0b VDD xdut.d0b DRIVE_BLB VDD hold_switch
Shold_d1b VDD xdut.d1b DRIVE_BLB VDD hold_switch

* Apply the schedule
* One operation every 2.5 ns, in the order of the vectors below. A word line rises 0.50 to 0.55 ns
* into its slot and falls 1.00 to 1.05 ns, a pulse of 500 ps between the half-supply points.
* Write data is on the bit lines from 0.20 ns to 1.35 ns, and a read floats them from 0.30 ns to
* 1.35 ns. The DC values hold both word lines high for the static sweeps.
Vwl0 WL0 0 dc {vdd} PWL(0 0 0.5n 0 0.55n {vdd} 1n {vdd} 1.05n 0
+ 5.5n 0 5.55n {vdd} 6n {vdd} 6.05n 0 10.5n 0 10.55n {vdd} 11n {vdd} 11.05n 0
+ 15.5n 0 15.55n {vdd} 16n {vdd} 16.05n 0 20.5n 0 20.55n {vdd} 21n {vdd} 21.05n 0)
Vwl1 WL1 0 dc {vdd} PWL(0 0 3n 0 3.05n {vdd} 3.5n {vdd} 3.55n 0
+ 8n 0 8.05n {vdd} 8.5n {vdd} 8.55n 0 13n 0 13.05n {vdd} 13.5n {vdd} 13.55n 0
+ 18n 0 18.05n {vdd} 18.5n {vdd} 18.55n 0 23n 0 23.05n {vdd} 23.5n {vdd} 23.55n 0)
Vdrive_bl DRIVE_BL 0 dc {vdd} PWL(0 {vdd} 2.7n {vdd} 2.75n 0 3.8n 0 3.85n {vdd}
+ 10.2n {vdd} 10.25n 0 11.3n 0 11.35n {vdd} 22.7n {vdd} 22.75n 0 23.8n 0 23.85n {vdd})
Vdrive_blb DRIVE_BLB 0 dc {vdd} PWL(0 {vdd} 0.2n {vdd} 0.25n 0 1.3n 0 1.35n {vdd}
+ 12.7n {vdd} 12.75n 0 13.8n 0 13.85n {vdd} 20.2n {vdd} 20.25n 0 21.3n 0 21.35n {vdd})
Vconnect CONNECT 0 dc 1 PWL(0 1 5.3n 1 5.35n 0 6.3n 0 6.35n 1 7.8n 1 7.85n 0 8.8n 0 8.85n 1
+ 15.3n 1 15.35n 0 16.3n 0 16.35n 1 17.8n 1 17.85n 0 18.8n 0 18.85n 1)

* Name the operations
* A write stores its value, and a read expects the value that the schedule left there.
.control
compose storage_cells values 0 1 0 1 0 1 0 1 0 1
compose storage_writes values 1 1 0 0 1 1 0 0 1 1
compose storage_values values 1 0 1 0 0 1 0 1 1 0
let storage_stop = 25n
.endc

* Measure
.include $ROOT/benches/storage.control

.end
