* wire load of a bench deck
.param wire_cap=0.15f
cw_vring vring 0 {wire_cap}
.end
