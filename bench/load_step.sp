Paildo load step from 100 to 300 uA
.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.model ldo_controller_cosim d_cosim simulation="$ROOT/build/cosim/ldo_controller_cosim.so" delay=0.1n

vsupply rail 0 {vdd}
rsupply rail VIN 0.5
xdut VIN 0 VOUT VREF CLK RST_N ldo_top
xboard VOUT VREF CLK RST_N rail 0 board
vload VOUT load 0
iload load 0 PWL(0 100u 20u 100u 20.001u 300u)

.ic v(VOUT)=0.70 v(xboard.xoutput.plate)=0.70
* The PSP devices of the latch stop the default reltol with a timestep too small
* once in about 50 us of loop operation; 1e-4 runs through at twice the CPU time.
.options method=gear reltol=1e-4
.save v(VOUT) i(vload)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 40u uic
let vout = v(VOUT)
let iload = i(vload)
wrdata waves.txt vout iload
.endc
.end
