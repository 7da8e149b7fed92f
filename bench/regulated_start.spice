* INITIAL STATE
* Every node of the output and reference networks starts at its level, so that the bank, the lead
* and the straps do not ring from 0 V. VOUT starts 1.5 mV high, just above the comparator's trip
* point (0.96 to 1.47 mV over the corners), so the first decision is above and spends the
* first-crossing clear on the empty register, and the loop takes up the load as soon as it rises.
.ic v(VOUT)=0.7015 v(load)=0.7015 v(xboard.xoutput.lead)=0.7015 v(xboard.xoutput.plate)=0.7015
+ v(xdut.vout_core)=0.7015 v(xdut.vout_sense)=0.7015 v(VREF)=0.70 v(xdut.vref_core)=0.70
+ v(VIN)={vdd} v(xdut.vin_core)={vdd}
