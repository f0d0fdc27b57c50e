# ----------------------------------------------------------------------------
# missing_key.toml  PMOS law without an exponent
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
kind       = "pmos"
amplitude  = 9.980e-04
assumption = "Assumed for the test."
source     = "Test case."
