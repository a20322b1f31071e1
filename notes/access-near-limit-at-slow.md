# Read access at the slow corner close to 8 ns

With three replica cells, core_rw at the slow corner (ss, 0 C, VINT 1.55 V, schematic) gave a worst access of 7.97 ns from the CLK edge to the last Q crossing VINT/2, against the 8 ns of the specification, which is judged later on the extracted column.

Cause: SAE came 4.4 ns after RWL, but the real bitline was already 0.48 V below VINT at SAE, far more than the sense amplifier needs. The replica bitline carried more capacitance per selected cell than a column does.

Fix: a fourth replica cell. The worst access in core_rw at the slow corner fell to 6.97 ns, and it is 7.15 ns with the final sense timing chain. At fs_cold, the corner with the slowest bitline, the bitline of the first read is 0.14 V below VREF_SA at SAE, and no checkerboard bit is lost.
