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
* Digital model through d_cosim. The deck defines the model ldo_controller_cosim, because only
* the deck knows where the built library lies. Bridge levels follow the corner's supply.
abridge_in [RST_N above_buffered clk_core] [rst_n_d above_d clk_d] bridge_in
acontroller [rst_n_d above_d clk_d]
+ [en_d7 en_d6 en_d5 en_d4 en_d3 en_d2 en_d1 en_d0
+  en_d15 en_d14 en_d13 en_d12 en_d11 en_d10 en_d9 en_d8
+  en_d23 en_d22 en_d21 en_d20 en_d19 en_d18 en_d17 en_d16
+  en_d31 en_d30 en_d29 en_d28 en_d27 en_d26 en_d25 en_d24
+  en_d39 en_d38 en_d37 en_d36 en_d35 en_d34 en_d33 en_d32
+  en_d47 en_d46 en_d45 en_d44 en_d43 en_d42 en_d41 en_d40
+  en_d55 en_d54 en_d53 en_d52 en_d51 en_d50 en_d49 en_d48
+  en_d63 en_d62 en_d61 en_d60 en_d59 en_d58 en_d57 en_d56
+  pen_d] ldo_controller_cosim
abridge_out [en_d0 en_d1 en_d2 en_d3 en_d4 en_d5 en_d6 en_d7
+ en_d8 en_d9 en_d10 en_d11 en_d12 en_d13 en_d14 en_d15
+ en_d16 en_d17 en_d18 en_d19 en_d20 en_d21 en_d22 en_d23
+ en_d24 en_d25 en_d26 en_d27 en_d28 en_d29 en_d30 en_d31
+ en_d32 en_d33 en_d34 en_d35 en_d36 en_d37 en_d38 en_d39
+ en_d40 en_d41 en_d42 en_d43 en_d44 en_d45 en_d46 en_d47
+ en_d48 en_d49 en_d50 en_d51 en_d52 en_d53 en_d54 en_d55
+ en_d56 en_d57 en_d58 en_d59 en_d60 en_d61 en_d62 en_d63 pen_d]
+ [EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63
+ PEN] bridge_out
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=0.1n fall_delay=0.1n
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* WIRE LOADS
* Estimates for the first floorplan: straps on the upper metals for VIN and VOUT, the comparator
* sensing VOUT at the pin, and about 100 um of Metal2 for each signal.
rvin_strap VIN vin_core 0.15
rvout_strap vout_core VOUT 0.15
rsense VOUT vout_sense 20
csense vout_sense VSS 20f
rvref VREF vref_core 20
cvref vref_core VSS 20f
rclk CLK clk_core 20
cclk clk_core VSS 30f
cabove above VSS 5f
cpen PEN VSS 12f
cen0 EN0 VSS 12f
cen1 EN1 VSS 12f
cen2 EN2 VSS 12f
cen3 EN3 VSS 12f
cen4 EN4 VSS 12f
cen5 EN5 VSS 12f
cen6 EN6 VSS 12f
cen7 EN7 VSS 12f
cen8 EN8 VSS 12f
cen9 EN9 VSS 12f
cen10 EN10 VSS 12f
cen11 EN11 VSS 12f
cen12 EN12 VSS 12f
cen13 EN13 VSS 12f
cen14 EN14 VSS 12f
cen15 EN15 VSS 12f
cen16 EN16 VSS 12f
cen17 EN17 VSS 12f
cen18 EN18 VSS 12f
cen19 EN19 VSS 12f
cen20 EN20 VSS 12f
cen21 EN21 VSS 12f
cen22 EN22 VSS 12f
cen23 EN23 VSS 12f
cen24 EN24 VSS 12f
cen25 EN25 VSS 12f
cen26 EN26 VSS 12f
cen27 EN27 VSS 12f
cen28 EN28 VSS 12f
cen29 EN29 VSS 12f
cen30 EN30 VSS 12f
cen31 EN31 VSS 12f
cen32 EN32 VSS 12f
cen33 EN33 VSS 12f
cen34 EN34 VSS 12f
cen35 EN35 VSS 12f
cen36 EN36 VSS 12f
cen37 EN37 VSS 12f
cen38 EN38 VSS 12f
cen39 EN39 VSS 12f
cen40 EN40 VSS 12f
cen41 EN41 VSS 12f
cen42 EN42 VSS 12f
cen43 EN43 VSS 12f
cen44 EN44 VSS 12f
cen45 EN45 VSS 12f
cen46 EN46 VSS 12f
cen47 EN47 VSS 12f
cen48 EN48 VSS 12f
cen49 EN49 VSS 12f
cen50 EN50 VSS 12f
cen51 EN51 VSS 12f
cen52 EN52 VSS 12f
cen53 EN53 VSS 12f
cen54 EN54 VSS 12f
cen55 EN55 VSS 12f
cen56 EN56 VSS 12f
cen57 EN57 VSS 12f
cen58 EN58 VSS 12f
cen59 EN59 VSS 12f
cen60 EN60 VSS 12f
cen61 EN61 VSS 12f
cen62 EN62 VSS 12f
cen63 EN63 VSS 12f
.ends ldo_top
