sizing test deck, a divider that runs and prints no figure
vin in 0 dc 1
rtop in out 1k
rbottom out 0 1k
.control
op
.endc
.end
