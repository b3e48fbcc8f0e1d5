style = "sp"
drive = 1
generator = "klayout"
kit_cell = "sg13g2_a221oi_1"
