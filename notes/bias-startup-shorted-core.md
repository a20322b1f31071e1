# Bias start-up device shorted the core

The first bias generator stayed at about 10 nA at the slow and sf_cold corners (VEXT 1.6 V) on a 10 µs and a 100 µs ramp.

Cause: the start-up NMOS ran from PBIAS to NBIAS. With its gate coupled up to VEXT it conducted in reverse once PBIAS fell below NBIAS, tied the two nodes together at about 0.6 V and held the core in triode. The discharge device on POR (a 2/2 µm NMOS) was too weak to turn the start-up device off.

Fix: the start-up device was moved so that it only pulls PBIAS down, and the discharge device was made one full bias unit. The bias now starts at every corner on both ramps (bench startup, `t_bias_us`).
