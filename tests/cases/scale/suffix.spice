.subckt dco a b
Cw0 a b 1.5f
.ends
