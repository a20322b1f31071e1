# Sense reference held low after idle and after VINT rises

The first read of ones_read at the typical corner and VEXT 3.3 V returned 0 on all 16 bits, and the other 15 reads were correct. At VEXT 3.6 V the same read passed. In mode_read the first read of the run lost its ones as well, and so did the first two reads after the change to direct mode, where the early SAE described in the note on a weak 1 at the top of direct mode adds to the error.

Cause: before the first read of a run, REN has never been high, and VREF_SA sits at about 0.77 V, where the leakage of the open divider puts it. One REN pulse brought VREF_SA to 1.18 V by SAE, but the local copy refl in each sense amplifier, fed through 300 kOhm, only reached 0.84 V, while the bitline of a 1 was at 0.83 V. After the read the 16 refl nodes (about 0.4 pF together) share their charge with the 0.6 pF hold capacitor, so VREF_SA started the second read at 1.06 V, and it took three reads to come within 10 mV of its level. After 10 us without reads VREF_SA had also fallen. At the first read after the change to direct mode it started at 1.368 V, against 1.445 V (0.879 VINT at VINT 1.645 V), and was still 40 mV low at SAE (direct_ref_error_mv).

Fix: open, as for the first read after start-up at the slow corner. The reference and refl must reach their level within one REN pulse from any held value, or must be kept up between reads. The benches do not insert dummy reads, because a host can read at any time after idle.
