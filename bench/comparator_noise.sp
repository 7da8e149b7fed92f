Input-referred noise of ldo_comparator while it integrates

.include bench/board.spice

* KLU gives wrong .noise results in ngspice, so the deck asks for Sparse.
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 sparse
.csparam vdd_half={vdd/2}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.5

* CLOCK
* The transient uses the rising edge, and .op and .noise use the dc value (clock high).
vclock clock_source 0 dc {vdd} pwl(0 0 50n 0 51n {vdd})
rclock clock_source clk 100

* INPUTS
vinp inp 0 dc 0.70 ac 1
xreference inn 0 board_vref

* COMPARATOR AND LOAD
xcmp vin 0 inp inn clk above ldo_comparator
xload above_buffered above vin 0 sg13g2_buf_2

* HOLD
* An .op with the clock high finds the latch decided, so the drains and outputs are held by
* sources at their transient values halfway through the integration window. The holding
* resistors are open (1 TOhm) during the transient and 1 Ohm afterwards, and the pair's
* noise is read as the difference of the drain holding currents.
rhold_drain_p hold_drain_p xcmp.drain_p 1e12 noisy=0
rhold_drain_n hold_drain_n xcmp.drain_n 1e12 noisy=0
rhold_out_p hold_out_p xcmp.out_p 1e12 noisy=0
rhold_out_n hold_out_n xcmp.out_n 1e12 noisy=0
vhold_drain_p hold_drain_p 0 0
vhold_drain_n hold_drain_n 0 0
vhold_out_p hold_out_p 0 0
vhold_out_n hold_out_n 0 0
bsense sense 0 v = 1e4*(i(vhold_drain_p) - i(vhold_drain_n))

.control
set num_threads=1

* INTEGRATION WINDOW
* The window opens when the inner clock turns the tail on and closes when the pair's
* drain-source voltage falls to 0.1 V (about 4 kT/q), where it leaves saturation and the
* latch takes over.
tran 10p 70n
let pair_vds = (v(xcmp.drain_p) + v(xcmp.drain_n))/2 - v(xcmp.tail)
let t_start = -1
let t_end = -1
meas tran t_start when v(xcmp.clock)=$&vdd_half rise=1
if t_start > 0
  meas tran t_end when pair_vds=0.1 fall=1 from=$&t_start
end
if t_start < 0 | t_end < t_start
  quit 1
end
let t_mid = (t_start + t_end)/2
let drain_p = -1
let drain_n = -1
let out_p = -1
let out_n = -1
meas tran drain_p find v(xcmp.drain_p) at=$&t_mid
meas tran drain_n find v(xcmp.drain_n) at=$&t_mid
meas tran out_p find v(xcmp.out_p) at=$&t_mid
meas tran out_n find v(xcmp.out_n) at=$&t_mid
if drain_p < 0 | drain_n < 0 | out_p < 0 | out_n < 0
  quit 1
end
let window_ns = 1e9*(t_end - t_start)
let f_stop = 1/(2*(t_end - t_start))
set f_stop = "$&f_stop"
echo window_ns = $&window_ns

* FROZEN POINT
alter vhold_drain_p dc = $&drain_p
alter vhold_drain_n dc = $&drain_n
alter vhold_out_p dc = $&out_p
alter vhold_out_n dc = $&out_n
alter rhold_drain_p = 1
alter rhold_drain_n = 1
alter rhold_out_p = 1
alter rhold_out_n = 1

* NOISE
* This is an estimate, because ngspice has no periodic noise analysis. The input-referred
* density at the frozen point is integrated from 1 kHz up to 1/(2 T_int), the noise
* bandwidth of an integration window of length T_int.
noise v(sense) vinp dec 20 1k $f_stop
setplot noise1
let density = inoise_spectrum[length(inoise_spectrum) - 1]
let density_nv = 1e9*density
echo density_nv_rthz = $&density_nv
setplot noise2
if inoise_total > 0
  let noise_uv_rms = 1e6*inoise_total
  echo noise_estimate_uv_rms = $&noise_uv_rms
end
.endc

.end
