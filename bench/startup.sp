Paildo start-up from a discharged output
.param iload=40u
.include bench/board.spice
.include design/ldo_top.spice
.include sim/ldo_controller_io.spice
.include bench/regulator.spice

vsupply rail 0 {vdd}
iload VOUT 0 {iload}

* Output held discharged under reset, from the operating point with these nodes held (as in
* bench/regulated_start.spice) and the output latch at the decision below
.ic v(VOUT)=0 v(xboard.xoutput.lead)=0 v(xboard.xoutput.plate)=0 v(xdut.vout_core)=0
+ v(xdut.vout_sense)=0 v(VREF)=0.70 v(xdut.vref_core)=0.70 v(VIN)={vdd} v(xdut.vin_core)={vdd}
+ v(xdut.xcomparator.q)=0 v(xdut.xcomparator.q_n)={vdd}
.save v(VOUT) v(rail) v(RST_N)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 us: settling within about 8.3 us of the start and 5 us in band after it (paildo/post.py)
tran 5n 15u
let vout = v(VOUT)
let rail = v(rail)
let rst_n = v(RST_N)
wrdata waves.txt vout rail rst_n
.endc
.end
