* MACRO ON THE BOARD
* The supply source and the load are the deck's own.
.model ldo_controller_cosim d_cosim simulation="$ROOT/build/cosim/ldo_controller_cosim.so" delay=0.1n
rsupply rail VIN 0.5
xdut VIN 0 VOUT VREF CLK RST_N ldo_top
xboard VOUT VREF CLK RST_N rail 0 board

* The PSP devices of the latch stop the default reltol with a timestep too small once in about
* 50 us of loop operation; 1e-4 runs through at twice the CPU time. Looser settings (reltol 2e-4,
* and xtrtol=7 with or without a 1 TOhm shunt) each stopped runs in the latch's regeneration.
* On KLU, xtrtol=3 and xtrtol=2 each stopped a run there too, so the truncation tolerance beside
* the XSPICE bridges stays at the 1 that ngspice sets. KLU, because the decks start from an
* operating point, and a run on Sparse 1.3 then takes about a quarter more CPU time than from uic
* (timed on the ripple bench at tt and the load step at slow; design notes, Run sizing).
.options method=gear reltol=1e-4 klu
