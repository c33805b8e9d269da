#!/usr/bin/env python3
# Model bench

import argparse
import json
import math
import os
import re
import sys
import time

import measure
import trim

ROOT = trim.ROOT
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_fit  # noqa: E402

CELLS = os.path.join(ROOT, "cells")
BENCHES = os.path.join(ROOT, "benches")

# Proportional feedback of the core bench, above |e| and far below k_f
CORE_FEEDBACK = 0.2
SENSED_NETS = ("a", "c")
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"
SWEEP = "ac dec 50 100 100meg"
DRIFT_ENDS = [(temp, vdd) for temp in (-40.0, 125.0) for vdd in (2.97, 3.63)]
TONE = "tran 10n 130u 0 10n"
DC_LINE = re.compile(r"^dc (\w+) = (\S+)$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subckt(text, name):
    """Return (ports, body lines as word lists) of a subcircuit in a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s(.*?)^\.ends\b", text)
    if not match:
        raise measure.MeasureError(f"no subcircuit {name}")
    lines = [line.split() for line in match.group(1).replace("\n+", " ").splitlines()]
    lines = [words for words in lines if words and words[0][0] not in "*$"]
    return lines[0], lines[1:]


# In-circuit filter with sense sources

def sensed_filter(prefix):
    """Wire the blocks of prism_biquad with a 0 V source at each block pin on nets a and c.

    The wire loads between blocks come from the bench-side subcircuit wires, as in the fixture.
    """
    with open(os.path.join(CELLS, "prism_biquad.spice")) as handle:
        ports, body = subckt(handle.read(), "prism_biquad")
    with open(os.path.join(BENCHES, "wires.spice")) as handle:
        wire_ports, wire_body = subckt(handle.read(), "wires")
    fixed = {"vdd": "vdd", "vss": "0", **{port: port for port in ports if port.startswith("trim")}}
    lines, wire_load = [], {net: 0.0 for net in SENSED_NETS}

    def rename(net):
        return fixed.get(net, prefix + net)

    for words in body:
        if words[0][0].lower() != "x":
            raise measure.MeasureError(f"prism_biquad holds an element that the model bench can't wire: {' '.join(words)}")
        name, nets, cell = words[0].lower(), words[1:-1], words[-1]
        pins = []
        for net in nets:
            if net in SENSED_NETS:
                pin = f"{prefix}{net}_{name}"
                lines.append(f"vs_{prefix}{name}_{net} {rename(net)} {pin} 0")
                pins.append(pin)
            else:
                pins.append(rename(net))
        lines.append(f"x{prefix}{name} {' '.join(pins)} {cell}")

    # wire loads, whose ports are named as the nets that they load
    for words in wire_body:
        if words[0][0].lower() != "c" or not set(words[1:3]) <= set(wire_ports):
            raise measure.MeasureError(f"wires holds an element that the model bench can't wire: {' '.join(words)}")
        lines.append(f"c{prefix}{words[0]} {rename(words[1])} {rename(words[2])} {words[3]}")
        for net in SENSED_NETS:
            if net in words[1:3] and "vss" in words[1:3]:
                wire_load[net] += spice_number(words[3])

    # sensor and load as in the fixture
    resistance, capacitance = sensor_source()
    lines += [
        f"i{prefix}sensor {prefix}vpin {prefix}iin dc 10u",
        f"r{prefix}sensor {prefix}iin {prefix}vpin {resistance:g}",
        f"c{prefix}sensor {prefix}iin {prefix}vpin {capacitance:g}",
        f"v{prefix}pin {prefix}vpin 0 1",
        f"v{prefix}load {prefix}iout {prefix}load 0",
        load_device(f"x{prefix}load", f"{prefix}load"),
    ]
    return lines, wire_load


def sensor_source():
    with open(os.path.join(BENCHES, "sources.spice")) as handle:
        text = handle.read()
    values = {}
    for name in ("rsensor", "csensor"):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", text)
        if not match:
            raise measure.MeasureError(f"sources.spice has no {name}")
        values[name] = spice_number(match.group(1))
    return values["rsensor"], values["csensor"]


def load_device(name, node):
    with open(os.path.join(BENCHES, "load.spice")) as handle:
        match = re.search(r"(?im)^xload\s+(.*)$", handle.read())
    if not match:
        raise measure.MeasureError("load.spice has no XLOAD")
    words = match.group(1).split()
    return " ".join([name, node, node, "0", "0", *words[4:]])


# Block benches

def block_benches(flat):
    """Core, input_buffer and out_adder at their ports, and one MIM unit."""
    resistance, capacitance = sensor_source()
    x1, x2 = ("xkcore.xlossy_x1", "xkcore.xlossless_x2") if flat else ("xkcore.xlossy.x1", "xkcore.xlossless.x2")
    lines = [
        "* core, in driven by a current source with proportional feedback of the held out current",
        "* Each bench has a bias cell of its own, so that the drains of P_B and P_C couple into their",
        "* bias line as they do in the filter.",
        "xkbias vdd 0 trim0 trim1 trim2 trim3 k_nbias k_pbias k_iref_p k_iref_n bias_cgm",
        "vkdd kdd 0 {vdd}",
        "xkcore kdd 0 k_in k_out k_nbias k_pbias biquad",
        "ikin 0 k_in dc 0 ac 0",
        f"fkin 0 k_in vkout {-CORE_FEEDBACK:g}",
        "vkout k_out 0 dc 2 ac 0",
        "",
        "* input_buffer from the sensor source, out held",
        "iusensor upin u_iin dc 10u ac 0",
        f"rusensor u_iin upin {resistance:g}",
        f"cusensor u_iin upin {capacitance:g}",
        "vupin upin 0 1",
        "xuin 0 u_iin u_out input_buffer",
        "vuout u_out 0 dc 2 ac 0",
        "",
        "* out_adder driven at in, fb and out held",
        "xdbias vdd 0 trim0 trim1 trim2 trim3 d_nbias d_pbias d_iref_p d_iref_n bias_cgm",
        "xdadd vdd 0 d_in d_fb d_out d_pbias out_adder",
        "idin d_in 0 dc 25u ac 0",
        "vdfb d_fb 0 dc 2 ac 0",
        "vdout d_out 0 dc 1 ac 0",
    ]
    saves = ["i(vkout)", "i(vkdd)", "v(k_in)", f"v({x1})", f"v({x2})", "v(u_iin)", "i(vuout)",
             "v(d_in)", "i(vdfb)", "i(vdout)"]
    return lines, saves, x1, x2


def mim_probe(width, length):
    return ["* one MIM unit of the core", "vmim mim 0 dc 0 ac 0", f"xmim mim 0 {MIM} w={width:g} l={length:g}"]


def resistor_probe(text):
    """One unit of the bias resistor ladder, whose value sets gm as 1/R.

    Magic writes the drawn unit as the kit's fixed-width device (sky130_fd_pr__res_high_po_0p69,
    with l only), so any device whose name begins with the resistor's is taken, under its own name.
    """
    for words in subckt(text, "bias_cgm")[1]:
        names = [word for word in words if word.lower().startswith(RESISTOR)]
        if words[0][0] in "xX" and names:
            sizes = " ".join(word for word in words if "=" in word)
            return ["* one unit of the bias ladder", "vres rprobe 0 dc 1", f"xres rprobe 0 0 {names[0]} {sizes}"]
    raise measure.MeasureError(f"bias_cgm holds no {RESISTOR}")


def mim_units(text, flat):
    """Count the MIM units on X1 and X2 in the netlist and return (n1, n2, w, l)."""
    nets = {"x1": "xlossy_x1", "x2": "xlossless_x2"} if flat else {"x1": "x1", "x2": "x2"}
    cells = ["biquad"] if flat else ["int_lossy", "int_lossless"]
    counts, sizes = {"x1": 0, "x2": 0}, set()
    for cell in cells:
        for words in subckt(text, cell)[1]:
            if words[0][0] in "xX" and MIM in [word.lower() for word in words]:
                parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
                sizes.add((spice_number(parameters["w"]), spice_number(parameters["l"])))
                for state, net in nets.items():
                    if words[1] == net:
                        counts[state] += 1
    if len(sizes) != 1:
        raise measure.MeasureError(f"the core's MIM units are not of one size: {sorted(sizes)}")
    if not (counts["x1"] and counts["x2"]):
        raise measure.MeasureError(f"no MIM units found on X1 or X2: {counts}")
    width, length = sizes.pop()
    return counts["x1"], counts["x2"], width, length


def dc_lines(names):
    lines = []
    for name, expression in names:
        lines += [f"let {name} = {expression}", f'echo "dc {name} = $&{name}"']
    return lines


def characterise_lines(label, temp, vdd, code):
    """Control lines that bias every bench from the in-circuit filter and sweep them."""
    lines = [
        f"* {label}: {temp:g} C, {vdd:g} V, code {code}",
        f"option temp={temp:g}",
        f"alter vdd dc = {vdd:g}",
        f"alter vkdd dc = {vdd:g}",
        *trim.code_lines(code, vdd),
        "op",
        "if v(xdut.xbias.ref) < 5e-3",
        f'  echo "error: bias reference dead in {label}"',
        "  quit 1",
        "end",

        # return every sensor resistor to its pin voltage
        "let pin_dut = v(iin)",
        "let pin_filter = v(n_iin)",
        "let pin_buffer = v(u_iin)",
        "alter vpin dc = pin_dut",
        "alter vn_pin dc = pin_filter",
        "alter vupin dc = pin_buffer",
        "op",

        # hold each bench at the in-circuit filter's voltages and currents
        "let va = v(n_a)",
        "let vc = v(n_c)",
        "let viout = v(n_iout)",
        "let iext = i(vs_n_xcore_a)",
        "let icore = i(vs_n_xcore_c)",
        f"let isource = iext - {CORE_FEEDBACK:g} * icore",
        "alter vkout dc = vc",
        "alter ikin dc = isource",
        "alter vuout dc = va",
        "alter vdfb dc = va",
        "alter vdout dc = viout",
        "alter idin dc = icore",
        *dc_lines([
            (f"{label}_va", "va"), (f"{label}_vc", "vc"), (f"{label}_viout", "viout"),
            (f"{label}_iext", "iext"), (f"{label}_icore", "icore"), (f"{label}_ibuffer", "i(vs_n_xin_a)"),
            (f"{label}_ifb", "-i(vs_n_xadd_a)"), (f"{label}_iload", "i(vn_load)"),
        ]),
        "op",
        *dc_lines([
            (f"{label}_core_out", "-i(vkout)"), (f"{label}_core_supply", "-i(vkdd)"),
            (f"{label}_pin", "v(u_iin)"), (f"{label}_adder_out", "i(vdout)"), (f"{label}_adder_fb", "i(vdfb)"),
            (f"{label}_buffer_out", "-i(vuout)"), (f"{label}_resistor", "-1 / i(vres)"),
        ]),

        # transfer responses, then the port admittances
        "alter ikin ac = 1",
        "alter iusensor ac = 1",
        "alter idin ac = 1",
        "alter vmim ac = 1",
        "alter isensor ac = 1",
        SWEEP,
        *write_lines(label, "transfer", ["i(vkout)", "v(k_in)", "v(x1)", "v(x2)", "v(u_iin)", "i(vuout)",
                                          "v(d_in)", "i(vdfb)", "i(vdout)", "i(vmim)", "i(vload)"]),
        "alter ikin ac = 0",
        "alter iusensor ac = 0",
        "alter idin ac = 0",
        "alter vmim ac = 0",
        "alter isensor ac = 0",
        "alter vkout ac = 1",
        "alter vuout ac = 1",
        "alter vdfb ac = 1",
        SWEEP,
        *write_lines(label, "port", ["i(vkout)", "i(vuout)", "i(vdfb)"]),
        "alter vkout ac = 0",
        "alter vuout ac = 0",
        "alter vdfb ac = 0",
        "alter vdout ac = 1",
        SWEEP,
        *write_lines(label, "output", ["i(vdout)"]),
        "alter vdout ac = 0",
        "",
    ]
    return lines


def end_label(temp, vdd):
    """Label of a drift end, e.g. end_m40_297 for -40 C and 2.97 V."""
    return f"end_{'m' if temp < 0 else ''}{abs(temp):g}_{round(vdd * 100)}"


def vector_name(probe):
    return re.sub(r"\W", "", probe)


def write_lines(label, run, probes):
    lines = []
    for probe in probes:
        name = vector_name(probe)
        lines += [f"let {name} = {probe}", f"wrdata {label}_{run}_{name}.dat {name}"]
    return lines


def read_response(folder, label, run, probe):
    name = vector_name(probe)
    data = measure.read_wrdata(os.path.join(folder, f"{label}_{run}_{name}.dat"), ["frequency", name, name])
    return data["frequency"], data[name]


def read_dc(log, label):
    values = {}
    for line in log.splitlines():
        match = DC_LINE.match(line.strip())
        if match and match.group(1).startswith(label + "_"):
            try:
                value = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"unreadable operating point line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise measure.MeasureError(f"non-finite operating point in {line.strip()!r}")
            values[match.group(1)[len(label) + 1:]] = value
    return values


# Parameters from the block responses

def core_parameters(folder, label, band=()):
    """Fit the core at its ports, the held feedback removed, over the fit's own band unless given one."""
    def response(run, probe):
        return read_response(folder, label, run, probe)

    freq, bench = response("transfer", "i(vkout)")
    open_loop = model_fit.remove_feedback(bench, CORE_FEEDBACK)
    drawn = -(1 - CORE_FEEDBACK * bench)
    _, v_in = response("transfer", "v(k_in)")
    g_a, c_a = model_fit.admittance(freq, (1 - CORE_FEEDBACK * bench) / v_in)
    e, t1, t2, tau_b, worst = model_fit.core(freq, open_loop, c_a / g_a, *band)
    _, v_x1 = response("transfer", "v(x1)")
    _, v_x2 = response("transfer", "v(x2)")
    _, held = response("port", "i(vkout)")
    g_out, c_out = model_fit.admittance(freq, -held * (1 + CORE_FEEDBACK * open_loop))
    return {"g_a": g_a, "c_a": c_a, "e": e, "t1": t1, "t2": t2, "tau_b": tau_b, "worst": worst,
            "gm1": model_fit.low_frequency_ratio(freq, drawn / v_x1),
            "gm2": model_fit.low_frequency_ratio(freq, -bench / v_x2), "g_out": g_out, "c_out": c_out}


