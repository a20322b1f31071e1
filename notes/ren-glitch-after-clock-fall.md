# REN pulsed after the falling clock edge

REN went high again for about 0.9 ns after each falling CLK edge of a read cycle, which turns the reference divider on outside a read.

Cause: REN was NOR(WE registered, inverted cka, SAE). SAE falls with CLK, but cka falls one delay stage later, so for that stage delay all three inputs were low.

Fix: the inverted CLK from the first clock buffer is a fourth input of the NOR, so REN is low as soon as CLK falls.
