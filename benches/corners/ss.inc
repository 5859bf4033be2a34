* ss corner for decks run outside signoff, as its header sets it
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 105
.param vdd=0.665
.param res_scale=1.2
.param cap_scale=1.2
