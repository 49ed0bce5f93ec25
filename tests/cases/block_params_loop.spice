* component values for the block parameter tests; rc1 400 ns and rc2 100 ns
.param c1 = 2e-11
.param c2 = 1e-11
.param rin = 20000
.param rdac = 32000
.param r12 = 10000
.param rg = 500000