def parameters(folder, label, dc, wire_load, units):
    """Model parameters from one characterisation, with the fit figures that go beside them."""
    required = ("va", "vc", "viout", "iext", "icore", "ibuffer", "ifb", "iload", "core_out", "core_supply",
                "pin", "adder_out", "adder_fb", "buffer_out", "resistor")
    missing = [name for name in required if name not in dc]
    if missing:
        raise measure.MeasureError(f"{label}: operating point lacks {', '.join(missing)}")

    def response(run, probe):
        return read_response(folder, label, run, probe)

    # core at its ports
    core = core_parameters(folder, label)
    g_a, c_a, e, t1, t2, tau_b = (core[name] for name in ("g_a", "c_a", "e", "t1", "t2", "tau_b"))
    gm1, gm2, g_core_out, c_core_out = core["gm1"], core["gm2"], core["g_out"], core["c_out"]
    freq, _ = response("transfer", "i(vkout)")

    # input_buffer from its sensor source
    resistance, capacitance = sensor_source()
    _, v_pin = response("transfer", "v(u_iin)")
    pin = 1 / v_pin - 1 / resistance - 2j * math.pi * freq * capacitance
    g_in, c_in = model_fit.admittance(freq, pin)
    _, copy = response("transfer", "i(vuout)")
    k_in = model_fit.low_frequency_ratio(freq, -copy / v_pin) / g_in
    _, buffer_port = response("port", "i(vuout)")
    g_buffer_out, c_buffer_out = model_fit.admittance(freq, -buffer_port)

    # out_adder driven at C
    _, v_c = response("transfer", "v(d_in)")
    g_c, c_c = model_fit.admittance(freq, -1 / v_c)
    _, feedback = response("transfer", "i(vdfb)")
    k_f, tau_f = model_fit.one_pole(freq, feedback)
    _, output = response("transfer", "i(vdout)")
    k_o, tau_o = model_fit.one_pole(freq, output)
    _, fb_port = response("port", "i(vdfb)")
    g_fb_out, c_fb_out = model_fit.admittance(freq, -fb_port)
    _, out_port = response("output", "i(vdout)")
    g_out, c_out = model_fit.admittance(freq, -out_port)

    # MIM units at the corner
    _, mim = response("transfer", "i(vmim)")
    unit = model_fit.capacitance(freq, -mim)
    c1, c2 = units[0] * unit, units[1] * unit

    # node loads from the neighbouring ports and the wiring
    g_node_a = g_a + g_buffer_out + g_fb_out
    g_node_c = g_c + g_core_out
    i2 = dc["core_out"]
    values = {
        "i_sensor": 10e-6,
        "v_pin": dc["pin"],
        "g_in": g_in,
        "c_in": c_in,
        "k_in": k_in,
        "rho_a": g_a / g_node_a,
        "tau_a": (c_a + c_buffer_out + c_fb_out + wire_load["a"]) / g_node_a,
        "c1": c1,
        "c1_par": gm1 * t1 - c1,
        "gm1": gm1,
        "i1": (dc["core_supply"] - (2 - e) * i2) / 3,
        "e": e,
        "tau_b": tau_b,
        "c2": c2,
        "c2_par": gm2 * t2 - c2,
        "gm2": gm2,
        "i2": i2,
        "rho_c": g_c / g_node_c,
        "tau_c": (c_c + c_core_out + wire_load["c"]) / g_node_c,
        "k_f": k_f,
        "k_o": k_o,
        "i_out": dc["adder_out"],
        "v_out": dc["viout"],
        "g_out": max(g_out, 0.0),
        "c_out": c_out,
    }
    checks = {
        "core_fit_error_pct": 100 * core["worst"],
        "tau_a_core_ns": c_a / g_a * 1e9,
        "tau_adder_ns": tau_f * 1e9,
        "tau_output_ns": tau_o * 1e9,
        "core_hold_pct": 100 * (dc["core_out"] / dc["icore"] - 1),
        "mim_unit_pf": unit * 1e12,
    }
    for name in ("c1_par", "c2_par", "i1", "c_in", "c_out"):
        if not values[name] > 0:
            raise measure.MeasureError(f"{label}: {name} comes out at {values[name]:.3g}, which is not positive")
    return values, checks


