# Detector delay above 200 ns

With 20 mV of overdrive on VEXT, the switch gate rose 306 ns after the step at the typical corner and 348 ns at the slow corner.

Cause: a 14 mV input at the tap gave the 0.45 µA input stage only about 90 nA of differential current into a 30 fF node that had to swing 0.5 V. The 0.45 µA gain stage behind it added about 60 ns, and the tap followed the step only after about 70 ns because of the string's own capacitance.

Fix: the gain stage was removed and its current given to the input stage (0.9 µA). The first-stage output drives small inverter gates directly, and a 0.2 pF capacitor across the upper leg of the divider speeds the tap. The delay is now 49 to 78 ns over the five corners with the detector's own current unchanged at 2 µA.
