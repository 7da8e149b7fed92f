Paildo supply step of 50 mV down at 200 uA
.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.include bench/regulator.spice

vsupply rail 0 PWL(0 {vdd} 9u {vdd} 9.001u {vdd-0.05})
vload VOUT load 0
* Ramp to 200 uA, settled by 6.9 us, and the supply step at 9 us
xload load 0 board_load level=200u

.include bench/regulated_start.spice
.save v(VOUT) i(vload) v(rail) v(RST_N)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 12u
let vout = v(VOUT)
let iload = i(vload)
let rail = v(rail)
let rst_n = v(RST_N)
wrdata waves.txt vout iload rail rst_n
.endc
.end
