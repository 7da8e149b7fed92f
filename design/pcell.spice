.subckt ldo_pcell VIN VSS VOUT EN

* GATE DRIVER
* Slow edges on purpose. At fast the cell switches over 100 uA on most decisions, and with a 1 ns
* edge each switch rings the 30 pF bank against the lead; the weak driver cut the ripple from 1.29
* to 1.10 mV at typical and from 0.91 to 0.80 mV at slow (ripple bench, schematic).
xdn gate EN VSS VSS sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-down, turn-on edge of a few ns
xdp gate EN VIN VIN sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak pull-up, turn-off edge of a few ns

* SWITCH
xsw drain gate VIN VIN sg13_lv_pmos w=60u l=0.18u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ three unit switches, a small share of the cell's resistance

* SERIES RESISTOR
* 4.5 um puts the cell at 2.5 units (unit_iv bench), where the loop holds runs of two equal
* decisions at every corner with the comparator's decision feedback, and the fast ripple stays
* under 3 mV; 3.44 units gave 3.4 mV of ripple at fast.
xr drain VOUT VSS rppd w=0.5u l=4.5u

.ends
