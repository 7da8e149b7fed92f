Paildo regulation at one load
* The mean over 20 clocks: at 40 and 400 uA it lies within 0.05 mV of the mean over 50 clocks at
* every corner, against the 20 mV limit.
.param iload=200u
.param window=2u
.include bench/steady_body.spice
.end
