"""Retention of the gain cell."""

import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

from . import stimulus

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

# The ladder of storage levels that the transfer run reads, one level a cell
TRANSFER_ROWS = 16
TRANSFER_STEP_V = 0.04

# The hold runs until the read signal of a stored level falls to the threshold, or this long
HOLD_CAP_US = 100000.0
HOLD_MAX_STEP_US = 20.0
# Early samples of the hold, for the decay rate printed beside the hand estimate
EARLY_US = (8.0, 24.0)

# The core timing run starts its cycles here, after the operating point has settled
CORE_START_NS = 20.0
CORE_STEP_NS = 0.1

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
    try:
        vio = float(env.get("SIGNOFF_VIO", ""))
    except ValueError:
        raise RetentionError(f"SIGNOFF_VIO is missing or not a number: {env.get('SIGNOFF_VIO')!r}") from None
    return {
        "root": Path(__file__).resolve().parent.parent,
        "vio": vio,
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


def retention_us(one_us, zero_us):
    """The shorter of the two levels' hold times, where None means no crossing within the hold."""
    found = [time for time in (one_us, zero_us) if time is not None]
    return min(found) if found else None


def sense_timing(clock_ns, rwl_fall_ns, sae_rise_ns):
    """Word-line fall after the clock edge and sense enable after the word-line fall, in ns."""
    if not clock_ns < rwl_fall_ns < sae_rise_ns:
        raise RetentionError(f"read strobes out of order: CLK {clock_ns:.3f} ns, RWL {rwl_fall_ns:.3f} ns, "
                             f"SAE {sae_rise_ns:.3f} ns")
    return rwl_fall_ns - clock_ns, sae_rise_ns - rwl_fall_ns


def core_ports(path):
    """Port names of edram_core, read from its subcircuit line."""
    words, inside = [], False
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt edram_core"):
            words, inside = line.split()[2:], True
        elif inside and line.startswith("+"):
            words += line[1:].split()
        elif inside:
            break
    if not words:
        raise RetentionError(f"{path} defines no edram_core")
    return words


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
        "vhostref vref_source 0 1.2\n"
        "rvref vref_source vref 10k\n"
    )


# gc_column is simulated from its flat extraction, where a cell's storage node xcellN/sn is named
# xcellN_sn, so the decks probe and preset it under that name.
def column_instance(name, prefix, wwl, rwl):
    ports = " ".join(wwl) + " " + " ".join(rwl)
    return (
        f"{name} vint vss vpark vref_sa pcb wen sae {prefix}d {prefix}q {prefix}done {ports} gc_column\n"
        f"c{name}q {prefix}q 0 20f\n"
    )


def core_deck(env, vint, vio, ports):
    """Writes a 1 and a 0 through the core's own cycles and reads both back.

    The read strobes come from the control's replica path at this corner and VINT, so the
    transfer run below samples the bitline at the core's own sense time.
    """
    known = {"VINT": "vint", "VSS": "0", "VREF": "vref", "BUSY": "busy"}
    known |= {f"Q{bit}": f"q{bit}" for bit in range(stimulus.WORD_BITS)}
    names = []
    for port in ports:
        if port in known:
            names.append(known[port])
        elif port in ("CLK", "WE") or re.fullmatch(r"[AD]\d+", port):
            names.append(port.lower())
        else:
            raise RetentionError(f"edram_core has a port {port} that the retention bench cannot drive")
    cycles = [stimulus.Cycle("write", 0, 0xFFFF), stimulus.Cycle("write", 1, 0x0000),
              stimulus.Cycle("read", 0), stimulus.Cycle("read", 1)]
    text = deck_head("Retention core timing", env, vint)
    text += f".include {env['root'] / 'cir' / 'edram_core.sp'}\n.param vio={vio}\n"
    for pin, body in stimulus.waveforms(cycles, CORE_START_NS).items():
        text += f"vsrc_{pin.lower()} src_{pin.lower()} 0 {body}\nrsrc_{pin.lower()} src_{pin.lower()} {pin.lower()} 1k\n"
    text += "xcore " + " ".join(names) + " edram_core\n"
    text += "".join(f"cq{bit} q{bit} 0 20f\n" for bit in range(stimulus.WORD_BITS))
    read_ns = CORE_START_NS + 2 * stimulus.PERIOD_NS
    clock_ns = read_ns + stimulus.EDGE_NS / 2
    text += (
        ".control\n"
        "save v(xcore.rwl0) v(xcore.sae) v(xcore.vref_sa) v(xcore.xcol0.rbl) v(xcore.xcol0.xcell0_sn) "
        "v(xcore.xcol0.xcell1_sn) v(q0)\n"
        f"tran 0.01n {CORE_START_NS + 4 * stimulus.PERIOD_NS}n 0 {CORE_STEP_NS}n\n"
        f"meas tran sn1_written find v(xcore.xcol0.xcell0_sn) at={read_ns - 1}n\n"
        f"meas tran sn0_written find v(xcore.xcol0.xcell1_sn) at={read_ns - 1}n\n"
        f"meas tran rwl_fall_s when v(xcore.rwl0)={vint / 2} fall=1 td={read_ns}n\n"
        f"meas tran sae_rise_s when v(xcore.sae)={vint / 2} rise=1 td={read_ns}n\n"
        "meas tran rbl_at_sae find v(xcore.xcol0.rbl) at=sae_rise_s\n"
        "meas tran vref_at_sae find v(xcore.vref_sa) at=sae_rise_s\n"
        f"meas tran q_one find v(q0) at={read_ns + stimulus.PERIOD_NS - 1}n\n"
        f"meas tran q_zero find v(q0) at={read_ns + 2 * stimulus.PERIOD_NS - 1}n\n"
        f'echo "clock_ns = {clock_ns}"\n'
        "let rwl_fall_ns = rwl_fall_s * 1e9\n"
        "let sae_rise_ns = sae_rise_s * 1e9\n"
        'echo "rwl_fall_ns = $&rwl_fall_ns"\n'
        'echo "sae_rise_ns = $&sae_rise_ns"\n'
        ".endc\n.end\n"
    )
    return text


