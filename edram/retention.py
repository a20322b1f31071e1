"""Retention of the gain cell."""

import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

# VINT follows VEXT through the direct switch below the detector's 1.75 V rising point
# (the switch drop is neglected) and is regulated to 1.55 V above it.
VINT_REGULATED = 1.55
VEXT_RISING_POINT = 1.75

GMIN_HOLD = 1e-15
OFFSET_AMPLIFIERS = 30
AMPLIFIERS_PER_REFERENCE = 15
OFFSET_SEARCH_STEPS = 12
OFFSET_SEARCH_SPAN = 0.1
MARGIN_EXTRA = 0.020

# Read timing of the plan: RWL falls 1.2 ns into the cycle and SAE rises 3 ns later.
RWL_FALL_NS = 1.2
SENSE_DELAY_NS = 3.0
TRANSFER_CYCLE_NS = 8.0
TRANSFER_ROWS = 16

# The hold runs for 24 us after the writes. The decay is linear over that window, and
# the rate is taken from its second half. The levels print to 0.1 uV, so rates below
# about 0.02 mV/ms (the corners at 0 C) are not resolved.
WRITE_END_NS = 45
HOLD_US = (8.0, 16.0, 24.0)

# Retention is extrapolated from the hold rate and capped at 100 ms.
RETENTION_CAP_US = 1.0e5

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
# A failed operating point falls back to a transient one that drops the initial
# conditions, so it counts as a failure too.
FAILURE = re.compile(r"^\s*error|aborted|timestep too small|failed!|not a valid .* ignored"
                     r"|source stepping failed", re.IGNORECASE)


class RetentionError(RuntimeError):
    """A run or a measurement that cannot give a figure."""


def vint_for(vext):
    if vext <= 0:
        raise RetentionError(f"VEXT must be positive, got {vext}")
    return vext if vext < VEXT_RISING_POINT else VINT_REGULATED


