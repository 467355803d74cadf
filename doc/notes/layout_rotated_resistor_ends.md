# Rotated resistor lost an end

The first layout placed Rb 14 um too high, over the fast-charge switches, and xrcharge likewise. The script finds each rppd's two ends as the leftmost Metal1 boxes of the pcell turned by 270 degrees, and it found only one end per resistor.

Cause: a DCplxTrans by 270 degrees works through cos and sin, so the turned boxes' left edges differ by about 1e-16 um, and an exact comparison with the smallest left edge kept one box.

Fix: the ends are matched within 1 nm of the leftmost edge. Both resistors now sit with their ends beside the gate and diode wires.
