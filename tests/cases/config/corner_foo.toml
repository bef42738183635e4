cells = ["sg13g2_inv_1"]

[kit]
name = "ihp-sg13g2"

[[corner]]
name = "foo"
section = "mos_tt"
vdd = 1.2
temperature = 25

[run]
build = "build/test-corner-foo"
