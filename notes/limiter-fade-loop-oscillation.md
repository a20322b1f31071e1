# Limiter rang at 11 MHz under a 1 mA load

With the wake faded by a replica of the pass current, limiter_ac at the fast corner, VEXT 3.6 V, 1 mA (schematic) showed three unity crossings: the loop gain fell through 0 dB at 6.0 MHz, rose to +6.5 dB at 14 MHz and fell again at 16 MHz. A transient of the supply unit alone at the typical corner, VEXT 3.6 V, with a static 1 mA load (bench burst with the clock held low and the load raised) oscillated between 1.50 and 1.60 V at 11.3 MHz.

Cause: at 1 mA the wake was only partly faded, so the fade path was in its linear range. The pass gate moved the replica current, the replica moved the wake current into the input pair's tail, and the tail step reached the first-stage output through the mirror's common-mode response at high frequency. That inner loop closed around the pass gate with no compensation. Removing the fade's pull on the wake current, or the load wake, stopped the oscillation in the same run.

Fix: a 5 pF MIM capacitor on the fade node slows the fade to a few hundred nanoseconds, so that the inner loop has no gain at the crossover, and the fade takes eight times the replica excess instead of four, so that the wake is wholly gone at 1 mA. The woken sink no longer comes from the faded wake current but from its own switched branch. The same transient then held 1.545 to 1.550 V through a 50 uA step at typical and at fast, and limiter_ac reads one crossing at every corner.
