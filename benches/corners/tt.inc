* tt corner for decks run outside signoff, as its header sets it
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70
.param res_scale=1.0
.param cap_scale=1.0
