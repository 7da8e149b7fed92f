Unit and proportional cell current against headroom

* SUPPLY AND ENABLES
vsup sup 0 {vdd}
vinu sup vinu_r 0
rinu vinu_r vin_unit 0.5
vinp sup vinp_r 0
rinp vinp_r vin_pcell 0.5
vino sup vino_r 0
rino vino_r vin_off 0.5
ren sup en 100
rdis dis 0 100

* CELLS UNDER TEST
xunit vin_unit 0 vout_unit en ldo_unit
xpcell vin_pcell 0 vout_pcell en ldo_pcell
xoff vin_off 0 vout_off dis ldo_unit

* OUTPUT FORCING
vhead sup out 0
vout_unit vout_unit out 0
vout_pcell vout_pcell out 0
vhead_off sup vout_off {min(0.3, vdd)}

.control
set num_threads=1

op
let leak = -i(vhead_off)*1e9
if leak >= 0
  echo leak_off_na = $&leak
end

* Sweep the headroom only as far as VOUT stays at or above ground.
let top = 0.35
if v(sup) < top
  let top = v(sup)
end
dc vhead 0 $&top 0.005

let headroom = v(sup) - v(out)
let unit_ua = i(vout_unit)*1e6
let pcell_ua = i(vout_pcell)*1e6
wrdata unit_iv.txt unit_ua pcell_ua

* POINTS AT 60 AND 300 MV
let points = length(headroom)
let index = 0
let at60 = -1
let at300 = -1
repeat $&points
  if abs(headroom[index] - 0.06) < 1e-6
    let at60 = index
  end
  if abs(headroom[index] - 0.3) < 1e-6
    let at300 = index
  end
  let index = index + 1
end

if at60 >= 0
  let unit60 = unit_ua[at60]
  let pcell60 = pcell_ua[at60]
  if unit60 > 0
    echo unit_ua_60mv = $&unit60
    let ratio = pcell60/unit60
    echo pcell_ratio_60mv = $&ratio
  end
end
if at300 >= 0
  let unit300 = unit_ua[at300]
  if unit300 > 0
    echo unit_ua_300mv = $&unit300
  end
end
.endc
.end
