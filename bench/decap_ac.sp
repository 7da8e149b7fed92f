Decoupling bank impedance

* BANK
xbank vout 0 ldo_decap

* DRIVE
* VOUT is held at its regulated 0.70 V with 1 V of AC on it, so the bank's impedance is 1 / I.
vdrive vout 0 dc 0.70 ac 1

* The capacitance is read at 1 MHz, far below the bank's own corner near 640 MHz, where the
* imaginary part of Z is -1 / (2 pi f C) and the series resistance adds nothing to it. The damping
* resistance is the real part at 650 MHz, where the 2 nH lead of the off-chip part rings against
* the bank (1 / (2 pi sqrt(2 nH x 30 pF))). The sections are equal, so the real part of a series
* RC stays the parallel of the four resistors at any frequency, and the wiring capacitance of the
* extraction (tens of fF) moves it by well under 1% there.
.control
set num_threads=1

let capacitance_pf = -1
ac lin 1 1meg 1meg
let impedance = -1 / i(vdrive)
let capacitance_pf = -1e12 / (2 * pi * real(frequency) * imag(impedance))
if capacitance_pf > 0
  echo capacitance_pf = $&capacitance_pf
end

let damping_ohm = -1
ac lin 1 650meg 650meg
let impedance = -1 / i(vdrive)
let damping_ohm = real(impedance)
if damping_ohm > 0
  echo damping_ohm = $&damping_ohm
end
.endc
.end
