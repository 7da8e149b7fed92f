* LOAD RAMP
* The load rises from zero at reset release at 60 uA/us, which the loop follows one unit a clock,
* and the run ends one window after the loop has settled (paildo/post.py).
.param ramp={iload/60}
.csparam tstop={0.5u + ramp + 1.5u + window}

.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.include bench/regulator.spice

vsupply rail 0 {vdd}
vload VOUT load 0
iload load 0 PWL(0 0 0.5u 0 {0.5u + ramp} {iload})

* INITIAL STATE
* Every node of the output and reference networks starts at its level, so that the bank, the lead
* and the straps do not ring from 0 V. VOUT starts 3 mV high, so the first decision is above and
* spends the first-crossing clear on the empty register.
.ic v(VOUT)=0.703 v(load)=0.703 v(xboard.xoutput.lead)=0.703 v(xboard.xoutput.plate)=0.703
+ v(xdut.vout_core)=0.703 v(xdut.vout_sense)=0.703 v(VREF)=0.70 v(xdut.vref_core)=0.70
+ v(VIN)={vdd} v(xdut.vin_core)={vdd}

.save v(VOUT) i(vsupply) i(vload) v(rail) v(RST_N)
* The controller's own clock and decision, which the quiescent bench replays for its power
.save v(xdut.clk_core) v(xdut.above_buffered)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&tstop uic
let vout = v(VOUT)
let isupply = -i(vsupply)
let iload = i(vload)
let rail = v(rail)
let rst_n = v(RST_N)
let clk = v(xdut.clk_core)
let above = v(xdut.above_buffered)
wrdata waves.txt vout isupply iload rail rst_n clk above
.endc
