Paildo ripple at 200 uA
* The window holds 100 clocks, longer than the 90-clock orbit seen at the fast corner.
.param iload=200u
.param window=10u
.include bench/steady_body.spice
.end
