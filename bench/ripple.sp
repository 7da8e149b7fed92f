Paildo ripple at 200 uA
* The window holds 50 clocks, a dozen periods of the limit cycle.
.param iload=200u
.param window=5u
.include bench/steady_body.spice
.end
