Cw0 n0 vss 1e-15
