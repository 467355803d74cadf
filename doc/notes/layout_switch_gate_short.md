# fc shorted to fc_b in the switch block

The first LVS of lna_core stopped with "the ports fc and fc_b are shorted". Each switch's NMOS sits below the metal-three tracks and its PMOS above them, and every gate rose or fell on metal two to its track at the same x, left of the device.

Cause: in a transmission gate the NMOS gate track (fc) lies below the PMOS one (fc_b), so the two stubs never met, but the charge dummies are driven the other way round (NMOS on fc_b, PMOS on fc), and their stubs overlapped between the two tracks.

Fix: the PMOS gate pads sit right of their devices and the NMOS pads left, at a switch pitch of 3.8 um, so no two gate stubs share an x. LVS then matched.
