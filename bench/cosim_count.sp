Paildo controller co-simulation count check

* STIMULUS
* Falling clock edges sit at 50 ns + k * 100 ns. The synchronised reset goes high on
* the second falling edge after release (250 ns). One decision above, taken at the 300 ns
* rising edge, spends the first-crossing clear at 350 ns, and the register steps up from 450 ns on.
* ABOVE moves 5 ns after a rising edge, as the comparator latch would.
vsupply supply 0 {vdd}
vclock clock_source 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
rclock clock_source CLK 100
vreset reset_source 0 PWL(0 0 120n 0 121n {vdd} 7605n {vdd} 7606n 0)
rreset reset_source RST_N 100
vabove above_source 0 PWL(0 0 205n 0 206n {vdd} 305n {vdd} 306n 0 7005n 0 7006n {vdd} 7505n {vdd} 7506n 0)
rabove above_source ABOVE 100
cclk CLK 0 5f
crst RST_N 0 5f
cabove ABOVE 0 5f

* CONTROLLER
* The same wiring as every whole-circuit deck.
.include $ROOT/sim/ldo_controller_io.spice
.model ldo_controller_cosim d_cosim simulation="$ROOT/build/cosim/ldo_controller_cosim.so" delay=0.1n
xcontroller RST_N ABOVE CLK
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63
+ PEN
+ ldo_controller_io

* UNIT LOADS
cen0 EN0 0 5f
cen1 EN1 0 5f
cen2 EN2 0 5f
cen3 EN3 0 5f
cen4 EN4 0 5f
cen5 EN5 0 5f
cen6 EN6 0 5f
cen7 EN7 0 5f
cen8 EN8 0 5f
cen9 EN9 0 5f
cen10 EN10 0 5f
cen11 EN11 0 5f
cen12 EN12 0 5f
cen13 EN13 0 5f
cen14 EN14 0 5f
cen15 EN15 0 5f
cen16 EN16 0 5f
cen17 EN17 0 5f
cen18 EN18 0 5f
cen19 EN19 0 5f
cen20 EN20 0 5f
cen21 EN21 0 5f
cen22 EN22 0 5f
cen23 EN23 0 5f
cen24 EN24 0 5f
cen25 EN25 0 5f
cen26 EN26 0 5f
cen27 EN27 0 5f
cen28 EN28 0 5f
cen29 EN29 0 5f
cen30 EN30 0 5f
cen31 EN31 0 5f
cen32 EN32 0 5f
cen33 EN33 0 5f
cen34 EN34 0 5f
cen35 EN35 0 5f
cen36 EN36 0 5f
cen37 EN37 0 5f
cen38 EN38 0 5f
cen39 EN39 0 5f
cen40 EN40 0 5f
cen41 EN41 0 5f
cen42 EN42 0 5f
cen43 EN43 0 5f
cen44 EN44 0 5f
cen45 EN45 0 5f
cen46 EN46 0 5f
cen47 EN47 0 5f
cen48 EN48 0 5f
cen49 EN49 0 5f
cen50 EN50 0 5f
cen51 EN51 0 5f
cen52 EN52 0 5f
cen53 EN53 0 5f
cen54 EN54 0 5f
cen55 EN55 0 5f
cen56 EN56 0 5f
cen57 EN57 0 5f
cen58 EN58 0 5f
cen59 EN59 0 5f
cen60 EN60 0 5f
cen61 EN61 0 5f
cen62 EN62 0 5f
cen63 EN63 0 5f
cpen PEN 0 5f

.save
+ v(EN0) v(EN1) v(EN2) v(EN3) v(EN4) v(EN5) v(EN6) v(EN7) v(EN8) v(EN9) v(EN10)
+ v(EN11) v(EN12) v(EN13) v(EN14) v(EN15) v(EN16) v(EN17) v(EN18) v(EN19) v(EN20) v(EN21)
+ v(EN22) v(EN23) v(EN24) v(EN25) v(EN26) v(EN27) v(EN28) v(EN29) v(EN30) v(EN31) v(EN32)
+ v(EN33) v(EN34) v(EN35) v(EN36) v(EN37) v(EN38) v(EN39) v(EN40) v(EN41) v(EN42) v(EN43)
+ v(EN44) v(EN45) v(EN46) v(EN47) v(EN48) v(EN49) v(EN50) v(EN51) v(EN52) v(EN53) v(EN54)
+ v(EN55) v(EN56) v(EN57) v(EN58) v(EN59) v(EN60) v(EN61) v(EN62) v(EN63) v(PEN) v(supply)

.control
set num_threads=1
tran 1n 7.7u 0 2n
let half = v(supply)[0] / 2

* HIGH UNITS
let units = 0 * time
let bit = 0
while bit < 64
  let units = units + (v(EN$&bit) gt half)
  let bit = bit + 1
end

* UP STEPS
* Each sample is taken 20 ns before the falling edge that follows the step.
let count_errors = 0
foreach steps 0 1 31 32 33 63 64 66
  let at = 430e-9 + $steps * 100e-9
  let expected = $steps
  if expected > 64
    let expected = 64
  end
  let sample = -1
  meas tran sample find units at=$&at
  if sample >= 0
    let count = floor(sample + 0.5)
    echo count_after_$steps = $&count
    if count <> expected
      let count_errors = count_errors + 1
    end
  else
    let count_errors = count_errors + 1
  end
end
echo count_errors = $&count_errors

* DOWN STEPS
let down_errors = 0
foreach steps 1 2 3 4
  let at = 7030e-9 + $steps * 100e-9
  let sample = -1
  meas tran sample find units at=$&at
  if sample >= 0
    let count = floor(sample + 0.5)
    echo count_down_$steps = $&count
    if count <> 64 - $steps
      let down_errors = down_errors + 1
    end
  else
    let down_errors = down_errors + 1
  end
end
echo down_errors = $&down_errors

* PEN AND RESET
* PEN must stay low until the synchronised release, follow ABOVE inverted, and drop with RST_N.
let pen_errors = 0
let pen_times = vector(4)
let pen_times[0] = 200e-9
let pen_times[1] = 430e-9
let pen_times[2] = 7130e-9
let pen_times[3] = 7620e-9
let pen_expected = vector(4)
let pen_expected[0] = 0
let pen_expected[1] = 1
let pen_expected[2] = 0
let pen_expected[3] = 0
let index = 0
while index < 4
  let at = pen_times[index]
  let sample = -1
  meas tran sample find v(PEN) at=$&at
  if sample >= 0
    let level = sample gt half
    if level <> pen_expected[index]
      let pen_errors = pen_errors + 1
    end
  else
    let pen_errors = pen_errors + 1
  end
  let index = index + 1
end
echo pen_errors = $&pen_errors

let sample = -1
meas tran sample find units at=7620e-9
if sample >= 0
  let count = floor(sample + 0.5)
  echo count_in_reset = $&count
end
.endc

.end
