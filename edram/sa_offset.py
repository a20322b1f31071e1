"""Offset of the sense amplifier under mismatch, and its charge from VINT a read."""

import statistics
import sys

from . import retention

AMPLIFIERS = 30
# A run that signoff does not seed still draws the same mismatch every time.
DEFAULT_SEED = "11"


def charge_deck(env, vint):
    """One amplifier on its own VINT source reads a 1 with Q flipping from 0, with the
    reference held by sa_ref. The charge runs from before SAE until the latch has reset."""
    return (
        "Sense amplifier charge a read\n"
        f".include {env['header']}\n"
        f".include {env['netlist']}\n"
        f".param vint={vint}\n"
        "vvint vint 0 {vint}\n"
        "vsupply supply 0 {vint}\n"
        "vvss vss 0 0\n"
        "vhostref vref_source 0 1.2\n"
        "rvref vref_source vref 10k\n"
        "vpcb pcb 0 pwl(0 0 0.1n 0 0.3n {vint})\n"
        "vren ren 0 pwl(0 0 0.1n 0 0.3n {vint} 8.4n {vint} 8.6n 0)\n"
        "vsae sae 0 pwl(0 0 2.9n 0 3.1n {vint} 8n {vint} 8.2n 0)\n"
        "vsaen saen 0 pwl(0 {vint} 2.9n {vint} 3.1n 0 8n 0 8.2n {vint})\n"
        "xdonep done saen vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42\n"
        "cdone done 0 20f\n"
        "xref vint vss vref ren vref_sa vw sa_ref\n"
        "cbl bl 0 25f\n"
        ".ic v(bl)={0.879*vint - 0.1} v(xsa.qt)=0 v(xsa.qn)={vint} v(q)=0\n"
        "xsa supply vss pcb sae bl vref_sa q done sense_amp\n"
        "cq q 0 20f\n"
        ".control\n"
        "save i(vsupply) v(q)\n"
        "tran 5p 12n\n"
        "meas tran charge integ i(vsupply) from=2.5n to=12n\n"
        "meas tran q_end find v(q) at=7.5n\n"
        "let charge_pc = -charge * 1e12\n"
        "echo \"charge_pc = $&charge_pc\"\n"
        "echo \"q_end = $&q_end\"\n"
        ".endc\n.end\n"
    )


def charge_from_log(text, vint):
    """Charge from VINT in pC, checked against a read that really flipped Q to 1."""
    values = retention.parse_figures(text, ["charge_pc", "q_end"])
    if values["q_end"] < 0.7 * vint:
        raise retention.RetentionError(f"Q reached only {values['q_end']:.3f} V in the charge run")
    if values["charge_pc"] <= 0:
        raise retention.RetentionError(f"charge from VINT is not positive: {values['charge_pc']} pC")
    return values["charge_pc"]


def offsets_from_log(text, count):
    """Decision points less their reference, in V, one an amplifier."""
    if count < 2:
        raise retention.RetentionError("the offset needs at least two amplifiers")
    names = [f"trip{index}" for index in range(count)] + [f"ref{index}" for index in range(count)]
    values = retention.parse_figures(text, names)
    offsets = [values[f"trip{index}"] - values[f"ref{index}"] for index in range(count)]
    edges = [offset for offset in offsets if abs(offset) >= 0.999 * retention.OFFSET_SEARCH_SPAN]
    if edges:
        raise retention.RetentionError(f"{len(edges)} decision points lie at the edge of the search span")
    return offsets


def summary(offsets):
    """Sigma, mean and largest magnitude of the offsets, in mV."""
    millivolts = [offset * 1e3 for offset in offsets]
    return statistics.stdev(millivolts), statistics.mean(millivolts), max(abs(value) for value in millivolts)


def main():
    try:
        env = retention.environment()
        env["seed"] = env["seed"] or DEFAULT_SEED
        vint = retention.vint_for(env["vdd"])
        print(f"sa_offset: {AMPLIFIERS} amplifiers at VINT {vint} V, seed {env['seed']}", file=sys.stderr, flush=True)
        deck = retention.offset_deck(env, vint, AMPLIFIERS)
        log = retention.run_ngspice(deck, "offset", env["dir"])
        sigma, mean, largest = summary(offsets_from_log(log, AMPLIFIERS))
        print("sa_offset: charge of one read", file=sys.stderr, flush=True)
        charge = charge_from_log(retention.run_ngspice(charge_deck(env, vint), "charge", env["dir"]), vint)
    except retention.RetentionError as error:
        print(f"sa_offset: {error}", file=sys.stderr)
        return 1
    print(f"amplifiers = {AMPLIFIERS}")
    print(f"offset_sigma_mv = {sigma:.3f}")
    print(f"offset_mean_mv = {mean:.3f}")
    print(f"offset_max_mv = {largest:.3f}")
    print(f"read_charge_pc = {charge:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
