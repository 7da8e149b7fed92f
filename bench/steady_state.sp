Paildo steady state at one load
.param iload=200u
.param window=5u
.include bench/steady_body.spice
.end
