Paildo steady state at one load
.param iload=200u
.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.model ldo_controller_cosim d_cosim simulation="$ROOT/build/cosim/ldo_controller_cosim.so" delay=0.1n

vsupply rail 0 {vdd}
rsupply rail VIN 0.5
xdut VIN 0 VOUT VREF CLK RST_N ldo_top
xboard VOUT VREF CLK RST_N rail 0 board
vload VOUT load 0
iload load 0 {iload}

* Start at VREF so that 20 us is enough to settle at every load.
.ic v(VOUT)=0.70 v(xboard.xoutput.plate)=0.70
* The PSP devices of the latch stop the default reltol with a timestep too small
* once in about 50 us of loop operation; 1e-4 runs through at twice the CPU time.
.options method=gear reltol=1e-4
.save v(VOUT) i(vsupply) i(vload) v(rail) v(RST_N)
* The controller's own clock and decision, which the quiescent bench replays for its power
.save v(xdut.clk_core) v(xdut.above_buffered)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 30u uic
let vout = v(VOUT)
let isupply = -i(vsupply)
let iload = i(vload)
let rail = v(rail)
let rst_n = v(RST_N)
let clk = v(xdut.clk_core)
let above = v(xdut.above_buffered)
wrdata waves.txt vout isupply iload rail rst_n clk above
.endc
.end
