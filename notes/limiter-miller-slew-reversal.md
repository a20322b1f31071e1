# VINT collapsed when the tail exceeded the second-stage sink

With the input tail raised to 3.6 µA (9 µA in the takeover window) and the second-stage sink lowered to 2.7 µA, a 200 µA load step 1 µs after DCE rose pulled VINT down to 0.52 V in supply_sweep at the typical corner.

Cause: VINT fell, the input stage drove v1 up with its whole tail, and the Miller capacitor carried that current into the pass gate. The sink was smaller than the tail, so the gate was dragged up, turning the pass device off instead of on.

Fix: the second-stage sink (4.5 µA) is kept above the largest tail current (1.8 µA, 3.6 µA in the window). The flat gain was raised with a larger Miller resistor (240 kOhm) and a smaller v1 node instead of a larger tail.
