Kickback of ldo_comparator on its reference input

.include bench/board.spice

.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-10
.csparam vdd_half={vdd/2}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vlogic logic 0 {vdd}

* CLOCK
* The board's 10 MHz clock, rising at 50 ns.
xclock clk supply 0 board_clock

* REFERENCE
* VREF reaches INN through the board's 10 kOhm, so INN's own 20 pF holds each decision's charge.
xreference inn 0 board_vref

* SENSE INPUT
* INP sits on the 10 nF output network, as VOUT does. It is held 2 mV above VREF for the first run
* and 2 mV below it for the second, so the comparator decides the same way at every edge.
vinp inp_source 0 0.702
rinp inp_source inp 10
xoutput inp 0 board_cout

* COMPARATOR AND LOAD
xcmp vin 0 inp inn clk above ldo_comparator
xload above_buffered above logic 0 sg13g2_buf_2

.ic v(xcmp.q)=0 v(xcmp.q_n)={vdd}
.save v(inn) v(above)

.control
set num_threads=1

* Each run lasts 3 us, 15 time constants of the 10 kOhm and 20 pF. The kick is INN's mean less its
* lowest value over the last 1 us (ten clocks): the charge of one evaluation over 20 pF less what
* flows back through the 10 kOhm meanwhile. A 0.2 ns step limit keeps each dip resolved. Vectors die
* with their run's plot, so the figures are carried in variables.
foreach side 1 2
  let level = 0.70 + 0.002*(3 - 2*$side)
  alter vinp dc = $&level
  tran 0.2n 3u
  let run_end = time[length(time) - 1]
  if run_end < 2.99u
    quit 1
  end
  * A failed measure keeps the value set here. ABOVE's mean sits at 0 V, a few nV either side,
  * when the comparator decides below at every edge, so its mark is far below any level it takes.
  let inn_mean = -1
  let inn_lowest = -1
  let above_mean = -100
  meas tran inn_mean avg v(inn) from=2u to=3u
  meas tran inn_lowest min v(inn) from=2u to=3u
  meas tran above_mean avg v(above) from=2u to=3u
  if inn_mean < 0 | inn_lowest < 0 | above_mean < -10
    quit 1
  end
  let kick_run_mv = 1000*(inn_mean - inn_lowest)
  let shift_run_mv = 1000*(inn_mean - 0.70)
  set kick_$side = "$&kick_run_mv"
  set shift_$side = "$&shift_run_mv"
  set above_$side = "$&above_mean"
end

* ABOVE's mean level shows that the comparator decided above at every edge of the first run and
* below at every edge of the second (about VDD and 0 V).
let kick_above_mv = $kick_1
let kick_below_mv = $kick_2
let inn_shift_above_mv = $shift_1
let inn_shift_below_mv = $shift_2
let above_level_above_v = $above_1
let above_level_below_v = $above_2
let kick_mv = kick_above_mv
if kick_below_mv > kick_mv
  let kick_mv = kick_below_mv
end
echo kick_above_mv = $&kick_above_mv
echo kick_below_mv = $&kick_below_mv
echo inn_shift_above_mv = $&inn_shift_above_mv
echo inn_shift_below_mv = $&inn_shift_below_mv
echo above_level_above_v = $&above_level_above_v
echo above_level_below_v = $&above_level_below_v
echo kick_mv = $&kick_mv
.endc

.end
