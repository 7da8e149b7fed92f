.subckt ldo_comparator VDD VSS INP INN CLK ABOVE

* CLOCK BUFFER
xclock_n_n clock_n CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the CLK pin
xclock_n_p clock_n CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for a mid threshold
xclock_n clock clock_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives tail, four reset gates and 24 fF of drawn wiring
xclock_p clock clock_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for a mid threshold

* STRONGARM LATCH
xtail tail clock VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starves the pair toward weak inversion, so it keeps headroom
xinput_p drain_p INP tail VSS sg13_lv_nmos w=9u l=2u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ 18 um2 keeps 3 sigma under 8 mV at fast, long L for a low VTN
xinput_n drain_n INN tail VSS sg13_lv_nmos w=9u l=2u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ 18 um2 keeps 3 sigma under 8 mV at fast, long L for a low VTN
xlatch_p_n out_p out_n drain_p VSS sg13_lv_nmos w=20u l=0.7u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 14 um2 for the spread at 0.76 V; L of 0.7 um, not 1 um, regenerates fast enough with the drawn wiring
xlatch_n_n out_n out_p drain_n VSS sg13_lv_nmos w=20u l=0.7u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 14 um2 for the spread at 0.76 V; L of 0.7 um, not 1 um, regenerates fast enough with the drawn wiring
xlatch_p_p out_p out_n VDD VDD sg13_lv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2 um2 for a smaller PMOS share, at the shorter L that the slow decision needs
xlatch_n_p out_n out_p VDD VDD sg13_lv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2 um2 for a smaller PMOS share, at the shorter L that the slow decision needs
xreset_out_p out_p clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge has 50 ns, so small
xreset_out_n out_n clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge has 50 ns, so small
xreset_drain_p drain_p clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge has 50 ns, so small
xreset_drain_n drain_n clock VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge has 50 ns, so small
xhold_p drain_p VSS cap_cmim w=2.7u l=2.7u $ 12 fF: the drawn drains add 30 fF of wiring, and 38 fF here left the slow decision at 38 ns
xhold_n drain_n VSS cap_cmim w=2.7u l=2.7u $ 12 fF: the drawn drains add 30 fF of wiring, and 38 fF here left the slow decision at 38 ns

* KICK CANCELLER
* The INN device's channel forms as the tail and drains fall, and its gate charge comes from the
* 20 pF on INN alone, since INP sits on the 10 nF. A copy of that device with source and drain on
* cancel holds the same channel while CLK is low and gives it back as cancel rises, so the two
* charges cancel on INN whatever the corner. Weak drivers spread cancel's edges over the 5 to 20 ns
* in which the pair's channel fills and empties; a strong edge gave the charge back before the pair
* took it and moved the offset by +2 to +3 mV.
xcancel_drive_n cancel clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so the copy refills its channel as the pair's empties in reset
xcancel_drive_p cancel clock_n VDD VDD sg13_lv_pmos w=0.7u l=0.4u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ weak, so the copy empties its channel as the pair's fills
xcancel cancel INN cancel VSS sg13_lv_nmos w=9u l=2u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ the size of xinput_n, so its channel charge tracks the pair's

* DECISION GATING
* The inverters switch low (weak PMOS) and the NANDs high (series NMOS), so a pair of
* outputs sitting together at any level never pulls set_n and reset_n low at once.
xsense_p_n sense_p out_p VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong for a low threshold
xsense_p_p sense_p out_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak for a low threshold, and wide enough for its wiring
xsense_n_n sense_n out_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong for a low threshold
xsense_n_p sense_n out_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak for a low threshold, and wide enough for its wiring

xset_n1 set_n out_n set_mid VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair sets a high threshold
xset_n2 set_mid sense_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair sets a high threshold
xset_p1 set_n out_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xset_p2 set_n sense_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xreset_n1 reset_n out_p reset_mid VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair sets a high threshold
xreset_n2 reset_mid sense_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pair sets a high threshold
xreset_p1 reset_n out_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xreset_p2 reset_n sense_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate

* SR LATCH
xq_n1 q set_n q_mid VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xq_n2 q_mid q_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xq_p1 q set_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xq_p2 q q_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xqb_n1 q_n reset_n qb_mid VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xqb_n2 qb_mid q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xqb_p1 q_n reset_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate
xqb_p2 q_n q VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic gate

* OUTPUT BUFFER
xabove_n ABOVE q_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one sg13g2_buf_2 input, about 3 fF
xabove_p ABOVE q_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for even edges

* DECISION FEEDBACK
* While CLK is high after an above decision, feedback lifts INN by about 0.45 mV through the small
* plate into the 20 pF filter, and it falls again with CLK, so the filter keeps no charge from it.
* The next decision then needs VOUT that much higher to repeat above, which holds the loop's limit
* cycle to runs of two equal decisions.
xfeedback_n1 feedback_n clock feedback_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small logic gate
xfeedback_n2 feedback_mid q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small logic gate
xfeedback_p1 feedback_n clock VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small logic gate
xfeedback_p2 feedback_n q VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small logic gate
xfeedback_inv_n feedback feedback_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives 15 fF within a ns
xfeedback_inv_p feedback feedback_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for even edges
xfeedback_c INN feedback cap_cmim w=3u l=3u $ 9 um2 against the 20 pF filter lifts INN 0.45 mV at typical

* VREF FILTER
xfilter1 INN VSS cap_cmim w=58u l=58u $ four plates of 5.05 pF give 20.2 pF, each within the kit's 8 pF
xfilter2 INN VSS cap_cmim w=58u l=58u $ four plates of 5.05 pF give 20.2 pF, each within the kit's 8 pF
xfilter3 INN VSS cap_cmim w=58u l=58u $ four plates of 5.05 pF give 20.2 pF, each within the kit's 8 pF
xfilter4 INN VSS cap_cmim w=58u l=58u $ four plates of 5.05 pF give 20.2 pF, each within the kit's 8 pF

.ends ldo_comparator
