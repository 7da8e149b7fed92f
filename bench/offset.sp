Offset, decision time, kickback and supply current of ldo_comparator

.include bench/board.spice

* Trap and the default tolerances stop with 'timestep too small' during some slow regenerations
* of mismatch samples. 100 pS of gmin draws under 0.1 nA a device.
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-10
.csparam vdd_half={vdd/2}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vlogic logic 0 {vdd}

* CLOCK
* With first at 1 the clock idles low and rises once at 5 ns, for the first-edge runs. Otherwise it
* is the board's 10 MHz clock, with flat points from 51.5 to 56 ns that keep the time step short
* while the latch decides; with a bare pulse and the default reltol the decision carried about
* 0.4 mV of numerical noise.
vfirst first 0 1
vsteady steady_clock 0 pwl(0 0 1n 0 50n 0 51n {vdd}
+ 51.5n {vdd} 52n {vdd} 52.5n {vdd} 53n {vdd} 53.5n {vdd} 54n {vdd} 54.5n {vdd} 55n {vdd} 55.5n {vdd} 56n {vdd}
+ 100n {vdd} 101n 0) r=1n
vedge edge_clock 0 pwl(0 0 4n 0 5n {vdd} 5.5n {vdd} 6n {vdd} 6.5n {vdd} 7n {vdd} 7.5n {vdd} 8n {vdd}
+ 8.5n {vdd} 9n {vdd} 9.5n {vdd} 10n {vdd} 54n {vdd} 55n 0)
bclock clock_source 0 v = v(first) > 0.5 ? v(edge_clock) : v(steady_clock)
rclock clock_source clk 100

* REFERENCE
xreference inn 0 board_vref

* INPUT STAIRCASE
* Steps at CLK falling: from start, rate a clock until turn, then back down. With first at 1 the
* source sits at start.
vstart start 0 0.70
vrate rate 0 0.2m
vturn turn 0 2.6u
bstair stair_source 0 v = v(first) > 0.5 ? v(start) :
+ (time < v(turn) ? v(start) + v(rate)*floor(time/100n)
+ : v(start) + v(rate)*(floor(v(turn)/100n + 0.5) - floor((time - v(turn))/100n)))
rstair stair_source inp 10

* BOARD OUTPUT NETWORK
xoutput inp 0 board_cout

* COMPARATOR AND LOAD
xcmp vin 0 inp inn clk above ldo_comparator
xload above_buffered above logic 0 sg13g2_buf_2

* DECISION FLAG
bdecided decided 0 v = (v(xcmp.set_n) < {vdd/2} || v(xcmp.reset_n) < {vdd/2}) ? 1 : 0

.ic v(xcmp.q)=0 v(xcmp.q_n)={vdd}
.save v(inp) v(inn) v(clk) v(above) v(decided) v(xcmp.set_n) v(xcmp.reset_n) i(vsupply)

.control
set num_threads=1

* TRIP POINT OF THE FIRST EDGE
* Halving steps of 8192 to 1 uV from VREF find the input at which the first edge after idle
* decides either way, within 1 uV over +-16.4 mV. Each run stops once an SR input falls. Vectors
* die with their run's plot, so the levels are carried in variables.
set center_uv = 0
set search_ok = 1
stop when v(decided) > 0.5
foreach step_uv 8192 4096 2048 1024 512 256 128 64 32 16 8 4 2 1
  let level = 0.70 + 1e-6*$center_uv
  alter vstart dc = $&level
  tran 0.1n 55n
  let last = length(time) - 1
  if v(decided)[last] < 0.5 & time[last] < 54.9n
    set search_ok = 0
  end
  if v(xcmp.set_n)[last] < v(xcmp.reset_n)[last]
    let center_uv = $center_uv - $step_uv
  else
    let center_uv = $center_uv + $step_uv
  end
  set center_uv = "$&center_uv"
end

* DECISION RUNS
* The first edge is timed with the input 10 uV beyond its own trip point, on either side. A trip
* point outside the search's span gives both runs the same decision, and a comparator that cannot
* decide never pulls an SR input low; neither prints a decision_ns, since a failed measure would
* stop the run.
let level = 0.70 + 1e-6*($center_uv + 10)
alter vstart dc = $&level
tran 0.1n 55n
let t_clock = -1
let t_set = -1
let inp_edge = -1
let inn_edge = -1
meas tran t_clock when v(clk)=$&vdd_half rise=1
if vecmin(v(xcmp.set_n)) < vdd_half
  meas tran t_set when v(xcmp.set_n)=$&vdd_half fall=1 from=5n
