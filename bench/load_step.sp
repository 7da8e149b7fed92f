Paildo load step from 100 to 300 uA
.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.include bench/regulator.spice

vsupply rail 0 {vdd}
vload VOUT load 0
* Ramp to 100 uA, settled by 5.2 us, and a step of 200 uA at 7.5 us
xload load 0 board_load level=100u
istep load 0 PWL(0 0 7.5u 0 7.501u 200u)

.include bench/regulated_start.spice
.save v(VOUT) i(vload) v(rail) v(RST_N)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 18.5u
let vout = v(VOUT)
let iload = i(vload)
let rail = v(rail)
let rst_n = v(RST_N)
wrdata waves.txt vout iload rail rst_n
.endc
.end
