cells = ["sg13g2_inv_1",
         "sg13g2_tiehi"]

[kit]
name = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
section = "mos_tt"
vdd = 1.2
temperature = 25

[run]
build = "build/test-tiehi"
