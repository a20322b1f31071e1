# Bitline too slow at the slow corners and low VINT

At VINT 1.49 V the bitline of a stored 1 needed 4.8 ns at fs_cold to reach VREF_SA and never reached VINT - 0.32 V while RWL was low, so the column read a 1 as 0 with SAE 3 ns after RWL. At slow it needed 3.2 ns. At 1.40 V neither corner reached VREF_SA.

Cause: the written 1 (0.72 V at fs_cold, 1.49 V) leaves the read device, whose threshold is 0.65 V on the models there, only about 60 mV of gate drive after the read disturb, so it sinks well under 1 µA.

Fix: a wider or longer read device was tried (0.68/0.35, 1.0/0.35 and 1.5/0.5 µm with a storage capacitor scaled to keep the 10x ratio). The time to 0.32 V of swing at slow and 1.49 V stayed at 6.1 to 6.2 ns, because the larger gate draws more charge from the storage node when RWL falls. The read device is 0.6/0.35 µm. The column reads correctly at every corner from VINT 1.55 V, and the bitline times are handed to the sense-enable timing. The slow corners at VINT 1.49 V and below stay missed until WWL boosting.
