#!/usr/bin/env python3
# Trim search and f0 drift

import argparse
import math
import os
import re
import subprocess
import sys
import time

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = range(16)
DEFAULT_CODE = 7
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# bias sources and signal copies whose vds - vdsat is held at the picked code
# Every device is read through its replica in headroom.spice, because the
# extracted blocks cannot be probed.
HEADROOM_DEVICES = [
    "xhead_lossy_mna.msky130_fd_pr__nfet_g5v0d10v5",
    "xhead_lossless_mpb.msky130_fd_pr__pfet_g5v0d10v5",
    "xhead_adder_mpc.msky130_fd_pr__pfet_g5v0d10v5",
    "xhead_buffer_mc.msky130_fd_pr__nfet_g5v0d10v5",
    "xhead_lossy_mpd.msky130_fd_pr__pfet_g5v0d10v5",
    "xhead_lossy_mpc.msky130_fd_pr__pfet_g5v0d10v5",
    "xhead_lossy_mnc.msky130_fd_pr__nfet_g5v0d10v5",
    "xhead_lossless_mpc.msky130_fd_pr__pfet_g5v0d10v5",
    "xhead_lossless_mnf.msky130_fd_pr__nfet_g5v0d10v5",
    "xhead_lossless_mno.msky130_fd_pr__nfet_g5v0d10v5",
    "xhead_adder_mpf.msky130_fd_pr__pfet_g5v0d10v5",
    "xhead_adder_mpo.msky130_fd_pr__pfet_g5v0d10v5",
]
CORE_CHILDREN = ("int_lossy", "int_lossless")
LEAVES = ("bias_cgm", "input_buffer", "out_adder")
FLAT_NETS = ("b", "xlossy_x1", "xlossless_x2")
MARGIN = re.compile(r"^margin code (\d+) = (\S+)$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def margin_lines(code):
    lines = [f"let margins = vector({len(HEADROOM_DEVICES)})"]
    for index, device in enumerate(HEADROOM_DEVICES):
        probe = f"@m.{device}"
        lines.append(f"let margins[{index}] = abs({probe}[vds]) - abs({probe}[vdsat])")
    lines += ["let margin = vecmin(margins)", f'echo "margin code {code} = $&margin"']
    return lines


def sweep_lines(label, temp, vdd, margins):
    lines = [f"* sweep {label} at {temp:g} C, {vdd:g} V", f"option temp={temp:g}", f"alter vdd dc = {vdd:g}"]
    for code in CODES:
        lines += [
            *code_lines(code, vdd),
            *settle_lines(code),
            *(margin_lines(code) if margins else []),
            "ac dec 50 100 100meg",
            "let iload = i(vload)",
            f"wrdata {label}_{code}.dat iload",
            "",
        ]
    return lines


def code_lines(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(4)]


def transient_lines(code, vdd, analysis, data_file):
    return [
        *code_lines(code, vdd),
        *settle_lines(code),
        analysis,
        "let iload = i(vload)",
        f"wrdata {data_file} iload",
    ]


def settle_lines(code):
    # the operating point stays in place after the alter, so headroom can still be read from it
    return [
        "op",
        "if v(xdut.xbias.ref) < 5e-3",
        f'  echo "error: bias reference dead at code {code}"',
        "  quit 1",
        "end",
        "let vpin_op = v(iin)",
        "alter vpin dc = vpin_op",
    ]


def subckt_lines(text, cell):
    """Element lines of a subcircuit in a netlist, split into words, with continuations joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", text)
    if not match:
        raise measure.MeasureError(f"the netlist holds no subcircuit {cell}")
    lines = [line.split() for line in match.group(0).replace("\n+", " ").splitlines()[1:-1]]
    return [words for words in lines if words and words[0][0] not in "*$"]


def core_netlist(text):
    """Return whether the biquad in a netlist is flat (extracted), a line that says which it is, and its nets."""
    lines = subckt_lines(text, "biquad")

    # the cell of each instance is its last word before the parameters
    cells = [[word for word in words if "=" not in word][-1].lower() for words in lines if words[0][0] in "xX"]
    children = [cell for cell in cells if cell in CORE_CHILDREN]
    nets = {word.lower() for words in lines for word in words[1:] if "=" not in word}
    if children:
        return False, f"schematic biquad of {', '.join(children)}", nets
    devices = sum(cell.startswith("sky130_fd_pr__") for cell in cells)
    capacitors = sum(words[0][0] in "cC" for words in lines)
    if not devices:
        raise measure.MeasureError("the biquad of the netlist holds neither its integrators nor devices")
    return True, f"flat biquad of {devices} devices and {capacitors} capacitors, as extracted", nets


def leaf_netlist(text, cell):
    """A line that says whether a leaf block in a netlist is its schematic or its extraction.

    An extraction carries Magic's wiring capacitors, and the leaves' schematics hold none.
    """
    lines = subckt_lines(text, cell)
    devices = sum(words[0][0] in "xXmMrR" for words in lines)
    capacitors = sum(words[0][0] in "cC" for words in lines)
    if not devices:
        raise measure.MeasureError(f"the subcircuit {cell} holds no device")
    if capacitors:
        return f"{cell} of {devices} devices and {capacitors} capacitors, as extracted"
    return f"schematic {cell} of {devices} devices"


def netlist_text(path, parents=()):
    """Read a netlist with the files that it includes, as a given netlist is included rather than copied."""
    with open(path) as handle:
        text = handle.read()

    def inline(match):
        name = os.path.join(os.path.dirname(path), match.group(1))
        if name in parents:
            raise measure.MeasureError(f"{path} includes itself through {name}")
        return netlist_text(name, (*parents, path))

    return re.sub(r"""(?im)^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", inline, text)


def dut_node(node, flat):
    """Name a top-level net of headroom.spice as it is in the fixture's filter.

    The supply and the filter's signal pins are the fixture's own top-level nets.
    """
    if node in ("0", "vdd", "iin", "iout"):
        return node
    if flat and node.startswith("xcore."):
        node = "xcore." + node[len("xcore."):].replace(".", "_")
    return f"xdut.{node}"


def replica_lines(flat):
    lines = []
    with open(os.path.join(ROOT, "benches", "headroom.spice")) as handle:
        for line in handle.read().splitlines():
            words = line.split()
            # the copies read the filter's nets, the replicas only the copies
            if words and words[0][0] in "eE":
                words[3] = dut_node(words[3], flat)
                line = " ".join(words)
            lines.append(line)
    return lines


def run_deck(folder, name, source, body, core, extra=()):
    lines = [
        f"prism-biquad {name}",
        f"* core: {core}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}",
        *extra,
        source,
        ".save i(vload) v(iin) v(xdut.xbias.ref)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        *body,
        ".endc",
        ".end",
        "",
    ]
    return run_ngspice(folder, name, lines)


def run_ngspice(folder, name, lines):
    """Write a deck into the run folder, run it in batch mode and return its standard output."""
    deck = os.path.abspath(os.path.join(folder, f"{name}.sp"))
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # run in the run folder so that its .spiceinit and data files are used
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise measure.MeasureError(f"ngspice failed on {name} (exit {result.returncode}), see {folder}/{name}.log")
    return result.stdout


def read_margins(log):
    margins = {}
    for line in log.splitlines():
        match = MARGIN.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"unreadable headroom line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise measure.MeasureError(f"non-finite headroom in {line.strip()!r}")
            margins[int(match.group(1))] = value
    if sorted(margins) != list(CODES):
        raise measure.MeasureError(f"headroom printed for codes {sorted(margins)}, expected 0 to 15")
    return margins


def read_f0s(folder, label):
    f0s = []
    for code in CODES:
        data = measure.read_wrdata(os.path.join(folder, f"{label}_{code}.dat"), ["frequency", "iload", "iload"])
        f0s.append(measure.ac_figures(data["frequency"], data["iload"])[2])
    return f0s


def main():
    parser = argparse.ArgumentParser(description="Sweep the trim code, pick it at 27 C and 3.3 V.")
    parser.add_argument("mode", choices=["trim", "drift"])
    args = parser.parse_args()
    start = time.monotonic()

    try:
        folder = environment("SIGNOFF_DIR")
        temp = float(environment("SIGNOFF_TEMP"))
        vdd = float(environment("SIGNOFF_VDD"))

        # say which core is simulated, schematic or extracted
        netlist = environment("SIGNOFF_NETLIST")
        text = netlist_text(netlist)
        flat, core, nets = core_netlist(text)
        print(f"trim: core netlist {netlist}: {core}", file=sys.stderr)
        for cell in LEAVES:
            print(f"trim: {leaf_netlist(text, cell)}", file=sys.stderr)
        if args.mode == "drift" and flat and (missing := [net for net in FLAT_NETS if net not in nets]):
            raise measure.MeasureError(f"the flat biquad has no net {', '.join(missing)}, so the headroom of its copies can't be read")

        sweeps = [("trim", TRIM_TEMP, TRIM_VDD)]
        if args.mode == "drift":
            sweeps.append(("corner", temp, vdd))
        body = []
        for label, sweep_temp, sweep_vdd in sweeps:
            body += sweep_lines(label, sweep_temp, sweep_vdd, margins=label == "corner")
        print(f"trim: {len(sweeps) * len(CODES)} ac runs in one ngspice session", file=sys.stderr)
        log = run_deck(folder, "sweep", "isensor vpin iin dc 10u ac 1", body, core,
                       replica_lines(flat) if args.mode == "drift" else ())

        # pick the code at 27 C and 3.3 V
        f0s = read_f0s(folder, "trim")
        for code, f0 in zip(CODES, f0s):
            print(f"trim: code {code:2d} f0 {f0 / 1e3:8.2f} kHz", file=sys.stderr)
        code, error_pct = measure.pick_code(list(CODES), f0s)
        figures = {"code": code}
        if args.mode == "trim":
            low, high, step = measure.trim_span(list(CODES), f0s, DEFAULT_CODE)
            figures.update(f0_error_pct=error_pct, f0_khz=f0s[code] / 1e3,
                           f0_ratio_code0=low, f0_ratio_code15=high, step_max_pct=step)
        else:
            # judge the trimmed part at the corner's temperature and supply
            data = measure.read_wrdata(os.path.join(folder, f"corner_{code}.dat"), ["frequency", "iload", "iload"])
            dc_gain_db, peaking_db, f0 = measure.ac_figures(data["frequency"], data["iload"])
            figures.update(f0_drift_pct=measure.drift_pct(f0, f0s[code]), f0_khz=f0 / 1e3,
                           dc_gain_db=dc_gain_db, peaking_db=peaking_db, margin_v=read_margins(log)[code])

            # run the tone and the step at the picked code
            print(f"trim: tone and step at code {code}, {temp:g} C, {vdd:g} V", file=sys.stderr)
            run_deck(folder, "tone", "isensor vpin iin dc 10u sin(10u 5u 100k)",
                     transient_lines(code, vdd, "tran 10n 130u 0 10n", "tone.dat"), core)
            tone = measure.read_wrdata(os.path.join(folder, "tone.dat"), ["time", "iload"])
            _, amplitude, thd_db = measure.tone(tone["time"], tone["iload"], 100e3, 10)
            run_deck(folder, "step", "isensor vpin iin dc 10u pulse(10u 11u 20u 10n 10n 1 2)",
                     transient_lines(code, vdd, "tran 5n 30u 0 5n", "step.dat"), core)
            step = measure.read_wrdata(os.path.join(folder, "step.dat"), ["time", "iload"])
            figures.update(gain_db=measure.gain_db(amplitude, 5e-6), thd_db=thd_db,
                           settle_us=measure.settle_time(step["time"], step["iload"], 20e-6) * 1e6,
                           overshoot_pct=measure.overshoot_pct(step["time"], step["iload"], 20e-6))
        measure.check_figures(figures)
    except (measure.MeasureError, ValueError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    print(f"trim: {args.mode} took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
