# Bias start-up stalled at partial current

On the 10 µs ramp at the typical corner, NBIAS stayed near 0.52 V for more than 1 µs while VEXT crossed the rising point. The detector had no valid bias, and the switch stayed closed until VINT had followed VEXT to 2.2 V.

Cause: NBIAS carried about 2,400 µm² of mirror gates (20/2 µm units, and a 30-unit limit device in the limiter), which 0.45 µA charged slowly. A wide POR discharge device then started to pull POR low at partial bias, and the start-up source follower, limited by its body effect, injected too little. The two balanced at about 70 nA.

Fix: the NBIAS mirror unit was reduced to 10/1 µm, and the adaptive-bias limit device became one short, wide device. The POR discharge device was kept at one unit so that it wins only near full bias. The start-up device pulls PBIAS down with no source-follower limit. NBIAS now reaches its final value before VEXT reaches 1.4 V at the typical corner.
