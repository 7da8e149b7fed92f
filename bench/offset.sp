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
* The flat points from 51.5 to 56 ns keep the time step short while the latch decides.
* With a bare pulse and the default reltol the decision carried about 0.4 mV of numerical noise.
vclock clock_source 0 pwl(0 0 1n 0 50n 0 51n {vdd}
+ 51.5n {vdd} 52n {vdd} 52.5n {vdd} 53n {vdd} 53.5n {vdd} 54n {vdd} 54.5n {vdd} 55n {vdd} 55.5n {vdd} 56n {vdd}
+ 100n {vdd} 101n 0) r=1n
rclock clock_source clk 100

* REFERENCE
xreference inn 0 board_vref

* INPUT STAIRCASES
* Both step at CLK falling. A coarse staircase climbs 1 mV a clock from VREF-10 mV and finds the
* trip point within 1 mV. A fine one starts 3.5 mV below that input, climbs 0.2 mV a clock for
* 30 clocks and comes back, so each crossing has at least 12 clocks of lead-in.
* With hold at 1 the source sits at VREF+10 uV for the decision run.
vstart start 0 0.69
vrate rate 0 1m
vturn turn 0 1
vhold hold 0 0
bstair stair_source 0 v = v(hold) > 0.5 ? 0.70001 :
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
.save v(inp) v(inn) v(clk) v(above) v(decided) i(vsupply)

.control
set num_threads=1

* COARSE STAIRCASE
* A 1 ns step limit: at the slow corner the latch regenerates 15 to 25 ns after the edge,
* past the flat clock points, and 5 ns steps into it stopped some samples with 'timestep too small'.
tran 1n 2.2u
let run_end = time[length(time) - 1]
if run_end < 2.19u
  quit 1
end
let t_coarse = -1
meas tran t_coarse when v(above)=$&vdd_half rise=1 from=0.15u to=2.2u
if t_coarse < 0
  quit 1
end
let edge_coarse = 49.5n + 100n*floor((t_coarse - 50.5n)/100n)
let inp_coarse = -1
meas tran inp_coarse find v(inp) at=$&edge_coarse
if inp_coarse < 0
  quit 1
end

* FINE STAIRCASE
let fine_start = inp_coarse - 3.5m
alter vstart dc = $&fine_start
alter vrate dc = 0.2m
alter vturn dc = 3u
tran 1n 6u
let run_end = time[length(time) - 1]
if run_end < 5.99u
  quit 1
end
let t_up = -1
let t_down = -1
meas tran t_up when v(above)=$&vdd_half rise=1 from=1.2u to=3u
meas tran t_down when v(above)=$&vdd_half fall=1 from=4.2u to=6u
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
meas tran supply_avg avg i(vsupply) from=1u to=5.9u
if supply_avg < 0
  let supply_ua = -1e6*supply_avg
  echo supply_ua = $&supply_ua
end

let inn_mean = -1
let inn_lowest = -1
meas tran inn_mean avg v(inn) from=1.5u to=5.5u
meas tran inn_lowest min v(inn) from=1.5u to=5.5u
if inn_mean > 0 & inn_lowest > 0
  let kick_mv = 1000*(inn_mean - inn_lowest)
  echo kick_mv = $&kick_mv
end

* DECISION RUN
* Timed to the first SR input that falls, so a sample whose offset puts 10 uV on the
* other side of its trip point still gives a figure.
alter vhold dc=1
tran 0.1n 300n
let run_end = time[length(time) - 1]
let t_clock = -1
let t_decided = -1
let decided_peak = 0
meas tran t_clock when v(clk)=$&vdd_half rise=1
meas tran decided_peak max v(decided) from=50n to=100n
if decided_peak > 0.5
  meas tran t_decided when v(decided)=0.5 rise=1 from=50n
end
if run_end > 299n & t_clock > 0 & t_decided > t_clock
  let decision_ns = 1e9*(t_decided - t_clock)
  echo decision_ns = $&decision_ns
end
.endc

.end
