.subckt ldo_controller_io RST_N ABOVE CLK
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63
+ PEN

* The deck defines the model ldo_controller_cosim, because only the deck knows where the
* built library lies. The output list runs over en_byte0 to en_byte7 and then pen, each byte
* from its top bit, as the generated header orders them.
abridge_in [RST_N ABOVE CLK] [rst_n_d above_d clk_d] bridge_in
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
abridge_out [en_d0 en_d1 en_d2 en_d3 en_d4 en_d5 en_d6 en_d7 en_d8 en_d9 en_d10 en_d11 en_d12 en_d13 en_d14 en_d15
+ en_d16 en_d17 en_d18 en_d19 en_d20 en_d21 en_d22 en_d23 en_d24 en_d25 en_d26 en_d27 en_d28 en_d29 en_d30 en_d31
+ en_d32 en_d33 en_d34 en_d35 en_d36 en_d37 en_d38 en_d39 en_d40 en_d41 en_d42 en_d43 en_d44 en_d45 en_d46 en_d47
+ en_d48 en_d49 en_d50 en_d51 en_d52 en_d53 en_d54 en_d55 en_d56 en_d57 en_d58 en_d59 en_d60 en_d61 en_d62 en_d63
+ pen_d]
+ [EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63
+ PEN] bridge_out

* Levels follow the corner's supply at the start of the run.
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=0.1n fall_delay=0.1n
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

.ends ldo_controller_io
