* resistive tee, z11 = 60, z12 = z21 = 50, z22 = 90 ohm
.subckt tee left right
rleft left middle 10
rright middle right 40
rshunt middle 0 50
.ends
