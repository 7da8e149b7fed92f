Paildo quiescent state at one load
* The quiescent current over 50 clocks.
.param iload=200u
.param window=5u
.include bench/steady_body.spice
.end
