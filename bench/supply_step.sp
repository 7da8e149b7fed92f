Paildo supply step of 50 mV down at 200 uA
.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.include bench/regulator.spice

vsupply rail 0 PWL(0 {vdd} 7.5u {vdd} 7.501u {vdd-0.05})
vload VOUT load 0
* Ramp to 200 uA from reset release, settled by 5.4 us, supply step at 7.5 us
iload load 0 PWL(0 0 0.5u 0 3.8333u 200u)

.ic v(VOUT)=0.703 v(load)=0.703 v(xboard.xoutput.lead)=0.703 v(xboard.xoutput.plate)=0.703
+ v(xdut.vout_core)=0.703 v(xdut.vout_sense)=0.703 v(VREF)=0.70 v(xdut.vref_core)=0.70
+ v(VIN)={vdd} v(xdut.vin_core)={vdd}
.save v(VOUT) i(vload) v(rail) v(RST_N)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 13.5u uic
let vout = v(VOUT)
let iload = i(vload)
let rail = v(rail)
let rst_n = v(RST_N)
wrdata waves.txt vout iload rail rst_n
.endc
.end
