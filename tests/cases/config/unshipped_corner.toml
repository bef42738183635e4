cells = ["sg13g2_inv_1"]

[kit]
name = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_125C"
section = "mos_tt"
vdd = 1.2
temperature = 125
no_kit_reference = "the kit ships typical Liberty at 25 degC only"

[run]
build = "build/test-unshipped"
cache = "build/test-unshipped/cache"
