* INITIAL STATE
* The transient starts from the operating point with these nodes held. Under uic the inner plate
* node of every cap_cmim and every switch gate started at 0 V, and the bank pulled VOUT to 0.2 V
* at the first step. At t = 0 reset holds the register empty and the comparator is in precharge.
* VOUT starts 1.5 mV high, just above the comparator's trip point (0.96 to 1.47 mV over the
* corners), so the first decision is above and spends the first-crossing clear on the empty
* register, and the loop takes up the load as soon as it rises. The output latch is held at that
* decision, because with both of its inputs high it keeps whatever state gmin stepping leaves.
.ic v(VOUT)=0.7015 v(xboard.xoutput.lead)=0.7015 v(xboard.xoutput.plate)=0.7015
+ v(xdut.vout_core)=0.7015 v(xdut.vout_sense)=0.7015 v(VREF)=0.70 v(xdut.vref_core)=0.70
+ v(VIN)={vdd} v(xdut.vin_core)={vdd} v(xdut.xcomparator.q)={vdd} v(xdut.xcomparator.q_n)=0
