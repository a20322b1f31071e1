# Pattern run over its CPU budget

The whole-macro pattern run must take under 5 minutes of CPU at one thread. It does not yet.

The first runs were far over for three reasons, each now fixed:

- The deck gave `.tran` a 0.1 ns step and no maximum step, so ngspice capped every step at 0.1 ns, including the 22 µs of power-up before the first cycle. The macro benches now give a maximum step of 50 ns. The clock and data edges still set breakpoints during the cycles.
- The default matrix solver spent a third of each Newton iteration factoring the matrix of the whole macro (about 2,400 MOSFETs). The configuration selects KLU, which cut the factor time about sevenfold.
- The deck had `.meas` lines as well as a `run` command in its control section, and batch ngspice then simulates the transient twice. The macro decks now measure inside the control section only.

With these fixes one pattern run at the typical corner and VEXT 3.6 V took 7 min 17 s of CPU (`signoff sim`, one thread, a lightly loaded machine): 7,024 time points and about 36,000 Newton iterations, at about 8 ms an iteration. In the full sign-off run, with eight runs in parallel, each pattern run took 11 to 15 minutes of wall time.

Open: the rest must come from the netlist. The sense amplifiers (16 x 47 devices) and the control block (about 570 devices, 21 registers and the replica column) hold more than half of the periphery's devices, and each iteration's cost scales with the device count.

## Macro runs with the extracted column

Failing case: the clean-clone run of `.ci/run` at commit 400ac8a took 97 minutes and 586 CPU-minutes on eight cores, against an aim of about 200 CPU-minutes, so it would not finish within 120 minutes on two cores. Summed wall time of the sign-off runs, one thread each, eight at once:

| Bench | Runs | Wall time, summed |
|---|---|---|
| pattern | 11 | 426 min |
| reads | 1 | 29 min |
| startup | 10 | 22 min |
| supply_sweep | 5 | 17 min |
| burst | 20 | 14 min |
| sa_kick | 5 | 12 min |
| refresh | 1 | 11 min |
| standby | 1 | 8 min |
| read_energy, access, detector, column_rw, limiter_ac | 24 | 15 min |

Cause, from `rusage all` on the first ten cycles of the pattern deck (typical, extracted column, ngspice with the sign-off's start-up file, one thread, two other macro runs on the machine): 1,884 time points of which 345 were rejected by the truncation-error test, 9,061 Newton iterations, 274.5 s of analysis. Loading the matrix took 207 s (22.6 ms an iteration for about 2,900 MOSFETs, some 7.8 us a device), factoring 32 s. The run holds 2.33 GB, about 0.8 MB a transistor, because every instance of the kit's transistor subcircuits carries its own copy of its model, so the load is bound by memory traffic. Netlist expansion took 19 s.

Settings tried on that deck:

| Setting | Time points (rejected) | Newton iterations | Analysis |
|---|---|---|---|
| as signed off | 1,884 (345) | 9,061 | 274.5 s |
| itl4 = 40 | 1,884 (345) | 9,061 | 276.7 s |
| Gear integration | 2,566 (601) | 11,854 | 376.4 s |
| vntol = 1e-5, abstol = 1e-10 | 1,682 (287) | 7,510 | 228.4 s |
| no pacer | 1,656 (278) | 7,626 | 235.8 s |

A larger iteration limit changes nothing, so the rejected points are truncation-error rejections, not failed Newton solves. Gear costs more. Looser tolerances would save 17 %, but they loosen the accuracy of every bit decision and were not adopted. The pacer cost 14 % even in these ten write cycles, where SAE never rises, because its tanh gate leaves a sine of some nV on the pacer node.

On the first 32 cycles (16 writes and 16 reads, same conditions):

| Pacer | Time points (rejected) | Newton iterations | Analysis |
|---|---|---|---|
| tanh gate on SAE, as signed off | 6,824 (1,674) | 32,266 | 870 s |
| step gate on SAE | 6,625 (1,629) | 30,937 | 850 s |
| step gate on the first column's latch clock | 5,997 (1,412) | 29,203 | 770 s |

Fix, partial: the pacer's sine is now switched by a step function, and the pattern, reads, refresh and standby decks gate it with the latch clock of the first column instead of SAE, because the latches decide only after their clock rises. Every Q edge of the 32 cycles moved by at most 0.13 ns, about one paced step, and no bit changed. That saves about 11 % of each macro run.

Still open: the clean-clone run of `.ci/run` at commit f0b9c59 took 90 minutes and 557 CPU-minutes on eight cores (29 fewer than at commit 400ac8a), so it would still not finish on two. A pattern run costs about 96 cycles x 170 time points x 5 Newton iterations x 20 ms. The locked rows fix the pattern at eleven points and 512 bits each, and the landed rows of the array of ones add 32 cycles to each. What is left is the per-iteration cost of the netlist: about 2,900 transistors, each with its own model copy, of which the sixteen sense amplifiers hold about 1,050 (66 each in the extraction, with their split fingers and dummies) and the control about 680 (21 registers with their input buffers about 420). Halving it needs a smaller sense amplifier, which the access and read-energy rows need as well.

## Where the time points go, and a pacer gated by completion

On the first 32 cycles of the pattern (typical, VEXT 3.6 V, extracted column, ngspice alone on the machine, all time points written out) a write cycle took about 81 accepted time points and a read cycle about 156, of which 45 fell while the pacer ran. Power-up took about 530. The run had 4,363 accepted and 1,272 rejected points, 27,162 Newton iterations and 552 s of matrix load, so an iteration costs about 20 ms even with no other run on the machine, the same as with eight at once.

A pacer gated by the first column's latch clock and by the completion line (paced only while that clock is high and DONE is still low) was tried on the same 32 cycles. The paced points fell from about 45 to 19 a read cycle, but the read cycles still took about 150 points, because the latches, the completion line and the output latches hold the step near 0.1 ns through the same window by their own truncation error. Accepted points fell 2.7 % (4,247) and the analysis took no less time, so the gate is not used.

The time points of a cycle are therefore set by the circuit's own edges. What is left to cut is the cost of an iteration, which scales with the number of transistors.

The clean-clone run of `.ci/run` at commit aff3dbc (same circuits and benches as f0b9c59, eight cores, nothing else on the machine) took 77 minutes and 499 CPU-minutes (29,740 s user and 186 s system), largest process 2.34 GB. The eleven pattern runs took 21,484 s of analysis between them, reads 1,145 s, refresh 475 s, standby 344 s and read_energy 247 s.
