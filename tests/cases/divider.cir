rc divider for the raw file reader
vin in 0 dc 1 ac 1 sin(0 1 1g)
rtop in out 50
rbottom out 0 50
cload out 0 1p
.op
.ac dec 5 1e8 1e10
.tran 10p 2n
.noise v(out) vin dec 5 1e8 1e10
.end