def model_card(values):
    return ".model prism_model prism_biquad " + " ".join(f"{name}={value:.8g}" for name, value in values.items())


def model_q(values):
    """Frequency and Q of the model's dominant pole pair."""
    return model_fit.loop_poles(values["tau_a"], values["c1"] / values["gm1"] + values["c1_par"] / values["gm1"],
                                values["e"], (values["c2"] + values["c2_par"]) / values["gm2"], values["tau_b"],
                                values["tau_c"], values["k_f"] * values["rho_a"] * values["rho_c"])


def osdi_lines():
    """Load the compiled model that make model builds and the configuration names."""
    path = os.path.join(ROOT, "build", "model", "prism_biquad.osdi")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path} is missing; run make model")
    return [f"pre_osdi {path}"]


def run_model(folder, name, values, body):
    lines = [
        f"prism-biquad model {name}",
        f".include {trim.environment('SIGNOFF_HEADER')}",
        f".include {os.path.join(BENCHES, 'sources.spice')}",
        f".include {os.path.join(BENCHES, 'load.spice')}",
        model_card(values),
        "ndut iin iout prism_model",
        body[0],
        ".save i(vload) v(iin)",
        "",
        ".control",
        *osdi_lines(),
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let vpin_op = v(iin)",
        "alter vpin dc = vpin_op",
        *body[1:],
        ".endc",
        ".end",
        "",
    ]
    return trim.run_ngspice(folder, name, lines)


