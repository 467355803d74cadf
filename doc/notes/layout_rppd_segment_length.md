# rppd pcell length is per segment

The kit's rppd pcell with NumberOfSegments above one and SegmentConnection Serial draws every segment at the given l, so l=192u with eight segments draws 1.5 mm of resistor. A probe of the pcell from $PYTHON_EXE showed eight 192 um segments.

Cause: l in that pcell is the length of one segment, and the total is l times the number of segments.

Fix: layout/lna_core.py passes the schematic length divided by the segment count (31.25 um for Rb's eight segments, 4.75 um for xrcharge's two), and LVS merges the extracted segments in series.