def hold_deck(env, vint, sn1, sn0, limit_one, limit_zero):
    """Holds the written levels with every strobe idle and gmin lowered, until a level crosses its limit.

    The hold starts from the levels of the core run, so that it has no edge to resolve at its
    tight tolerances. It stops when the 1 falls to limit_one or the 0 rises to limit_zero, or at
    the cap.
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
        "vvref vref_sa 0 {vint - 0.2}\n"
        "xpark vint vss wen vpark wbl_park\n"
    )
    text += column_instance("xcol", "", ["wwlx"] * 16, ["rwlx"] * 16)
    text += f".ic v(xcol.xcell0_sn)={sn1} v(xcol.xcell1_sn)={sn0} v(vpark)={{vint/6}}\n"
    text += "".join(f".ic v(xcol.xcell{row}_sn)=0\n" for row in range(2, 16))
    stops = f"stop when v(xcol.xcell0_sn) < {limit_one}\n" if limit_one is not None else ""
    stops += f"stop when v(xcol.xcell1_sn) > {limit_zero}\n" if limit_zero is not None else ""
    text += (
        ".control\n"
        "save v(xcol.xcell0_sn) v(xcol.xcell1_sn) v(vpark)\n"
        + stops
        + f"tran 1n {HOLD_CAP_US}u 0 {HOLD_MAX_STEP_US}u\n"
        "let last = length(time) - 1\n"
        "let end_us = time[last] * 1e6\n"
        "let sn1_end = v(xcol.xcell0_sn)[last]\n"
        "let sn0_end = v(xcol.xcell1_sn)[last]\n"
        "let vpark_end = v(vpark)[last]\n"
        'echo "end_us = $&end_us"\n'
        'echo "sn1_end = $&sn1_end"\n'
        'echo "sn0_end = $&sn0_end"\n'
        'echo "vpark_end = $&vpark_end"\n'
        + "".join(f"meas tran sn1_early{index} find v(xcol.xcell0_sn) at={time}u\n"
                  for index, time in enumerate(EARLY_US))
        + ".endc\n.end\n"
    )
    return text


def crossing_time_us(end_us, level_end, limit, falls, cap_us=HOLD_CAP_US):
    """Hold time of one level: the stop time if the level reached its limit there, else None.

    The simulator stops on the first step past the limit, so a stop before the cap whose level
    has not reached the limit means that the other level stopped the run.
    """
    if limit is None:
        return None
    reached = level_end <= limit if falls else level_end >= limit
    if end_us >= cap_us * (1 - 1e-6) and not reached:
        return None
    return end_us if reached else None


def transfer_levels():
    return [round(TRANSFER_STEP_V * index, 3) for index in range(2 * TRANSFER_ROWS)]


def transfer_deck(env, vint, levels, rwl_fall_ns, sense_delay_ns):
    """Reads rows preset to a ladder of storage levels and samples the bitlines at the core's sense time."""
    rows = TRANSFER_ROWS
    cycle = max(8.0, math.ceil(rwl_fall_ns + sense_delay_ns + 3.0))
    text = deck_head("Retention read transfer", env, vint)
    pcb = ["0 0"]
    ren = ["0 0"]
    samples = []
    for row in range(rows):
        start = row * cycle
        fall = start + rwl_fall_ns
        sense = fall + sense_delay_ns
        samples.append(sense)
        pcb += [f"{start + 0.2:.3f}n 0", f"{start + 0.4:.3f}n {{vint}}",
                f"{sense + 1.0:.3f}n {{vint}}", f"{sense + 1.2:.3f}n 0"]
        ren += [f"{start + 0.2:.3f}n 0", f"{start + 0.4:.3f}n {{vint}}",
                f"{sense + 0.5:.3f}n {{vint}}", f"{sense + 0.7:.3f}n 0"]
        text += (f"vrwl{row} rwl{row} 0 pwl(0 {{vint}} {fall - 0.1:.3f}n {{vint}} "
                 f"{fall + 0.1:.3f}n 0 {sense + 0.5:.3f}n 0 {sense + 0.7:.3f}n {{vint}})\n")
    text += "vpcb pcb 0 pwl(" + " ".join(pcb) + ")\n"
    text += "vren ren 0 pwl(" + " ".join(ren) + ")\n"
    text += (
        "vwen wen 0 0\n"
        "vsae sae 0 0\n"
        "vwwlx wwlx 0 0\n"
        "xpark vint vss wen vpark wbl_park\n"
        "xref vint vss vref ren vref_sa vw sa_ref\n"
    )
    rwl = [f"rwl{row}" for row in range(rows)]
    text += "vda a_d 0 0\nvdb b_d 0 0\n"
    text += column_instance("xa", "a_", ["wwlx"] * rows, rwl)
    text += column_instance("xb", "b_", ["wwlx"] * rows, rwl)
    ics = []
    for index, level in enumerate(levels):
        column = "xa" if index < rows else "xb"
        ics.append(f"v({column}.xcell{index % rows}_sn)={level}")
    text += ".ic v(vpark)={vint/6} v(vref_sa)={vint - 0.2}\n"
    text += "".join(f".ic {ic}\n" for ic in ics)
    measures = ""
    for row, sense in enumerate(samples):
        measures += (
            f"meas tran rbla_{row} find v(xa.rbl) at={sense:.3f}n\n"
            f"meas tran rblb_{row} find v(xb.rbl) at={sense:.3f}n\n"
            f"meas tran vref_{row} find v(vref_sa) at={sense:.3f}n\n"
        )
    text += (
        ".control\n"
        "save v(xa.rbl) v(xb.rbl) v(vref_sa)\n"
        f"tran 10p {rows * cycle}n 0 {CORE_STEP_NS}n\n"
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
        "vpcb pcb 0 pwl(0 0 0.1n 0 0.3n {vint})\n"
        "vren ren 0 pwl(0 0 0.1n 0 0.3n {vint} 3.4n {vint} 3.6n 0)\n"
        "vsae sae 0 pwl(0 0 2.9n 0 3.1n {vint})\n"
        "vsaen saen 0 pwl(0 {vint} 2.9n {vint} 3.1n 0)\n"
        "xdonep done saen vint vint sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42\n"
        "cdone done 0 20f\n"
    )
    references = math.ceil(count / AMPLIFIERS_PER_REFERENCE)
    for reference in range(references):
        text += f"xref{reference} vint vss vref ren vref{reference} vw{reference} sa_ref\n"
    for index in range(count):
        reference = index // AMPLIFIERS_PER_REFERENCE
        text += (
            f".param level{index}={{0.879*vint}}\n"
            f"cbl{index} bl{index} 0 25f\n"
            f".ic v(bl{index})={{level{index}}}\n"
            f"xsa{index} vint vss pcb sae bl{index} vref{reference} q{index} done sense_amp\n"
            f"cq{index} q{index} 0 20f\n"
        )
    saves = " ".join(f"v(q{index})" for index in range(count))
    refs = " ".join(f"v(vref{reference})" for reference in range(references))
    control = [".control", f"save {saves} {refs} v(vint)", "tran 10p 5n"]
    for reference in range(references):
        control.append(f"meas tran vref{reference}_v find v(vref{reference}) at=2.9n")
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
    control += ["  reset", "  tran 10p 5n"]
    for index in range(count):
        control += [
            f"  meas tran q_end find v(q{index}) at=4.8n",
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

    # write and read through the core's own cycles
    report("core write and read")
    ports = core_ports(env["root"] / "cir" / "edram_core.sp")
    names = ["sn1_written", "sn0_written", "clock_ns", "rwl_fall_ns", "sae_rise_ns", "rbl_at_sae", "vref_at_sae",
             "q_one", "q_zero"]
    core = parse_figures(run_ngspice(core_deck(env, vint, env["vio"], ports), "core", folder), names)
    rwl_fall_ns, sense_delay_ns = sense_timing(core["clock_ns"], core["rwl_fall_ns"], core["sae_rise_ns"])
    if core["q_one"] < 0.7 * vint or core["q_zero"] > 0.3 * vint:
        raise RetentionError(f"the core read back Q0 = {core['q_one']:.3f} V and {core['q_zero']:.3f} V "
                             "for a written 1 and 0")

    # read signal against the storage level at the core's sense time
    report("read transfer")
    levels = transfer_levels()
    names = [f"rbla_{row}" for row in range(TRANSFER_ROWS)]
    names += [f"rblb_{row}" for row in range(TRANSFER_ROWS)]
    names += [f"vref_{row}" for row in range(TRANSFER_ROWS)]
    transfer = parse_figures(
        run_ngspice(transfer_deck(env, vint, levels, rwl_fall_ns, sense_delay_ns), "transfer", folder), names)
    bitlines = [transfer[f"rbla_{row}"] for row in range(TRANSFER_ROWS)]
    bitlines += [transfer[f"rblb_{row}"] for row in range(TRANSFER_ROWS)]
    references = [transfer[f"vref_{row % TRANSFER_ROWS}"] for row in range(2 * TRANSFER_ROWS)]
    signal_one = [ref - bitline for ref, bitline in zip(references, bitlines)]
    signal_zero = [bitline - ref for ref, bitline in zip(references, bitlines)]
    limit_one = crossing(levels, signal_one, threshold)
    limit_zero = crossing(levels, signal_zero, threshold)
    if limit_one is not None and core["sn1_written"] <= limit_one:
        raise RetentionError(f"the written 1 ({core['sn1_written']:.3f} V) is already below its limit "
                             f"({limit_one:.3f} V)")
    if limit_zero is not None and core["sn0_written"] >= limit_zero:
        raise RetentionError(f"the written 0 ({core['sn0_written']:.3f} V) is already above its limit "
                             f"({limit_zero:.3f} V)")

    # hold until a level crosses its limit
    report(f"hold until the 1 falls to {limit_one} V or the 0 rises to {limit_zero} V, at most {HOLD_CAP_US:g} us")
    names = ["end_us", "sn1_end", "sn0_end", "vpark_end"] + [f"sn1_early{index}" for index in range(len(EARLY_US))]
    hold = parse_figures(run_ngspice(hold_deck(env, vint, core["sn1_written"], core["sn0_written"],
                                                limit_one, limit_zero), "hold", folder), names)
    one_us = crossing_time_us(hold["end_us"], hold["sn1_end"], limit_one, falls=True)
    zero_us = crossing_time_us(hold["end_us"], hold["sn0_end"], limit_zero, falls=False)
    result_us = retention_us(one_us, zero_us)
    early1 = decay_rate_mv_per_ms(list(EARLY_US), [hold[f"sn1_early{index}"] for index in range(len(EARLY_US))])

    # estimate from the device currents
    report("leakage estimate")
    names = ["channel1", "junction1", "channel0", "junction0", "store_ff"]
    leak = parse_figures(
        run_ngspice(leakage_deck(env, vint, hold["vpark_end"], core["sn1_written"], core["sn0_written"]),
                    "leakage", folder),
        names)
    store = leak["store_ff"] * 1e-15
    # Current leaving the node through the channel into WBL and through the junction
    # into the body discharges it.
    estimate1 = rate_from_current_mv_per_ms(leak["channel1"] + leak["junction1"], store)

    print(f"vint_v = {vint:.4g}")
    print(f"offset_sigma_mv = {sigma_mv:.4g}")
    print(f"offset_mean_mv = {mean_mv:.4g}")
    print(f"signal_threshold_mv = {threshold * 1e3:.4g}")
    print(f"rwl_fall_ns = {rwl_fall_ns:.4g}")
    print(f"sense_delay_ns = {sense_delay_ns:.4g}")
    print(f"core_signal_mv = {(core['vref_at_sae'] - core['rbl_at_sae']) * 1e3:.4g}")
    print(f"sn1_written_v = {core['sn1_written']:.4g}")
    print(f"sn0_written_v = {core['sn0_written']:.4g}")
    if limit_one is not None:
        print(f"sn1_limit_v = {limit_one:.4g}")
    if limit_zero is not None:
        print(f"sn0_limit_v = {limit_zero:.4g}")
    print(f"vpark_hold_v = {hold['vpark_end']:.4g}")
    print(f"hold_end_us = {hold['end_us']:.4g}")
    print(f"sn1_end_v = {hold['sn1_end']:.4g}")
    print(f"sn0_end_v = {hold['sn0_end']:.4g}")
    print(f"sn1_decay_early_mv_per_ms = {early1:.4g}")
    print(f"sn1_decay_estimate_mv_per_ms = {estimate1:.4g}")
    print(f"store_ff = {leak['store_ff']:.4g}")
    if result_us is None:
        report(f"no level crossed its limit within the {HOLD_CAP_US:g} us hold")
        print(f"retention_at_least_us = {HOLD_CAP_US:.4g}")
        result_us = HOLD_CAP_US
    print(f"retention_us = {result_us:.4g}")
    report("done")


if __name__ == "__main__":
    try:
        main()
    except RetentionError as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
