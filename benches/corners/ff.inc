* ff corner for decks run outside signoff, as its header sets it
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -40
.param vdd=0.735
.param res_scale=0.8
.param cap_scale=0.8
