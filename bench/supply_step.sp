Paildo supply step of 50 mV down at 200 uA
.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.model ldo_controller_cosim d_cosim simulation="$ROOT/build/cosim/ldo_controller_cosim.so" delay=0.1n

vsupply rail 0 PWL(0 {vdd} 25u {vdd} 25.001u {vdd-0.05})
rsupply rail VIN 0.5
xdut VIN 0 VOUT VREF CLK RST_N ldo_top
xboard VOUT VREF CLK RST_N rail 0 board
iload VOUT 0 200u

.ic v(VOUT)=0.70 v(xboard.xoutput.plate)=0.70
* The PSP devices of the latch stop the default reltol with a timestep too small
* once in about 50 us of loop operation; 1e-4 runs through at twice the CPU time.
.options method=gear reltol=1e-4
.save v(VOUT) v(rail)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 35u uic
let vout = v(VOUT)
let rail = v(rail)
wrdata waves.txt vout rail
.endc
.end
