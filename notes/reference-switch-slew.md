# Local reference lagged VREF_SA on the first read

With the sense amplifier's local reference node (refl) fed from VREF_SA through a PMOS switch that was open until SAE, column_rw at the slow corner (ss, 0 C, VINT 1.55 V, schematic) started VREF_SA at 0 V and found refl 118 mV below VINT - 0.2 V at sense enable, while VREF_SA itself was 27 mV low. Adding an NMOS to make a transmission gate left refl 122 mV low.

Cause: refl charged at only 0.3 V/ns. With VREF_SA near 1.2 V and refl rising from 0.6 V, the PMOS had its source near 1.2 V and a threshold near 0.9 V with body effect at 0 C, and the NMOS had its source above VINT - Vt, so both passed some 10 uA into about 40 fF.

Fix: refl is precharged to VINT with the bitline (a PMOS on PCB that matches the bitline precharge), and the PMOS switch then only moves it 0.2 V down with its source at VINT. The NMOS was dropped. The 0.6 pF hold capacitor of sa_ref was removed, and the divider resistance halved, so VREF_SA and the 16 local nodes settle from VINT to 1.3679 V (final value 1.3675 V) within 2.4 ns at the typical corner (column_rw, schematic). The held value no longer matters, because every read starts from VINT.
