tcam8x16 wake-up search bench

* Supply every pin from its own source
Vdd VDD 0 {vdd}
Vsa VDDSA 0 {vdd}
Vml0 VDDML0 0 {vdd}
Vml1 VDDML1 0 {vdd}
Vml2 VDDML2 0 {vdd}
Vml3 VDDML3 0 {vdd}
Vml4 VDDML4 0 {vdd}
Vml5 VDDML5 0 {vdd}
Vml6 VDDML6 0 {vdd}
Vml7 VDDML7 0 {vdd}
Vml8 VDDML8 0 {vdd}

* Sink the reference currents
* The testbench stands in for the bias generator with ideal sinks, which keep sinking in power-down.
Ibias IBIAS 0 5u
Ifb IFB 0 15u

* Hold the bit lines high, since the bench only searches
Vbl BL 0 {vdd}
Vblb BLB 0 {vdd}

* Place the block
.include $ROOT/benches/tcam8x16_dut.inc

* Count the controller's hold-off in cycles of the fastest clock
* Search at 2176 cycles of 1 ns after PD falls, 6 cycles before the controller's hold-off of 2182,
* the bank's slowest wake-up over the grid and the corners. At 2182 the run at ff stops on a
* time step too small near the search.
.param hold_off_cycles=2176 clock_period=1n
.csparam hold_off={hold_off_cycles*clock_period} clock_period={clock_period}

* Release PD at 10 ns
* The run starts from the operating point with PD high, so the bias lines start at their
* power-down levels. PD passes half the supply at 10.025 ns.
.param wake_start=10.025n
Vpd PD 0 PWL(0 {vdd} 10n {vdd} 10.05n 0)

* Search twice right after the counted cycles
* The first EN passes half the supply exactly the counted cycles after PD, earlier than the
* controller's own EN, and each search holds EN for 4 ns. EN stays low for 1 ns between the
* searches, twice the shortest gap that the column allows. SLEN rises 200 ps before each EN.
.param first_search={wake_start + hold_off_cycles*clock_period}
.param second_search={first_search + 5n}
Ven EN 0 PWL(0 0 {first_search - 25p} 0 {first_search + 25p} {vdd}
+ {first_search + 3.975n} {vdd} {first_search + 4.025n} 0
+ {second_search - 25p} 0 {second_search + 25p} {vdd}
+ {second_search + 3.975n} {vdd} {second_search + 4.025n} 0)
Vslen SLEN 0 PWL(0 0 {first_search - 225p} 0 {first_search - 175p} {vdd}
+ {first_search + 3.975n} {vdd} {first_search + 4.025n} 0
+ {second_search - 225p} 0 {second_search - 175p} {vdd}
+ {second_search + 3.975n} {vdd} {second_search + 4.025n} 0)
.csparam wake_stop={second_search + 4.2n}

* Skip the plain Newton start of each operating point
* It never converges on the block and costs as many iterations as the gmin stepping that follows.
.option noopiter

* Solve with KLU
* It reads the same figures as the default solver, to six digits on one search, in about half
* the time on the extracted block.
.option klu

* Store mismatching words and apply the measurements
.include $ROOT/benches/wake_pattern_block.inc
.include $ROOT/benches/wake.control

.end
