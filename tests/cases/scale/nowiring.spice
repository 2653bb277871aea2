.subckt dco a b
Xm1 a b vss vss nfet
.ends
