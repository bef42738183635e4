cells = ["sg13g2_inv_1"]

[kit
name = "ihp-sg13g2"
