fill template
vsupply vdd 0 @VDD@
.tran 1p @STOP@
.end
