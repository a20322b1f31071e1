# Kickback shift grew with a larger local reference capacitor

With the new switched local reference, sa_kick at the typical corner (schematic) gave a kickback shift of 10.25 mV with a 3.4 x 3.4 um MIM capacitor on refl (about 25 fF, chosen to equal the 25 fF bitline of the bench), against a limit of 10 mV.

Cause: the shift moves the wrong way for a capacitor that is too small. A larger refl capacitor gave 15.06 mV (3.6 um) and 19.42 mV (3.8 um): the switch releases charge onto refl when SAE rises, and the preamplifier's kick on refl must be larger, not smaller, than on the bitline to cancel it.

Fix: the capacitor is 3 x 3 um (about 20 fF). sa_kick now gives 1.10 mV at typical, 4.60 mV at slow and 1.58 mV at fs_cold (schematic). The extracted bitline capacitance must be checked against the 25 fF of the bench once the column is drawn.
