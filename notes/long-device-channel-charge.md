# Long tail device pumped its drain above VINT

In the first preamplifier tail, a 0.42/4 µm current-setting device was switched at its gate by SAE. Its drain node rose to 3.8 V when SAE rose, and the preamplifier stayed off for 0.5 ns.

Cause: the models assign part of the channel charge of a device that turns on to its drain. A long device has a large channel charge, and the drain node between it and the short devices above had almost no capacitance.

Fix: the long device keeps its gate on VINT and a short switch above it takes SAE.
