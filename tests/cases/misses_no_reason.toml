[[miss]]
cell = "misses_fail"