end
meas tran inp_edge find v(inp) at=3.5n
meas tran inn_edge find v(inn) at=3.5n
let above_ns = -1
if t_clock > 0 & t_set > t_clock
  let above_ns = 1e9*(t_set - t_clock)
end
let first_edge_trip_mv = -100
if inp_edge > 0 & inn_edge > 0
  let first_edge_trip_mv = 1000*(inp_edge - inn_edge) - 0.010
end
set above_ns = "$&above_ns"
set first_edge_trip_mv = "$&first_edge_trip_mv"

let level = 0.70 + 1e-6*($center_uv - 10)
alter vstart dc = $&level
tran 0.1n 55n
let t_clock = -1
let t_reset = -1
meas tran t_clock when v(clk)=$&vdd_half rise=1
if vecmin(v(xcmp.reset_n)) < vdd_half
  meas tran t_reset when v(xcmp.reset_n)=$&vdd_half fall=1 from=5n
end
let below_ns = -1
if t_clock > 0 & t_reset > t_clock
  let below_ns = 1e9*(t_reset - t_clock)
end

let above_ns = $above_ns
let first_edge_trip_mv = $first_edge_trip_mv
if $search_ok > 0 & above_ns > 0 & below_ns > 0 & first_edge_trip_mv > -100
  let decision_ns = above_ns
  if below_ns > above_ns
    let decision_ns = below_ns
  end
  echo first_edge_trip_mv = $&first_edge_trip_mv
  echo decision_above_ns = $&above_ns
  echo decision_below_ns = $&below_ns
  echo decision_ns = $&decision_ns
end

* STAIRCASE
* Under steady clocking the trip point moves from the first edge's by the kick on INN, a few tenths
* of a mV. The staircase starts 2.5 mV below the first edge's trip point, climbs 0.2 mV a clock for
* 26 clocks and comes back, so each crossing has about 12 clocks of lead-in. A 1 ns step limit: at
* the slow corner the latch regenerates 15 to 25 ns after the edge, past the flat clock points, and
* 5 ns steps into it stopped some samples with 'timestep too small'.
delete all
alter vfirst dc = 0
let start_level = 0.70 + 1e-6*$center_uv - 2.5m
alter vstart dc = $&start_level
tran 1n 5.2u
let run_end = time[length(time) - 1]
if run_end < 5.19u
  quit 1
end
let t_up = -1
let t_down = -1
meas tran t_up when v(above)=$&vdd_half rise=1 from=0.6u to=2.6u
meas tran t_down when v(above)=$&vdd_half fall=1 from=3.2u to=5.2u

* TRIP POINTS
* Both inputs are read 1 ns before the rising clock edge that decided, so the kick of that
* decision does not enter its own trip point.
if t_up > 0
  let edge_up = 49.5n + 100n*floor((t_up - 50.5n)/100n)
  let inp_up = -1
  let inn_up = -1
  meas tran inp_up find v(inp) at=$&edge_up
  meas tran inn_up find v(inn) at=$&edge_up
  if inp_up > 0 & inn_up > 0
    let trip_up_mv = 1000*(inp_up - inn_up)
    echo trip_up_mv = $&trip_up_mv
  end
end
if t_down > 0
  let edge_down = 49.5n + 100n*floor((t_down - 50.5n)/100n)
  let inp_down = -1
  let inn_down = -1
  meas tran inp_down find v(inp) at=$&edge_down
  meas tran inn_down find v(inn) at=$&edge_down
  if inp_down > 0 & inn_down > 0
    let trip_down_mv = 1000*(inp_down - inn_down)
    echo trip_down_mv = $&trip_down_mv
  end
end
if t_up > 0 & t_down > 0 & inp_up > 0 & inp_down > 0 & inn_up > 0 & inn_down > 0
  let offset_mv = (trip_up_mv + trip_down_mv)/2
  echo offset_mv = $&offset_mv
end

let supply_avg = 1
meas tran supply_avg avg i(vsupply) from=1u to=5.1u
if supply_avg < 0
  let supply_ua = -1e6*supply_avg
  echo supply_ua = $&supply_ua
end

let inn_mean = -1
let inn_lowest = -1
meas tran inn_mean avg v(inn) from=1.5u to=5u
meas tran inn_lowest min v(inn) from=1.5u to=5u
if inn_mean > 0 & inn_lowest > 0
  let kick_mv = 1000*(inn_mean - inn_lowest)
  echo kick_mv = $&kick_mv
end
.endc

.end
