# VPARK stack of PMOS diodes carried no current

A stack of six diode-connected pfet_01v8 devices, each in its own well, was meant to set VPARK at VINT/6 for a few tens of nanoamperes. The simulated stack current was 0.26 pA at every corner, which is only the simulator's gmin.

Cause: each diode sees 0.26 V, and the pfet_01v8 threshold on the kit's models is 0.84 to 1.05 V, so the devices sit many decades below threshold.

Fix: the standby generator is a res_high_po divider of 5.9 and 1.18 mm at 0.35 µm width (6.6 MΩ), which holds VPARK at VINT/6 for 0.22 µA at the typical corner.
