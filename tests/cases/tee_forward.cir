resistive tee, forward
.include tee.inc
xnetwork port1 port2 tee

vdrive1 drive1 0 dc 0 ac 1
rport1 drive1 port1 50
vdrive2 drive2 0 dc 0 ac 0
rport2 drive2 port2 50

.control
ac lin 100 0.1g 10g
write port1.raw v(port1) v(port2)
alter vdrive1 acmag=0
alter vdrive2 acmag=1
ac lin 100 0.1g 10g
write port2.raw v(port1) v(port2)
.endc
.end
