# Written 1 below 0.75 V at the slow corner

A cell written from 0 V with WWL at VINT = 1.49 V stored 0.694 V at the slow corner (ss, 0 C) and 0.682 V at fs_cold, against the 0.75 V of the cell budget.

Cause: the write device passes VINT less its threshold with body effect. On the kit's models at ss and 0 C a 0.42/0.5 µm nfet_01v8 needs 0.78 V of gate drive at a source 0.75 V above the body (0.80 V at fs), and the write device's overlap takes another 15 to 25 mV off the node when WWL falls.

Fix: the write device was widened from 0.42 to 1.5 µm at L = 0.5 µm, which gives 0.730 V at slow and 0.718 V at fs_cold (column_rw, VINT 1.49 V). Wider devices gain less than their extra overlap takes back. The budget stays missed by 20 mV at VINT 1.49 V. It is met from VINT 1.55 V (0.781 V at slow). A WWL boosted above VINT would close it and is later work.
