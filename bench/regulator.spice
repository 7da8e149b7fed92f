* MACRO ON THE BOARD
* The supply source and the load are the deck's own.
.model ldo_controller_cosim d_cosim simulation="$ROOT/build/cosim/ldo_controller_cosim.so" delay=0.1n
rsupply rail VIN 0.5
xdut VIN 0 VOUT VREF CLK RST_N ldo_top
xboard VOUT VREF CLK RST_N rail 0 board

* The PSP devices of the latch stop the default reltol with a timestep too small once in about
* 50 us of loop operation, and so did 2e-4 once in ten runs, so reltol is 1e-4. ngspice cuts the
* truncation tolerance to 1 for the XSPICE bridges, and xtrtol=7 keeps the default at 30% less CPU
* time. With it one run in eight stopped at a node left floating between off devices; a 1 TOhm
* shunt on every node carried that run through.
.options method=gear reltol=1e-4 xtrtol=7 rshunt=1e12
