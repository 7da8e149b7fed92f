.subckt ldo_pcell VIN VSS VOUT EN

* GATE DRIVER
xdn gate EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the unit driver
xdp gate EN VIN VIN sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the unit driver

* SWITCH
xsw drain gate VIN VIN sg13_lv_pmos w=40u l=0.18u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ twice the unit switch

* SERIES RESISTOR
* Somewhat longer than half the unit's, which would put the cell exactly on 2 units.
xr drain VOUT VSS rppd w=0.5u l=6.4u

.ends
