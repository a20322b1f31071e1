# No sense enable at the slow corner

At the slow corner (ss, 0 C) SAE never rose in the read cycle of control_timing, so no read would have been sensed.

Cause: the replica then had two cells and a delay stage after its detector. At ss and 0 C a freshly written 1 is about 0.72 V, and two replica cells discharged the replica bitline at only 0.09 V/ns. The detector needs about 0.75 V of swing, so it tripped after the falling CLK edge, when the read phase had already ended.

Fix: the replica got a third selected cell, and the stage after the detector was removed. SAE then rose 4.4 ns after RWL at the slow corner, with the bench bitline 0.29 to 0.39 V below VINT at SAE over the typical, slow, fs_cold and fast corners.
