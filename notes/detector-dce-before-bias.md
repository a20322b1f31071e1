# DCE asserted before the bias was running

On a 10 µs power-up ramp, DCE went high at VEXT of about 1.3 V. The switch opened with VINT at 1.32 V, and the takeover window never ran because it needs DCE low while VEXT rises.

Cause: with the bias not yet running, the comparator's gain stage had a stronger NMOS sink than PMOS pull-up at low VEXT, so its output sat low and DCE read high.

Fix: the bias generator's start-up node POR is exported and gates the detector output through a NOR. DCE stays low until the bias is running, with no standby current.
