# Standby current against the 8 uA stretch goal

The standby row is met (14.55 uA against 25 uA, standby bench, typical, VEXT 3.3 V, extracted column, CI run at commit f0b9c59), but the stretch goal of 8 uA is not.

## Where the current goes

The supply unit alone was measured with the deck of the burst bench (typical, VEXT 3.3 V, schematic supply unit, a 1 uA current source standing in for the idle core), with a zero-volt probe in the VEXT pin of each block, averaged over the 5 us before the burst:

| Block | Current from VEXT |
|---|---|
| bias_gen | 0.92 uA |
| vext_detector | 1.98 uA |
| vint_limiter, with the 1 uA core load and its feedback divider | 12.54 uA |
| vint_wake, vint_switch | under 0.1 nA |
| Total | 15.43 uA |

Inside the limiter the branches were not probed. By their design currents (the comments in cir/vint_limiter.sp) the feedback divider takes 3.2 uA, the second-stage sink 4.5 uA, the error amplifier's tail 1.8 uA with the fade branch 0.45 uA, and the load flag 0.9 uA, 10.85 uA with the 1 uA load making 11.85 of the 12.54 uA measured.

## What the goal needs

Reaching 8 uA means taking about 6.5 uA out of these branches, so nearly every one must be halved. Each of them holds a locked row. The divider current sets how fast VINT comes down after an overshoot (startup), the sink current sets the second pole and the gate slew (phase and gain margin, burst droop), and the detector's 3.3 MOhm divider sets its delay. No attempt has been simulated yet, so the goal stays listed as standby-stretch with this budget as its starting point.
