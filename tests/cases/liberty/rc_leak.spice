* a probe for the Liberty sessions' charge readings (tests/test_table_deck_charge.py): the input's RC
* (100 kOhm into 10 fF: its edge settles in ns), a 1 aF coupling from the input to VDDH, and a
* leakage from VDDH to VSS (1.23456789 GOhm: a current of more digits than a string keeps)
.subckt rc_leak A Y VDDH VSS
R1 A n1 100k
C1 n1 VSS 10f
Cc A VDDH 1e-18
Rl VDDH VSS 1.23456789e9
Ry Y VSS 1k
.ends
