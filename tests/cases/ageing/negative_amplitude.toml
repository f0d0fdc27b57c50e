# ----------------------------------------------------------------------------
# negative_amplitude.toml  NMOS law with a negative amplitude
# ----------------------------------------------------------------------------
[[law]]
name       = "hot-carrier"
kind       = "nmos"
amplitude  = -4.493e-06
exponent   = 0.45
assumption = "Assumed for the test."
source     = "Test case."

[[law]]
name       = "bias-temperature"
kind       = "pmos"
amplitude  = 9.980e-04
exponent   = 0.20
assumption = "Assumed for the test."
source     = "Test case."
