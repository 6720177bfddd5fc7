* A cell with no kit transistor, written for the sweep's width tests
.subckt case_rc A Y
R0 A Y 1k
C0 Y 0 1f
.ends case_rc
