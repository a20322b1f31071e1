# Access wake faded at the access load

The first access wake (3.6 uA more tail, 7.2 uA more sink, faded above a 0.9 uA replica threshold) let VINT fall to 1.304 V in bench burst at the typical corner, VEXT 3.3 V (schematic), from a standby level of 1.547 V.

Cause: the fade replica is 1/300 of the pass device by width but carries 1/100 to 1/160 of the pass current, because its drain sits near 0.8 V while the pass device's sits at VINT and drain-induced barrier lowering is strong in a 0.5 um 5 V PMOS. At 250 uA of load it already carried 2.7 uA, so the fade removed the wake within 1 us of the first edge. Without the wake the error amplifier can move the pass gate only at its Miller slew rate (1.8 uA into 22 pF, about 0.08 V/us), while 250 uA drains the decap at 0.83 V/us.

Fix: the fade threshold was raised to 4.5 uA of replica current, which the replica reaches near 550 uA of load at slow, VEXT 1.9 and 3.6 V (DC sweep of the replica current against the load). The same run then read 1.497 V, and with a larger wake current the five corners now hold the burst above 1.49 V.
