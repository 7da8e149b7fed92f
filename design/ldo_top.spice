.subckt ldo_top VIN VSS VOUT VREF CLK RST_N

* ANALOG BLOCKS
xcomparator vin_core VSS vout_sense vref_core clk_core above ldo_comparator
xarray vin_core VSS vout_core
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63
+ PEN ldo_array
xdecap vout_core VSS ldo_decap

* CONTROLLER FIRST STAGE
* The latch drives a real kit buffer, the first cell the controller's netlist would put on ABOVE.
xabove_buffer above_buffered above vin_core VSS sg13g2_buf_2

* CONTROLLER
* Digital model through d_cosim, wired by the simulation-only ldo_controller_io that every deck includes.
xcontroller RST_N above_buffered clk_core
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63
+ PEN
+ ldo_controller_io

* WIRE LOADS
* Estimates for the first floorplan: straps on the upper metals for VIN and VOUT, the comparator
* sensing VOUT at the pin, and about 100 um of Metal2 for each signal. The drawn array carries
* its own EN and PEN tracks (3 to 29 fF extracted, with their coupling), so 6 fF for the route
* from the controller to the array's edge remain here. Its extraction holds no resistance, so
* both strap resistors stay whole.
rvin_strap VIN vin_core 0.15
rvout_strap vout_core VOUT 0.15
rsense VOUT vout_sense 20
csense vout_sense VSS 20f
rvref VREF vref_core 20
cvref vref_core VSS 20f
rclk CLK clk_core 20
cclk clk_core VSS 30f
cabove above VSS 5f
cpen PEN VSS 6f
cen0 EN0 VSS 6f
cen1 EN1 VSS 6f
cen2 EN2 VSS 6f
cen3 EN3 VSS 6f
cen4 EN4 VSS 6f
cen5 EN5 VSS 6f
cen6 EN6 VSS 6f
cen7 EN7 VSS 6f
cen8 EN8 VSS 6f
cen9 EN9 VSS 6f
cen10 EN10 VSS 6f
cen11 EN11 VSS 6f
cen12 EN12 VSS 6f
cen13 EN13 VSS 6f
cen14 EN14 VSS 6f
cen15 EN15 VSS 6f
cen16 EN16 VSS 6f
cen17 EN17 VSS 6f
cen18 EN18 VSS 6f
cen19 EN19 VSS 6f
cen20 EN20 VSS 6f
cen21 EN21 VSS 6f
cen22 EN22 VSS 6f
cen23 EN23 VSS 6f
cen24 EN24 VSS 6f
cen25 EN25 VSS 6f
cen26 EN26 VSS 6f
cen27 EN27 VSS 6f
cen28 EN28 VSS 6f
cen29 EN29 VSS 6f
cen30 EN30 VSS 6f
cen31 EN31 VSS 6f
cen32 EN32 VSS 6f
cen33 EN33 VSS 6f
cen34 EN34 VSS 6f
cen35 EN35 VSS 6f
cen36 EN36 VSS 6f
cen37 EN37 VSS 6f
cen38 EN38 VSS 6f
cen39 EN39 VSS 6f
cen40 EN40 VSS 6f
cen41 EN41 VSS 6f
cen42 EN42 VSS 6f
cen43 EN43 VSS 6f
cen44 EN44 VSS 6f
cen45 EN45 VSS 6f
cen46 EN46 VSS 6f
cen47 EN47 VSS 6f
cen48 EN48 VSS 6f
cen49 EN49 VSS 6f
cen50 EN50 VSS 6f
cen51 EN51 VSS 6f
cen52 EN52 VSS 6f
cen53 EN53 VSS 6f
cen54 EN54 VSS 6f
cen55 EN55 VSS 6f
cen56 EN56 VSS 6f
cen57 EN57 VSS 6f
cen58 EN58 VSS 6f
cen59 EN59 VSS 6f
cen60 EN60 VSS 6f
cen61 EN61 VSS 6f
cen62 EN62 VSS 6f
cen63 EN63 VSS 6f
.ends ldo_top
