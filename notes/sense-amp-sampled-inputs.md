# Sampled sense amplifier inputs collapsed

The first sense amplifier was a StrongARM latch whose gates were sampled from RBL and VREF_SA through PMOS switches that opened as SAE rose. In sa_kick it needed the bitline 82 mV below VREF_SA to read a 1 at the typical corner. A preamplifier placed between the switches and the latch did no better.

Cause: the sampled gates had only their own 8 fF. When the tail of the stage behind them fell, the gates followed their sources down by 0.4 to 0.6 V, so the input devices stayed near threshold and the latch had not decided 1.8 ns after SAE.

Fix: the inputs are connected directly, and a preamplifier turned on by SAE drives the latch. The kickback of the preamplifier is made equal on both inputs. Each amplifier feeds its reference input from VREF_SA through a 300 kΩ resistor onto a local node loaded like the bitline, so both inputs float and take the same kick. sa_kick gives a decision point within 3.2 to 8.3 mV of VREF_SA over the five corners.
