# rppd pcell length is per segment

The kit's rppd pcell with NumberOfSegments above one and SegmentConnection Serial draws every segment at the given l, so l=192u with eight segments draws 1.5 mm of resistor. A probe of the pcell from $PYTHON_EXE showed eight 192 um segments.

Cause: l in that pcell is the length of one segment, and the total is l times the number of segments.

Fix: layout/lna_core.py passes the schematic length divided by the segment count (24 um for Rb's eight segments, 9.5 um for xrcharge's two), and the extracted netlist gives eight 24 um and two 9.5 um rppd that LVS merges in series.
