Unit and proportional cell current against headroom on ldo_array, for the loop model
* paildo/ripple_bench.py puts the corner's header and the bench's cells after the title line.

* SUPPLY AND ENABLES
* Sixteen units carry the model's unit current, about the number on at 200 uA. The enables
* sit at the supply, as the controller's bridges drive them.
vsupply vin 0 {vdd}
venable on 0 {vdd}

* ARRAYS UNDER TEST
xunits vin 0 out_units
+ on on on on on on on on
+ on on on on on on on on
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 ldo_array
xpcell vin 0 out_pcell
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ on ldo_array
xoff vin 0 out_off
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 ldo_array

* OUTPUT FORCING
vhead vin out 0
vunits out_units out 0
vpcell out_pcell out 0
voff out_off out 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vhead 0 0.35 0.005
let headroom = v(vin) - v(out)
let units = i(vunits)
let pcell = i(vpcell)
let off = i(voff)
wrdata array_iv.txt headroom units pcell off
.endc
.end
