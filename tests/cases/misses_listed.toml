[[miss]]
cell = "misses_fail"
reason = "bdd wire substitution opens a false path on vector 3"