def characterise(folder, netlist, flat, core, conditions, blocks=True):
    """Run the block benches at each condition in one ngspice session.

    Returns the parameters by label, or with blocks false only the log, for
    a fit of the core alone.
    """
    filter_lines, wire_load = sensed_filter("n_")
    benches, saves, x1, x2 = block_benches(flat)
    units = mim_units(netlist, flat)
    body = []
    for label, temp, vdd, code in conditions:
        body += characterise_lines(label, temp, vdd, code)
    body = [line.replace("v(x1)", f"v({x1})").replace("v(x2)", f"v({x2})") for line in body]
    lines = [
        "prism-biquad block benches",
        f"* core: {core}",
        f".include {trim.environment('SIGNOFF_HEADER')}",
        f".include {trim.environment('SIGNOFF_NETLIST')}",
        f".include {os.path.join(BENCHES, 'fixture.spice')}",
        "isensor vpin iin dc 10u ac 0",
        "",
        "* in-circuit filter",
        *filter_lines,
        "",
        *benches,
        "",
        *mim_probe(units[2], units[3]),
        *resistor_probe(netlist),
        ".save " + " ".join(saves + ["i(vmim)", "i(vres)", "i(vload)", "v(iin)", "v(xdut.xbias.ref)", "v(n_iin)", "v(n_a)",
                                     "v(n_c)", "v(n_iout)", "i(vs_n_xcore_a)", "i(vs_n_xcore_c)", "i(vs_n_xin_a)",
                                     "i(vs_n_xadd_a)", "i(vn_load)"]),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *body,
        ".endc",
        ".end",
        "",
    ]
    print(f"model: MIM units {units[0]} on X1 and {units[1]} on X2, {units[2]:g} x {units[3]:g} um", file=sys.stderr)
    log = trim.run_ngspice(folder, "blocks", lines)
    if not blocks:
        return log
    results = {}
    for label, temp, vdd, code in conditions:
        dc = read_dc(log, label)
        values, checks = parameters(folder, label, dc, wire_load, units)
        freq, load = read_response(folder, label, "transfer", "i(vload)")
        results[label] = {"temp": temp, "vdd": vdd, "code": code, "dc": dc, "parameters": values,
                          "checks": checks, "transistor": measure.ac_figures(freq, load)}
        for name, value in checks.items():
            print(f"model: {label} {name} {value:.4g}", file=sys.stderr)
    return results


