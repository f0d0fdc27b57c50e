# ----------------------------------------------------------------------------
# two_nmos.toml  two laws for the NMOS kind
# ----------------------------------------------------------------------------
[[law]]
name       = "hot-carrier"
kind       = "nmos"
amplitude  = 4.493e-06
exponent   = 0.45
assumption = "Assumed for the test."
source     = "Test case."

[[law]]
name       = "bias-temperature"
kind       = "nmos"
amplitude  = 9.980e-04
exponent   = 0.20
assumption = "Assumed for the test."
source     = "Test case."
