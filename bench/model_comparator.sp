Trip point and decision delay of ldo_comparator, for the loop model
* paildo/ripple_bench.py puts the corner's header and the bench's cells after the title line.
* One sample, nominal devices. A 15 mV staircase finds a trip point that a fault has moved far from
* VREF, and the 1 mV and 0.2 mV staircases of bench/offset.sp, with a shorter fine search, refine it.

.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-10
.csparam vdd_half={vdd/2}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vlogic logic 0 {vdd}

* CLOCK
* Flat points while the latch decides keep the time step short, as in bench/offset.sp.
vclock clock_source 0 pwl(0 0 1n 0 50n 0 51n {vdd}
+ 51.5n {vdd} 52n {vdd} 52.5n {vdd} 53n {vdd} 53.5n {vdd} 54n {vdd} 54.5n {vdd} 55n {vdd} 55.5n {vdd} 56n {vdd}
+ 100n {vdd} 101n 0) r=1n
rclock clock_source clk 100

* REFERENCE
xreference inn 0 board_vref

* INPUT
* A staircase that steps at CLK fall, up until turn and back down after it. With hold at 1 the
* input sits at level for the decision runs.
vstart start 0 0.53
vrate rate 0 15m
vturn turn 0 1
vhold hold 0 0
vlevel level 0 0.70
bstair stair_source 0 v = v(hold) > 0.5 ? v(level) :
+ (time < v(turn) ? v(start) + v(rate)*floor(time/100n)
+ : v(start) + v(rate)*(floor(v(turn)/100n + 0.5) - floor((time - v(turn))/100n)))
rstair stair_source inp 10

xoutput inp 0 board_cout

* COMPARATOR AND LOAD
xcmp vin 0 inp inn clk above ldo_comparator
xload above_buffered above logic 0 sg13g2_buf_2

.ic v(xcmp.q)=0 v(xcmp.q_n)={vdd}
.save v(inp) v(inn) v(clk) v(above)

.control
set num_threads=1

* COARSE STAIRCASE
* 15 mV a clock from VREF - 170 mV, which finds a trip point up to 150 mV from VREF either way
tran 1n 2.5u
let t_coarse = -1
meas tran t_coarse when v(above)=$&vdd_half rise=1 from=0.15u to=2.5u
if t_coarse < 0
  quit 1
end
let edge_coarse = 49.5n + 100n*floor((t_coarse - 50.5n)/100n)
let inp_coarse = -1
meas tran inp_coarse find v(inp) at=$&edge_coarse
if inp_coarse < 0
  quit 1
end

* MEDIUM STAIRCASE
* 1 mV a clock from 19 mV below the coarse trip, which lies within one coarse step of it
let medium_start = inp_coarse - 19m
alter vstart dc = $&medium_start
alter vrate dc = 1m
tran 1n 2.5u
let t_medium = -1
meas tran t_medium when v(above)=$&vdd_half rise=1 from=0.15u to=2.5u
if t_medium < 0
  quit 1
end
let edge_medium = 49.5n + 100n*floor((t_medium - 50.5n)/100n)
let inp_medium = -1
meas tran inp_medium find v(inp) at=$&edge_medium
if inp_medium < 0
  quit 1
end

* FINE STAIRCASE
* 0.2 mV a clock from 2 mV below the medium trip for 20 clocks, then back
let fine_start = inp_medium - 2m
alter vstart dc = $&fine_start
alter vrate dc = 0.2m
alter vturn dc = 2u
tran 1n 4u
let t_up = -1
let t_down = -1
meas tran t_up when v(above)=$&vdd_half rise=1 from=0.6u to=2u
meas tran t_down when v(above)=$&vdd_half fall=1 from=2.2u to=4u
if t_up < 0 | t_down < 0
  quit 1
end

* TRIP POINTS
* Read 1 ns before the deciding edge, against INN and against the 0.70 V source
let edge_up = 49.5n + 100n*floor((t_up - 50.5n)/100n)
let edge_down = 49.5n + 100n*floor((t_down - 50.5n)/100n)
let inp_up = -1
let inn_up = -1
let inp_down = -1
let inn_down = -1
meas tran inp_up find v(inp) at=$&edge_up
meas tran inn_up find v(inn) at=$&edge_up
meas tran inp_down find v(inp) at=$&edge_down
meas tran inn_down find v(inn) at=$&edge_down
if inp_up < 0 | inn_up < 0 | inp_down < 0 | inn_down < 0
  quit 1
end
let trip_inn_mv = 500*(inp_up - inn_up + inp_down - inn_down)
let trip_source_mv = 500*(inp_up + inp_down) - 700
echo trip_inn_mv = $&trip_inn_mv
echo trip_source_mv = $&trip_source_mv

* TRIP POINT OF THE FIRST EDGE
* The decision runs start from idle, where INN carries no kick and the drains no history. A
* comparator whose sides differ (the hold capacitor fault) then decides its first edge up to a few
* mV from trip_inn_mv, so halving steps of 4096 to 1 uV from it find that edge's own trip point
* against INN, which is still at 0.70 V. Each run opens a new plot, where the vectors above are out
* of sight, so the level goes in a variable.
let center_uv = 1000*trip_inn_mv
set center_uv = "$&center_uv"
alter vhold dc = 1
foreach step_uv 4096 2048 1024 512 256 128 64 32 16 8 4 2 1
  let level = 0.70 + 1e-6*$center_uv
  alter vlevel dc = $&level
  tran 0.1n 99n
  if v(above)[length(time) - 1] > vdd_half
    let center_uv = $center_uv - $step_uv
  else
    let center_uv = $center_uv + $step_uv
  end
  set center_uv = "$&center_uv"
end
let trip_level = 0.70 + 1e-6*$center_uv
set trip_level = $&trip_level

* DECISION RUNS
* The input sits 0.1, 1 and 10 mV above the first edge's trip point. The delay runs from CLK rise
* to ABOVE rise, both at half the supply.
foreach overdrive_mv 0.1 1 10
  let level = $trip_level + $overdrive_mv/1000
  alter vlevel dc = $&level
  tran 0.1n 300n
  let t_clock = -1
  let t_above = -1
  meas tran t_clock when v(clk)=$&vdd_half rise=1
  meas tran t_above when v(above)=$&vdd_half rise=1 from=50n to=100n
  if t_clock < 0 | t_above < t_clock
    quit 1
  end
  let decision_ns = 1e9*(t_above - t_clock)
  echo decision_ns_$overdrive_mv = $&decision_ns
end
.endc

.end
