# Anti-windup clamp held the wrong levels

After the takeover at the typical corner, VINT rose to 1.59 to 1.62 V and took more than 20 µs to come back within 10 mV, so `startup.t_settle_us` read 15 to 28 µs.

Cause: in direct mode the first stage still switched its whole tail into v1, and the replica feedback added sink current. The clamp therefore held the pass gate at about 0.9 V of gate drive against 0.76 V in regulation, and the Miller capacitor sat 0.17 V away from its regulating charge, which the 1.8 µA input stage needed microseconds to remove.

Fix: the input stage tail and the adaptive path are switched off while DCE is low. v1 is clamped by one unit of the second-stage device carrying 1/5 of the sink current, the pass gate by a 1/7.5 replica at one bias unit, and the clamp switches were widened so that their drop stays out of the replicas. The input stage tail is doubled during the takeover window.
