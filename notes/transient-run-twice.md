# Transient simulated twice in batch mode

The first ones_read run at the typical corner logged two complete transient analyses with the same result, and its log reported 456 s of analysis time where one pass takes about 220 s.

Cause: the deck had a .meas line as well as a .control section with run. In batch mode ngspice runs the control section and then the deck's analysis once more for the .meas lines. A small deck shows the same behaviour, and a deck without .meas lines prints "Simulation executed from .control section" after one pass.

Fix: ones_read and mode_read measure with meas commands inside the control section and have no .meas lines. Any deck that keeps .meas lines must not call run.
