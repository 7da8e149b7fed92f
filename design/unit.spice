.subckt ldo_unit VIN VSS VOUT EN

* GATE DRIVER
xdn gate EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turn-on edge 1.2 ns at slow
xdp gate EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turn-off edge 2.6 ns at slow

* SWITCH
xsw drain gate VIN VIN sg13_lv_pmos w=20u l=0.18u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 360 ohm at slow, width held down by gate charge and length set by fast leakage

* SERIES RESISTOR
* One straight resistor sets about 95% of the unit's resistance, so the unit current follows
* the rppd corners (+-10%) rather than the switch. Length sets 8.6 uA at slow with 60 mV of headroom.
xr drain VOUT VSS rppd w=0.5u l=11.6u

.ends
