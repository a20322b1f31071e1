# Sense reference held low after idle and after VINT rises

The first read of ones_read returned 0 on all 16 bits at the typical corner and VEXT 3.3 V and at the slow corner and 1.6 V, and the other 15 reads were correct. In mode_read at the typical corner the first read of the run lost its ones as well, and so did the first two reads after the change to direct mode.

Cause: each sense amplifier's local reference node then had its 20 fF load returned to VSS. Before the first read VREF_SA sat at about 0.77 V. One REN pulse brought it to 1.18 V by SAE, but the local node behind 300 kOhm only reached 0.84 V, against 0.83 V on the bitline of a 1. After each read the 16 local nodes (about 0.4 pF together) shared their charge with the 0.6 pF hold capacitor, so the reference needed three reads to settle. The change to direct mode, after 10 us without reads, raised VINT by 0.1 V and left the local nodes behind, and VREF_SA was 40 mV below VINT - 0.2 V at the first SAE after it.

Fix: the local load returns to VINT, as described in the note on the first read after power-up. Since then every ones_read run has been free of errors, the first read of mode_read is correct, and VREF_SA is 15 mV below VINT - 0.2 V at the first SAE after the change to direct mode at the typical corner. The ones still lost in that read are due to the early SAE described in the note on a weak 1 at the top of direct mode.