def environment(env=None):
    env = os.environ if env is None else env
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise RetentionError("missing environment: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise RetentionError(f"{name} names no file: {env[name]}")
    if not Path(env["SIGNOFF_DIR"]).is_dir():
        raise RetentionError(f"SIGNOFF_DIR is no folder: {env['SIGNOFF_DIR']}")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise RetentionError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']}") from None
    return {
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "dir": Path(env["SIGNOFF_DIR"]),
        "vdd": vdd,
        "corner": env.get("SIGNOFF_CORNER", ""),
        "seed": env.get("SIGNOFF_SEED", ""),
    }


def parse_figures(text, names):
    """Values printed as 'name = number' for every name asked for."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RetentionError(f"garbled value for {match.group(1)}: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RetentionError("no value printed for " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise RetentionError("value is not finite for " + ", ".join(bad))
    return found


def offset_sigma_mv(trips, reference):
    """Sample standard deviation of the decision points around the reference, in mV."""
    if len(trips) < 2:
        raise RetentionError("the offset needs at least two amplifiers")
    return statistics.stdev((trip - reference) * 1e3 for trip in trips)


def decay_rate_mv_per_ms(times_us, volts):
    """Rate of fall over the last interval (positive when the node falls)."""
    if len(times_us) != len(volts) or len(times_us) < 2:
        raise RetentionError("the decay needs at least two matching samples")
    if times_us[-1] <= times_us[-2]:
        raise RetentionError("hold samples are not in time order")
    return (volts[-2] - volts[-1]) / (times_us[-1] - times_us[-2]) * 1e6


def rate_from_current_mv_per_ms(current, capacitance):
    """Rate at which a current in A moves a node of capacitance in F (V/s equals mV/ms)."""
    if capacitance <= 0:
        raise RetentionError(f"storage capacitance must be positive, got {capacitance}")
    return current / capacitance


def crossing(levels, signals, threshold):
    """Storage-node level at which the read signal equals the threshold.

    The signal must be monotonic in the level. Returns None when the threshold lies
    outside the table.
    """
    if len(levels) != len(signals) or len(levels) < 2:
        raise RetentionError("the transfer table needs matching levels and signals")
    pairs = sorted(zip(levels, signals))
    for (level_a, signal_a), (level_b, signal_b) in zip(pairs, pairs[1:]):
        if (signal_a - threshold) * (signal_b - threshold) <= 0 and signal_a != signal_b:
            return level_a + (threshold - signal_a) * (level_b - level_a) / (signal_b - signal_a)
    return None


def hold_time_us(distance_mv, rate_mv_per_ms, cap_us=RETENTION_CAP_US):
    """Time for a node to move distance_mv towards its limit at the rate, capped.

    distance_mv None means the signal never falls below the threshold in the table's
    range. A rate that does not move the node towards the limit gives the cap.
    """
    if distance_mv is None:
        return cap_us
    if distance_mv <= 0:
        return 0.0
    if rate_mv_per_ms <= 0:
        return cap_us
    return min(distance_mv / rate_mv_per_ms * 1e3, cap_us)


def time_to_threshold_us(start, rate_mv_per_ms, levels, signals, threshold, falls, stop=None,
                         cap_us=RETENTION_CAP_US):
    """Time until a level moving at the rate gives a read signal below the threshold.

    falls says whether the level moves down (a stored 1) or up (a stored 0). A rising
    level stops at stop, so a limit beyond it is never reached. A level whose signal is
    below the threshold over the whole table is never read right and gets zero.
    """
    limit = crossing(levels, signals, threshold)
    if limit is not None and stop is not None and not falls and limit > stop:
        limit = None
    if limit is None:
        return 0.0 if max(signals) < threshold else cap_us
    distance_mv = ((start - limit) if falls else (limit - start)) * 1e3
    if distance_mv <= 0:
        return 0.0
    return hold_time_us(distance_mv, rate_mv_per_ms, cap_us)


def retention_us(one_us, zero_us, cap_us=RETENTION_CAP_US):
    return min(one_us, zero_us, cap_us)


def run_ngspice(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RetentionError(f"ngspice failed on {deck} (exit {result.returncode})")
    errors = [line for line in log.splitlines() if FAILURE.search(line)]
    if errors:
        raise RetentionError(f"ngspice reported errors on {deck}: {errors[0]}")
    return log


def deck_head(title, env, vint):
    return (
        f"{title}\n"
        f".include {env['header']}\n"
        f".include {env['netlist']}\n"
        f".param vint={vint}\n"
        "vvint vint 0 {vint}\n"
        "vvss vss 0 0\n"
    )


def column_instance(name, prefix, wwl, rwl):
    ports = " ".join(wwl) + " " + " ".join(rwl)
    return (
        f"{name} vint vss vpark vref_sa pcb wen sae {prefix}d {prefix}q {ports} gc_column\n"
        f"c{name}q {prefix}q 0 20f\n"
    )


def write_deck(env, vint):
    """Writes 1 to row 0 and 0 to row 1 at the ordinary tolerances."""
    text = deck_head("Retention write", env, vint)
    text += (
        "vpcb pcb 0 pwl(0 0 0.2n 0 0.4n {vint} 29.9n {vint} 30.1n 0)\n"
        "vwen wen 0 pwl(0 0 0.4n 0 0.6n {vint} 30.9n {vint} 31.1n 0)\n"
        "vd d 0 pwl(0 0 0.2n 0 0.4n {vint} 20.2n {vint} 20.4n 0)\n"
        "vwwl0 wwl0 0 pwl(0 0 0.9n 0 1.1n {vint} 9.9n {vint} 10.1n 0)\n"
        "vwwl1 wwl1 0 pwl(0 0 20.9n 0 21.1n {vint} 29.9n {vint} 30.1n 0)\n"
        "vwwlx wwlx 0 0\n"
        "vrwlx rwlx 0 {vint}\n"
        "vsae sae 0 0\n"
        "vvref vref_sa 0 {0.879*vint}\n"
        "xpark vint vss wen vpark wbl_park\n"
    )
    text += column_instance("xcol", "", ["wwl0", "wwl1"] + ["wwlx"] * 14, ["rwlx"] * 16)
    text += ".ic v(xcol.xcell0.sn)=0 v(xcol.xcell1.sn)={0.5*vint} v(vpark)={vint/6}\n"
    text += "".join(f".ic v(xcol.xcell{row}.sn)=0\n" for row in range(2, 16))
    text += (
        ".control\n"
        "save v(xcol.xcell0.sn) v(xcol.xcell1.sn)\n"
        f"tran 10p {WRITE_END_NS}n\n"
        f"meas tran sn1_written find v(xcol.xcell0.sn) at={WRITE_END_NS}n\n"
        f"meas tran sn0_written find v(xcol.xcell1.sn) at={WRITE_END_NS}n\n"
        ".endc\n.end\n"
    )
    return text


def hold_deck(env, vint, sn1, sn0):
    """Holds the written levels with every strobe idle and gmin lowered.

    The hold starts from the levels of the write run, so that it has no edge to resolve
    at its tight tolerances.
    """
    text = deck_head("Retention hold", env, vint)
    text += f".option gmin={GMIN_HOLD} abstol=1e-16 vntol=1e-9 reltol=1e-5\n"
    text += (
        "vpcb pcb 0 0\n"
        "vwen wen 0 0\n"
        "vd d 0 0\n"
        "vwwlx wwlx 0 0\n"
        "vrwlx rwlx 0 {vint}\n"
        "vsae sae 0 0\n"
        "vvref vref_sa 0 {0.879*vint}\n"
        "xpark vint vss wen vpark wbl_park\n"
    )
    text += column_instance("xcol", "", ["wwlx"] * 16, ["rwlx"] * 16)
    text += f".ic v(xcol.xcell0.sn)={sn1} v(xcol.xcell1.sn)={sn0}\n"
    text += "".join(f".ic v(xcol.xcell{row}.sn)=0\n" for row in range(2, 16))
    samples = "".join(
        f"meas tran sn1_{index} find v(xcol.xcell0.sn) at={time}u\n"
        f"meas tran sn0_{index} find v(xcol.xcell1.sn) at={time}u\n"
        for index, time in enumerate(HOLD_US)
    )
    text += (
        ".control\n"
        "save v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(vpark)\n"
        f"tran 1n {HOLD_US[-1]}u 0 50n\n"
        f"meas tran vpark_hold find v(vpark) at={HOLD_US[-1]}u\n"
        + samples
        + ".endc\n.end\n"
    )
    return text


def transfer_levels():
    step = 0.04
    return [round(step * index, 3) for index in range(2 * TRANSFER_ROWS)]


def transfer_deck(env, vint, levels):
    """Reads rows preset to a ladder of storage levels and samples the bitlines."""
    rows = TRANSFER_ROWS
    cycle = TRANSFER_CYCLE_NS
    text = deck_head("Retention read transfer", env, vint)
    pcb = ["0 0"]
    ren = ["0 0"]
    for row in range(rows):
        start = row * cycle
        pcb += [f"{start + 0.2:.2f}n 0", f"{start + 0.4:.2f}n {{vint}}",
                f"{start + 5.9:.2f}n {{vint}}", f"{start + 6.1:.2f}n 0"]
        ren += [f"{start + 0.2:.2f}n 0", f"{start + 0.4:.2f}n {{vint}}",
                f"{start + 5.4:.2f}n {{vint}}", f"{start + 5.6:.2f}n 0"]
        fall = start + RWL_FALL_NS
        text += (f"vrwl{row} rwl{row} 0 pwl(0 {{vint}} {fall - 0.1:.2f}n {{vint}} "
                 f"{fall + 0.1:.2f}n 0 {start + 5.4:.2f}n 0 {start + 5.6:.2f}n {{vint}})\n")
    text += "vpcb pcb 0 pwl(" + " ".join(pcb) + ")\n"
    text += "vren ren 0 pwl(" + " ".join(ren) + ")\n"
    text += (
        "vwen wen 0 0\n"
        "vsae sae 0 0\n"
        "vwwlx wwlx 0 0\n"
        "xpark vint vss wen vpark wbl_park\n"
        "xref vint vss ren vref_sa sa_ref\n"
    )
    rwl = [f"rwl{row}" for row in range(rows)]
    text += "vda a_d 0 0\nvdb b_d 0 0\n"
    text += column_instance("xa", "a_", ["wwlx"] * rows, rwl)
    text += column_instance("xb", "b_", ["wwlx"] * rows, rwl)
    ics = []
    for index, level in enumerate(levels):
        column = "xa" if index < rows else "xb"
        ics.append(f"v({column}.xcell{index % rows}.sn)={level}")
    text += ".ic v(vpark)={vint/6} v(vref_sa)={0.879*vint}\n"
    text += "".join(f".ic {ic}\n" for ic in ics)
    measures = ""
    for row in range(rows):
        sense = row * cycle + RWL_FALL_NS + SENSE_DELAY_NS
        measures += (
            f"meas tran rbla_{row} find v(xa.rbl) at={sense:.2f}n\n"
            f"meas tran rblb_{row} find v(xb.rbl) at={sense:.2f}n\n"
            f"meas tran vref_{row} find v(vref_sa) at={sense:.2f}n\n"
        )
    text += (
        ".control\n"
        "save v(xa.rbl) v(xb.rbl) v(vref_sa)\n"
        f"tran 10p {rows * cycle}n\n"
        + measures
        + ".endc\n.end\n"
    )
    return text


def offset_deck(env, vint, count):
    """Bisects the decision point of each amplifier on its own floating bitline."""
    text = deck_head("Sense amplifier offset", env, vint)
    # The kit's mismatch is switched on here whatever the corner, because the offset
    # sigma is a mismatch figure and would read zero without it.
    text += ".param MC_MM_SWITCH=1\n"
    if env["seed"]:
        text += f".option seed={int(env['seed'])}\n"
    text += (
        "vren ren 0 pwl(0 {vint} 1.4n {vint} 1.6n 0)\n"
        "vsae sae 0 pwl(0 0 0.9n 0 1.1n {vint})\n"
    )
    references = math.ceil(count / AMPLIFIERS_PER_REFERENCE)
    for reference in range(references):
        text += f"xref{reference} vint vss ren vref{reference} sa_ref\n"
    for index in range(count):
        reference = index // AMPLIFIERS_PER_REFERENCE
        text += (
            f".param level{index}={{0.879*vint}}\n"
            f"cbl{index} bl{index} 0 25f\n"
            f".ic v(bl{index})={{level{index}}}\n"
            f"xsa{index} vint vss sae bl{index} vref{reference} q{index} sense_amp\n"
            f"cq{index} q{index} 0 20f\n"
        )
    saves = " ".join(f"v(q{index})" for index in range(count))
    refs = " ".join(f"v(vref{reference})" for reference in range(references))
    control = [".control", f"save {saves} {refs} v(vint)", "tran 10p 3n"]
    for reference in range(references):
        control.append(f"meas tran vref{reference}_v find v(vref{reference}) at=0.9n")
    control.append("let half = v(vint)[0] / 2")
    control.append("set half = $&half")
    for index in range(count):
        reference = index // AMPLIFIERS_PER_REFERENCE
        control += [
            f"let bound = vref{reference}_v - {OFFSET_SEARCH_SPAN}",
            f"set low{index} = $&bound",
            f"let bound = vref{reference}_v + {OFFSET_SEARCH_SPAN}",
            f"set high{index} = $&bound",
            f"set ref{index} = $&vref{reference}_v",
        ]
    control += ["set step = 0", f"while $step < {OFFSET_SEARCH_STEPS}"]
    for index in range(count):
        control += [
            f"  let mid = ($low{index} + $high{index}) / 2",
            f"  set mid{index} = $&mid",
            f"  alterparam level{index} = $mid{index}",
        ]
    control += ["  reset", "  tran 10p 3n"]
    for index in range(count):
        control += [
            f"  meas tran q_end find v(q{index}) at=2.8n",
            "  if q_end gt $half",
            f"    set low{index} = $mid{index}",
            "  else",
            f"    set high{index} = $mid{index}",
            "  end",
        ]
    control += ["  let next = $step + 1", "  set step = $&next", "end"]
    for index in range(count):
        control += [
            f"let trip = ($low{index} + $high{index}) / 2",
            f'echo "trip{index} = $&trip"',
            f'echo "ref{index} = $ref{index}"',
        ]
    control += [".endc", ".end"]
    return text + "\n".join(control) + "\n"


def leakage_deck(env, vint, vpark, sn1, sn0):
    """Channel and junction currents of the write device at the hold bias, and the
    storage capacitance."""
    text = deck_head("Storage node leakage estimate", env, vint)
    text += f".option gmin={GMIN_HOLD} abstol=1e-18\n"
    for node, level in (("1", sn1), ("0", sn0)):
        text += (
            # channel alone: no junction areas
            f"xchannel{node} wbl{node} 0 sn{node} 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 "
            "ad=0 as=0 pd=0 ps=0\n"
            f"vwbl{node} wbl{node} 0 {vpark}\n"
            f"vsn{node} sn{node} 0 {level}\n"
            # storage-side junction alone: both ends on the node, one junction area
            f"xjunction{node} snj{node} 0 snj{node} bodyj{node} sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 "
            "ad=0.435 as=0 pd=3.58 ps=0\n"
            f"vsnj{node} snj{node} 0 {level}\n"
            f"vbodyj{node} bodyj{node} 0 0\n"
        )
    text += (
        "xcell wbl vint 0 vint 0 gc_cell\n"
        f"vwbl wbl 0 {vpark}\n"
        "rbias sn_bias xcell.sn 1g\n"
        f"vsnbias sn_bias 0 {sn1}\n"
        "iprobe 0 xcell.sn dc 0 ac 1\n"
        ".control\n"
        "op\n"
        "let channel1 = i(vwbl1)\n"
        "let junction1 = i(vbodyj1)\n"
        "let channel0 = i(vwbl0)\n"
        "let junction0 = i(vbodyj0)\n"
        'echo "channel1 = $&channel1"\n'
        'echo "junction1 = $&junction1"\n'
        'echo "channel0 = $&channel0"\n'
        'echo "junction0 = $&junction0"\n'
        "ac lin 1 1meg 1meg\n"
        "let store = 1 / (2 * pi * 1e6 * mag(v(xcell.sn)))\n"
        "let store_ff = store * 1e15\n"
        'echo "store_ff = $&store_ff"\n'
        ".endc\n.end\n"
    )
    return text


def report(message):
    print(f"retention: {message}", file=sys.stderr, flush=True)


def main():
    env = environment()
    vint = vint_for(env["vdd"])
    folder = env["dir"]
    report(f"corner {env['corner'] or 'unnamed'}, VEXT {env['vdd']} V, VINT {vint} V")

    # untrimmed offset
    report(f"offset of {OFFSET_AMPLIFIERS} amplifiers")
    log = run_ngspice(offset_deck(env, vint, OFFSET_AMPLIFIERS), "offset", folder)
    names = [f"trip{index}" for index in range(OFFSET_AMPLIFIERS)]
    names += [f"ref{index}" for index in range(OFFSET_AMPLIFIERS)]
    values = parse_figures(log, names)
    offsets = [values[f"trip{index}"] - values[f"ref{index}"] for index in range(OFFSET_AMPLIFIERS)]
    edges = [offset for offset in offsets if abs(offset) >= 0.999 * OFFSET_SEARCH_SPAN]
    if edges:
        raise RetentionError(f"{len(edges)} decision points lie at the edge of the search span")
    sigma_mv = offset_sigma_mv(offsets, 0.0)
    mean_mv = statistics.mean(offsets) * 1e3
    threshold = 3 * sigma_mv * 1e-3 + MARGIN_EXTRA

    # write, then hold
    report("write")
    written = parse_figures(run_ngspice(write_deck(env, vint), "write", folder),
                            ["sn1_written", "sn0_written"])
    report("hold")
    names = ["vpark_hold"] + [f"sn{bit}_{index}" for bit in (1, 0) for index in range(len(HOLD_US))]
    hold = parse_figures(
        run_ngspice(hold_deck(env, vint, written["sn1_written"], written["sn0_written"]), "hold", folder),
        names)
    sn1 = [hold[f"sn1_{index}"] for index in range(len(HOLD_US))]
    sn0 = [hold[f"sn0_{index}"] for index in range(len(HOLD_US))]
    rate1 = decay_rate_mv_per_ms(HOLD_US, sn1)
    rate0 = decay_rate_mv_per_ms(HOLD_US, sn0)
    early1 = decay_rate_mv_per_ms(HOLD_US[:2], sn1[:2])

    # read signal against the storage level
    report("read transfer")
    levels = transfer_levels()
    names = [f"rbla_{row}" for row in range(TRANSFER_ROWS)]
    names += [f"rblb_{row}" for row in range(TRANSFER_ROWS)]
    names += [f"vref_{row}" for row in range(TRANSFER_ROWS)]
    transfer = parse_figures(run_ngspice(transfer_deck(env, vint, levels), "transfer", folder), names)
    bitlines = [transfer[f"rbla_{row}"] for row in range(TRANSFER_ROWS)]
    bitlines += [transfer[f"rblb_{row}"] for row in range(TRANSFER_ROWS)]
    references = [transfer[f"vref_{row % TRANSFER_ROWS}"] for row in range(2 * TRANSFER_ROWS)]
    signal_one = [ref - bitline for ref, bitline in zip(references, bitlines)]
    signal_zero = [bitline - ref for ref, bitline in zip(references, bitlines)]

    # retention of each level, counted from the write
    limit_one = crossing(levels, signal_one, threshold)
    one_us = time_to_threshold_us(sn1[-1], rate1, levels, signal_one, threshold, falls=True)
    zero_us = time_to_threshold_us(sn0[-1], -rate0, levels, signal_zero, threshold, falls=False,
                                   stop=hold["vpark_hold"])
    one_us = min(one_us + HOLD_US[-1], RETENTION_CAP_US) if one_us > 0 else 0.0
    zero_us = min(zero_us + HOLD_US[-1], RETENTION_CAP_US) if zero_us > 0 else 0.0
    result_us = retention_us(one_us, zero_us)

    # estimate from the device currents
    report("leakage estimate")
    names = ["channel1", "junction1", "channel0", "junction0", "store_ff"]
    leak = parse_figures(
        run_ngspice(leakage_deck(env, vint, hold["vpark_hold"], sn1[-1], sn0[-1]), "leakage", folder),
        names)
    store = leak["store_ff"] * 1e-15
    # Current leaving the node through the channel into WBL and through the junction
    # into the body discharges it.
    estimate1 = rate_from_current_mv_per_ms(leak["channel1"] + leak["junction1"], store)
    estimate0 = rate_from_current_mv_per_ms(leak["channel0"] + leak["junction0"], store)

    print(f"vint_v = {vint:.4g}")
    print(f"offset_sigma_mv = {sigma_mv:.4g}")
    print(f"offset_mean_mv = {mean_mv:.4g}")
    print(f"signal_threshold_mv = {threshold * 1e3:.4g}")
    print(f"sn1_written_v = {written['sn1_written']:.4g}")
    print(f"sn0_written_v = {written['sn0_written']:.4g}")
    print(f"vpark_hold_v = {hold['vpark_hold']:.4g}")
    print(f"sn1_decay_mv_per_ms = {rate1:.4g}")
    print(f"sn1_decay_early_mv_per_ms = {early1:.4g}")
    print(f"sn1_decay_estimate_mv_per_ms = {estimate1:.4g}")
    print(f"sn0_rise_mv_per_ms = {-rate0:.4g}")
    print(f"sn0_rise_estimate_mv_per_ms = {-estimate0:.4g}")
    print(f"store_ff = {leak['store_ff']:.4g}")
    if limit_one is not None:
        print(f"sn1_limit_v = {limit_one:.4g}")
    print(f"retention_one_us = {one_us:.4g}")
    print(f"retention_zero_us = {zero_us:.4g}")
    print(f"retention_us = {result_us:.4g}")
    report("done")


if __name__ == "__main__":
    try:
        main()
    except RetentionError as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
