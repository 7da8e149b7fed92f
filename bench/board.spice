* OFF-CHIP OUTPUT CAPACITOR
* 10 nF part with its ESR and the part and lead inductance, from the VOUT pin
.subckt board_cout VOUT VSS
lesl VOUT lead 2n
resr lead plate 50m
cout plate VSS 10n
.ends board_cout

* REFERENCE
.subckt board_vref VREF VSS
vref source VSS 0.70
rref source VREF 10k
.ends board_vref

* CLOCK
* The high level follows the board rail RAIL, as a clock driver from that rail would.
.subckt board_clock CLK RAIL VSS period=100n
vphase phase VSS PULSE(0 1 {period/2} 1n 1n {period/2-1n} {period})
bclock source VSS V = v(RAIL, VSS) * v(phase)
rclock source CLK 100
.ends board_clock

* RESET
* Held low until trelease, then released with a 1 ns edge.
.subckt board_reset RST_N RAIL VSS trelease=0.5u
vphase phase VSS PWL(0 0 {trelease} 0 {trelease+1n} 1)
breset source VSS V = v(RAIL, VSS) * v(phase)
rreset source RST_N 100
.ends board_reset

* LOAD RAMP
* The current that OUT delivers, brought up from zero at release without a jump in its slope: the
* slope rises over 1.5 us to at most 60 uA/us, holds, and falls back over 1.5 us. A load of less
* than 90 uA rises over 3 us.
.subckt board_load OUT VSS level=200u trelease=0.5u
.param rise=1.5u
.param slope={min(60, level/rise)}
.param span={level/slope + rise}
bload OUT VSS I = (time < trelease ? 0
+ : time < trelease + rise ? 0.5*slope*(time - trelease)*(time - trelease)/rise
+ : time < trelease + span - rise ? slope*(time - trelease - rise/2)
+ : time < trelease + span ? level - 0.5*slope*(trelease + span - time)*(trelease + span - time)/rise
+ : level)
.ends board_load

* EVERYTHING BUT THE SUPPLY AND THE LOAD
.subckt board VOUT VREF CLK RST_N RAIL VSS
xoutput VOUT VSS board_cout
xreference VREF VSS board_vref
xclock CLK RAIL VSS board_clock
xreset RST_N RAIL VSS board_reset
.ends board
