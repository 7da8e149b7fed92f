Paildo load step from 100 to 300 uA
.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.include bench/regulator.spice

vsupply rail 0 {vdd}
vload VOUT load 0
* Ramp to 100 uA from reset release, settled by 3.7 us, step at 6 us
iload load 0 PWL(0 0 0.5u 0 2.1667u 100u 6u 100u 6.001u 300u)

.ic v(VOUT)=0.703 v(load)=0.703 v(xboard.xoutput.lead)=0.703 v(xboard.xoutput.plate)=0.703
+ v(xdut.vout_core)=0.703 v(xdut.vout_sense)=0.703 v(VREF)=0.70 v(xdut.vref_core)=0.70
+ v(VIN)={vdd} v(xdut.vin_core)={vdd}
.save v(VOUT) i(vload) v(rail) v(RST_N)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 17u uic
let vout = v(VOUT)
let iload = i(vload)
let rail = v(rail)
let rst_n = v(RST_N)
wrdata waves.txt vout iload rail rst_n
.endc
.end
