* RUN LENGTH
* The load ramp of board_load, 1.5 us for the loop to settle after it, and the window (paildo/post.py)
.param ramp={iload/min(60, iload/1.5u) + 1.5u}
.csparam tstop={0.5u + ramp + 1.5u + window}

.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.include bench/regulator.spice

vsupply rail 0 {vdd}
vload VOUT load 0
xload load 0 board_load level={iload}

.include bench/regulated_start.spice

.save v(VOUT) i(vsupply) i(vload) v(rail) v(RST_N)
* The controller's own clock and decision, which the quiescent bench replays for its power
.save v(xdut.clk_core) v(xdut.above_buffered)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&tstop
let vout = v(VOUT)
let isupply = -i(vsupply)
let iload = i(vload)
let rail = v(rail)
let rst_n = v(RST_N)
let clk = v(xdut.clk_core)
let above = v(xdut.above_buffered)
wrdata waves.txt vout isupply iload rail rst_n clk above
.endc
