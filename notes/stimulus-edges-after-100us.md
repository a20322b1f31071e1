# First read after the refresh interval not started

Failing case: in the clean-clone CI run at commit f0b9c59, refresh at typical lost 8 of 128 bits, all ones of the first read after the 100 us pause, which had read every bit in earlier runs.

A rerun of the same deck with the control's nodes saved showed that the read state was never set in that cycle: CLK rose at 122140 ns, but the read started only one cycle later. The stimulus gave that edge no rise time. edram/stimulus.py printed every PWL time with six significant digits, so 122140.2 ns became 122140 ns, and each edge after 100 us was a step in zero time. The same held for core_read, whose weakest-1 case holds its words for 100 us before it reads them.

Fix: the stimulus writers print times with ten significant digits, and a test checks that an edge at 122140 ns keeps its 0.2 ns rise. `signoff sim signoff/edram.toml refresh --corner typical` (extracted column) then read all 128 bits. The core_read runs at the crossed corners were repeated with the corrected stimulus (crossed-corners.md).