def model_figures(folder, label, values):
    """Model f0, gain and THD of the 5 uA, 100 kHz tone."""
    run_model(folder, f"{label}_model_ac", values, ["isensor vpin iin dc 10u ac 1", SWEEP,
                                                   "let iload = i(vload)", f"wrdata {label}_model_ac.dat iload"])
    data = measure.read_wrdata(os.path.join(folder, f"{label}_model_ac.dat"), ["frequency", "iload", "iload"])
    gain_db, peaking_db, f0 = measure.ac_figures(data["frequency"], data["iload"])
    run_model(folder, f"{label}_model_tone", values, ["isensor vpin iin dc 10u sin(10u 5u 100k)", TONE,
                                                     "let iload = i(vload)", f"wrdata {label}_model_tone.dat iload"])
    tone = measure.read_wrdata(os.path.join(folder, f"{label}_model_tone.dat"), ["time", "iload"])
    _, amplitude, thd_db = measure.tone(tone["time"], tone["iload"], 100e3, 10)
    return {"f0": f0, "gain_db": gain_db, "peaking_db": peaking_db, "thd_db": thd_db,
            "tone_gain_db": measure.gain_db(amplitude, 5e-6)}


def main():
    parser = argparse.ArgumentParser(description="Characterise the blocks, run the model beside the transistor filter.")
    parser.add_argument("mode", choices=["model", "core"])
    args = parser.parse_args()
    start = time.monotonic()

    try:
        folder = trim.environment("SIGNOFF_DIR")
        temp = float(trim.environment("SIGNOFF_TEMP"))
        vdd = float(trim.environment("SIGNOFF_VDD"))
        netlist_path = trim.environment("SIGNOFF_NETLIST")
        netlist = trim.netlist_text(netlist_path)
        flat, core, _ = trim.core_netlist(netlist)
        print(f"model: core netlist {netlist_path}: {core}", file=sys.stderr)
        for cell in trim.LEAVES:
            print(f"model: {trim.leaf_netlist(netlist, cell)}", file=sys.stderr)

        if args.mode == "core":
            # fit the core alone at the default code, as in the mismatch run
            log = characterise(folder, netlist, flat, core, [("corner", temp, vdd, trim.DEFAULT_CODE)], blocks=False)
            dc = read_dc(log, "corner")
            fit = core_parameters(folder, "corner")
            figures = {"e_pct": 100 * fit["e"], "ix2_ua": dc["core_out"] * 1e6,
                       "hold_pct": 100 * (dc["core_out"] / dc["icore"] - 1), "t2_ns": fit["t2"] * 1e9}
        else:
            # pick the code at 27 C and 3.3 V as the trim bench does
            log_body = trim.sweep_lines("trim", trim.TRIM_TEMP, trim.TRIM_VDD, margins=False)
            print(f"model: trim sweep of {len(trim.CODES)} codes", file=sys.stderr)
            trim.run_deck(folder, "sweep", "isensor vpin iin dc 10u ac 1", log_body, core)
            code, _ = measure.pick_code(list(trim.CODES), trim.read_f0s(folder, "trim"))
            print(f"model: code {code}", file=sys.stderr)

            # characterise at the corner, at 27 C and 3.3 V and the drift ends for the drift terms,
            # and untrimmed for the budget
            conditions = [("corner", temp, vdd, code)]
            if (temp, vdd) != (trim.TRIM_TEMP, trim.TRIM_VDD):
                conditions.append(("trim", trim.TRIM_TEMP, trim.TRIM_VDD, code))
            if code != trim.DEFAULT_CODE:
                conditions.append(("default", temp, vdd, trim.DEFAULT_CODE))
            for end_temp, end_vdd in DRIFT_ENDS:
                conditions.append((end_label(end_temp, end_vdd), end_temp, end_vdd, code))
            results = characterise(folder, netlist, flat, core, conditions)

            # run the model beside the transistor filter
            corner = results["corner"]
            values = corner["parameters"]
            model = model_figures(folder, "corner", values)
            pole_f0, q = model_q(values)
            transistor_gain, _, transistor_f0 = corner["transistor"]
            print(f"model: transistor tone at code {code}", file=sys.stderr)
            trim.run_deck(folder, "tone", "isensor vpin iin dc 10u sin(10u 5u 100k)",
                          trim.transient_lines(code, vdd, TONE, "tone.dat"), core)
            tone = measure.read_wrdata(os.path.join(folder, "tone.dat"), ["time", "iload"])
            _, _, transistor_thd = measure.tone(tone["time"], tone["iload"], 100e3, 10)
            figures = {
                "code": code,
                "f0_khz": model["f0"] / 1e3,
                "transistor_f0_khz": transistor_f0 / 1e3,
                "f0_error_pct": measure.drift_pct(model["f0"], transistor_f0),
                "q": q,
                "pole_f0_khz": pole_f0 / 1e3,
                "gain_db": model["gain_db"],
                "transistor_gain_db": transistor_gain,
                "thd_db": model["thd_db"],
                "transistor_thd_db": transistor_thd,
                "e_pct": 100 * values["e"],
                "core_fit_error_pct": corner["checks"]["core_fit_error_pct"],
            }

            # keep the parameters for the budget and the system runs
            record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": temp, "vdd": vdd, "code": code,
                      "core": core, "parameters": values, "conditions": {}}
            for label, result in results.items():
                record["conditions"][label] = {
                    "temp": result["temp"], "vdd": result["vdd"], "code": result["code"],
                    "transistor_f0_hz": result["transistor"][2], "resistor_ohm": result["dc"]["resistor"],
                    "load_ua": result["dc"]["iload"] * 1e6, "parameters": result["parameters"],
                    "checks": result["checks"]}
            with open(os.path.join(folder, "model_params.json"), "w") as handle:
                json.dump(record, handle, indent=1)
        measure.check_figures(figures)
    except (measure.MeasureError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    print(f"model: {args.mode} took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
