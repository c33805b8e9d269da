#!/usr/bin/env python3
# Cascade model bench

import json
import os
import sys
import time

import cascade_measure
import measure
import model
import trim

# model/ is on the path once model is imported
import cards
import model_fit

ROOT = trim.ROOT
CELLS = os.path.join(ROOT, "cells")
BENCHES = os.path.join(ROOT, "benches")
FIXTURE = os.path.join(BENCHES, "cascade_fixture.spice")
OSDI = os.path.join(ROOT, "build", "model", "prism_biquad4.osdi")
CASCADE = "prism_biquad4"
SECTION = "section2"
SECTION_WIRES = "section2_wires"
SECTION_SENSED = ("in", "a", "c")
LABEL = "section2"
REFERENCES = ("xdut.xmacro.xbias.ref", "xm_xmacro.xbias.ref")
# supply read from the settled end of a transient, as the cascade's dc bench reads it
SETTLE = "tran 20n 40u"
SETTLED_FROM = 30e-6
MODES = (("mode2", 0), ("mode4", 1))
# The bottom plates of the units switched out are held only by their switches' leakage, which
# at 125 C brings those units back in below a few kHz, so the arrays and section 2's core are
# read above that.
ARRAY_BAND = (10e3, 10e6)
CORE_BAND = (10e3, 2e6)


def fc2_lines(fc2_code, vdd):
    return [f"alter vfc2_{bit} dc = {vdd if (fc2_code >> bit) & 1 else 0:g}" for bit in range(2)]


def reference_lines(nodes, label, settled=False):
    """Refuse a dead bias, at the operating point or at the end of a transient."""
    lines = []
    for node in nodes:
        probe = f"v({node})[length(time) - 1]" if settled else f"v({node})"
        lines += [f"if {probe} < 5e-3", f'  echo "error: bias reference {node} dead in {label}"', "  quit 1", "end"]
    return lines


def pin_lines(sources):
    """Return each sensor resistor to its pin voltage, twice, because the pin moves as the resistor's current does."""
    lines = ["repeat 2"]
    for index, (source, pin) in enumerate(sources):
        lines += [f"  let pin_{index} = v({pin})", f"  alter {source} dc = pin_{index}"]
    return lines + ["  op", "end"]


# In-circuit cascade with sense sources

def instance_cell(words):
    return [word for word in words if "=" not in word][-1]


def expand(text, cell, nets, prefix, sensed=()):
    """Instance lines of a subcircuit's body at the top level.

    nets maps the cell's ports to top-level nets and every inner net takes the prefix. A block pin
    on a sensed net is fed through a 0 V source named vs_PREFIX_INSTANCE_NET.
    """
    ports, body = model.subckt(text, cell)
    lines = []

    def rename(net):
        return nets[net] if net in nets else prefix + net

    missing = [port for port in ports if port not in nets]
    if missing:
        raise measure.MeasureError(f"{cell}: ports {', '.join(missing)} are not wired")
    for words in body:
        if words[0][0].lower() != "x":
            raise measure.MeasureError(f"{cell} holds an element that the cascade bench can't wire: {' '.join(words)}")
        name, child = words[0].lower(), instance_cell(words)
        pins = []
        for net in words[1:words.index(child)]:
            if net in sensed:
                pin = f"{prefix}{net}_{name}"
                lines.append(f"vs_{prefix}{name}_{net} {rename(net)} {pin} 0")
                pins.append(pin)
            else:
                pins.append(rename(net))
        lines.append(f"x{prefix}{name} {' '.join(pins)} {' '.join(words[words.index(child):])}")
    return lines, {net: rename(net) for net in set(ports) | {net for words in body for net in words[1:-1]}}


def sensed_cascade(prefix):
    """prism_biquad4 at the top level, section 2 opened out with sense sources at its pins on in, a and c."""
    with open(os.path.join(CELLS, f"{CASCADE}.spice")) as handle:
        ports, body = model.subckt(handle.read(), CASCADE)
    with open(os.path.join(CELLS, f"{SECTION}.spice")) as handle:
        section_text = handle.read()
    fixed = {"vdd": "vdd", "vss": "0"}
    fixed.update({port: port for port in ports if port not in ("vdd", "vss", "iin", "iout")})

    def rename(net):
        return fixed.get(net, prefix + net)

    lines, section_nets = [], None
    for words in body:
        name, cell = words[0].lower(), instance_cell(words)
        nets = words[1:words.index(cell)]
        if cell == SECTION:
            section_ports = model.subckt(section_text, SECTION)[0]
            inner, section_nets = expand(section_text, SECTION, dict(zip(section_ports, map(rename, nets))),
                                         f"{prefix}s2_", SECTION_SENSED)
            lines += inner
        else:
            lines.append(f"x{prefix}{name} {' '.join(map(rename, nets))} {' '.join(words[words.index(cell):])}")
    if section_nets is None:
        raise measure.MeasureError(f"{CASCADE} holds no {SECTION}")

    # sensor and load as in the fixture
    resistance, capacitance = model.sensor_source()
    lines += [
        f"i{prefix}sensor {prefix}vpin {prefix}iin dc 10u",
        f"r{prefix}sensor {prefix}iin {prefix}vpin {resistance:g}",
        f"c{prefix}sensor {prefix}iin {prefix}vpin {capacitance:g}",
        f"v{prefix}pin {prefix}vpin 0 1",
        f"v{prefix}load {prefix}iout {prefix}load 0",
        model.load_device(f"x{prefix}load", f"{prefix}load"),
    ]
    return lines, section_nets


def section_wire_loads():
    """Wire loads of section 2's nets by port name of section2_wires, if the fixture places it."""
    with open(FIXTURE) as handle:
        fixture = handle.read().replace("\n+", " ")
    placed = any(words and words[0][0] in "xX" and words[-1].lower() == SECTION_WIRES
                 for words in (line.split() for line in fixture.splitlines()))
    loads = {}
    if not placed:
        print(f"model: the fixture places no {SECTION_WIRES}, so section 2 has no wire loads", file=sys.stderr)
        return loads
    with open(os.path.join(BENCHES, "wires.spice")) as handle:
        ports, body = model.subckt(handle.read(), SECTION_WIRES)
    for words in body:
        nets = words[1:3]
        if words[0][0].lower() != "c" or "vss" not in nets or not set(nets) <= set(ports):
            raise measure.MeasureError(f"{SECTION_WIRES} holds an element that the cascade bench can't read: {' '.join(words)}")
        net = nets[0] if nets[1] == "vss" else nets[1]
        loads[net] = loads.get(net, 0.0) + model.spice_number(words[3])
    return loads


def adder_node(folder, label, g_core_out, c_core_out, wire):
    """Node C and the adder's copies, from the adder's admittance with its rising and falling terms.

    The copies follow the diode's voltage, so each copy's transconductance is read at low
    frequency and node C carries the whole shape of the response, as its admittance gives it.
    """
    freq, v_c = model.read_response(folder, label, "transfer", "v(d_in)")
    g_c, c_c, g_rise, tau_rise, g_share, tau_share, worst = model_fit.node_admittance(freq, -1 / v_c)
    _, feedback = model.read_response(folder, label, "transfer", "i(vdfb)")
    _, output = model.read_response(folder, label, "transfer", "i(vdout)")
    g_node = g_c + g_core_out
    values = {
        "rho_c": g_c / g_node,
        "tau_c": (c_c + c_core_out + wire) / g_node,
        "rho_cb": g_rise / g_node,
        "tau_cb": tau_rise,
        "rho_cs": g_share / g_node,
        "tau_cs": tau_share,
        "k_f": model_fit.low_frequency_ratio(freq, -feedback / v_c) / g_c,
        "k_o": model_fit.low_frequency_ratio(freq, -output / v_c) / g_c,
    }
    checks = {"adder_fit_error_pct": 100 * worst, "adder_rise_pct": 100 * g_rise / g_c, "adder_rise_ns": tau_rise * 1e9,
              "adder_share_pct": 100 * g_share / g_c, "adder_share_us": tau_share * 1e6}
    return values, checks


def section1_parameters(folder, section1):
    """Section 1's parameters from the model bench's block runs, with node C as section 2's is taken."""
    core = model.core_parameters(folder, "corner")
    _, wire_load = model.sensed_filter("n_")
    node, checks = adder_node(folder, "corner", core["g_out"], core["c_out"], wire_load["c"])
    values = {name: node.get(name, value) for name, value in section1["parameters"].items()}
    values.update(node)
    return values, checks


# Section 2 block benches

# section 2's blocks by role, and the mode and top-level nets of the benches in fourth order
BLOCKS = {"input": "section2_input", "lossy": "section2_lossy", "lossless": "section2_lossless",
          "adder": "section2_adder"}
MODE_NETS = {"on": "vdd", "on_b": "0"}
TOP_NETS = {"vdd": "vdd", "vss": "0", "fc2_0": "fc2_0", "fc2_1": "fc2_1"}


def section_wiring():
    """Section 2's blocks and the bias cells that feed them, as prism_biquad4 wires them.

    Returns each block's instance name and nets in section2's own names, the map of section2's
    ports to prism_biquad4's nets, the nets on the macro's reference pins, which are bias_cgm's,
    and the nets of the section 2 bias, these two in prism_biquad4's names.
    """
    with open(os.path.join(CELLS, f"{CASCADE}.spice")) as handle:
        _, body = model.subckt(handle.read(), CASCADE)
    with open(os.path.join(CELLS, f"{SECTION}.spice")) as handle:
        section_ports, section_body = model.subckt(handle.read(), SECTION)
    with open(os.path.join(CELLS, "prism_biquad.spice")) as handle:
        macro_ports = model.subckt(handle.read(), "prism_biquad")[0]
    instances = {instance_cell(words): words[1:words.index(instance_cell(words))] for words in body}
    for cell in (SECTION, "prism_biquad", "section2_bias"):
        if cell not in instances:
            raise measure.MeasureError(f"{CASCADE} holds no {cell}")
    outer = dict(zip(section_ports, instances[SECTION]))
    blocks = {}
    for words in section_body:
        cell = instance_cell(words)
        blocks[cell] = (words[0].lower(), words[1:words.index(cell)])
    missing = [cell for cell in BLOCKS.values() if cell not in blocks]
    if missing:
        raise measure.MeasureError(f"{SECTION} holds no {', '.join(missing)}")
    references = [instances["prism_biquad"][macro_ports.index(pin)] for pin in ("iref_p", "iref_n")]
    return blocks, outer, references, instances["section2_bias"]


def bias_lines(prefix, references, bias_nets):
    """A bias cell and a section 2 bias of the bench's own, wired as prism_biquad4 wires them."""
    def rename(net):
        return {**TOP_NETS, **MODE_NETS}.get(net, f"{prefix}_{net}")

    pins = " ".join(rename(net) for net in references)
    return [f"x{prefix}_bias vdd 0 trim0 trim1 trim2 trim3 {prefix}_nbias {prefix}_pbias {pins} bias_cgm",
            f"x{prefix}_bias2 {' '.join(rename(net) for net in bias_nets)} section2_bias"]


def block_line(prefix, block, cell, signals, outer, supply="vdd"):
    """One block of section 2 in a bench, in fourth order, its signal nets as given and its bias the bench's own."""
    name, nets = block

    def rename(net):
        if net in signals:
            return signals[net]
        net = outer.get(net, net)
        return {**TOP_NETS, **MODE_NETS, "vdd": supply}.get(net, f"{prefix}_{net}")

    return f"x{prefix}_{name[1:]} {' '.join(map(rename, nets))} {cell}"


def section_benches(loads, wiring):
    """Section 2's core, input mirror and adder at their ports, and its C1 and C2 arrays.

    The element names are those of the section 1 benches, so the core is read and fitted as
    section 1's is. Each bench has a bias cell and a section 2 bias of its own, and a 0 V source
    between the integrators reads X1's copy at B.
    """
    blocks, outer, references, bias_nets = wiring
    lossy, lossless = blocks[BLOCKS["lossy"]], blocks[BLOCKS["lossless"]]
    x1, x2 = f"xk_{lossy[0][1:]}.x1", f"xk_{lossless[0][1:]}.x2"
    lines = [
        "* core, in driven by a current source with proportional feedback of the held out current",
        *bias_lines("k", references, bias_nets),
        "vkdd kdd 0 {vdd}",
        block_line("k", lossy, BLOCKS["lossy"], {"a": "k_in", "b": "k_b"}, outer, "kdd"),
        "vkb k_b k_bl 0",
        block_line("k", lossless, BLOCKS["lossless"], {"b": "k_bl", "c": "k_out"}, outer, "kdd"),
        "ikin 0 k_in dc 0 ac 0",
        f"fkin 0 k_in vkout {-model.CORE_FEEDBACK:g}",
        "vkout k_out 0 dc 2 ac 0",
    ]

    # wire loads inside the core go on the bench, those on a and c into the node lags
    inside = {"b": "k_bl", "x1": x1, "x2": x2}
    for net, node in inside.items():
        if loads.get(net):
            lines.append(f"ckwire_{net} {node} 0 {loads[net]:g}")
    lines += [
        "",
        "* section2_input fed by a current source, out held",
        "iuin 0 u_in dc 10u ac 0",
        block_line("u", blocks[BLOCKS["input"]], BLOCKS["input"], {"in": "u_in", "a": "u_out"}, outer),
        "vuout u_out 0 dc 2 ac 0",
        "",
        "* section2_adder driven at in, fb and out held",
        *bias_lines("d", references, bias_nets),
        block_line("d", blocks[BLOCKS["adder"]], BLOCKS["adder"], {"c": "d_in", "a": "d_fb", "out": "d_out"}, outer),
        "idin d_in 0 dc 25u ac 0",
        "vdfb d_fb 0 dc 2 ac 0",
        "vdout d_out 0 dc 1 ac 0",
        "",
        "* C1 and C2 arrays at the fc2 code",
        "vcone cone 0 dc 0 ac 0",
        "xcone cone 0 fc2_0 fc2_1 section2_c1",
        "vctwo ctwo 0 dc 0 ac 0",
        "xctwo ctwo 0 fc2_0 fc2_1 section2_c2",
    ]
    saves = ["i(vkout)", "i(vkb)", "v(k_in)", f"v({x1})", f"v({x2})", "v(u_in)", "i(vuout)", "v(d_in)", "i(vdfb)",
             "i(vdout)", "i(vcone)", "i(vctwo)"]
    return lines, saves, (x1, x2)


def section_lines(label, code, fc2_code, vdd, nets, wiring, states):
    """Control lines that bias section 2's benches from the in-circuit cascade and sweep them."""
    blocks = wiring[0]
    names = {key: blocks[cell][0] for key, cell in BLOCKS.items()}

    def sense(block, net):
        return f"i(vs_m_s2_{names[block]}_{net})"

    return [
        f"* {label}: code {code}, fc2 code {fc2_code}",
        f"alter vorder4 dc = {vdd:g}",
        *fc2_lines(fc2_code, vdd),
        *trim.code_lines(code, vdd),
        "op",
        *reference_lines(REFERENCES, label),
        *pin_lines([("vpin", "iin"), ("vm_pin", "m_iin")]),
        *reference_lines(REFERENCES, label),

        # hold each bench at the in-circuit section's voltages and currents
        f"let vin = v({nets['in']})",
        f"let va = v({nets['a']})",
        f"let vc = v({nets['c']})",
        f"let vout = v({nets['out']})",
        "let viout = v(m_iout)",
        f"let iin = {sense('input', 'in')}",
        f"let iext = {sense('lossy', 'a')}",
        f"let icore = {sense('lossless', 'c')}",
        f"let isource = iext - {model.CORE_FEEDBACK:g} * icore",
        f"let vx1 = v(xm_s2_{names['lossy']}.x1)",
        f"let vx2 = v(xm_s2_{names['lossless']}.x2)",
        "if icore < 1u",
        f'  echo "error: section 2 carries no current at C in {label}"',
        "  quit 1",
        "end",
        "alter vkout dc = vc",
        "alter ikin dc = isource",
        "alter iuin dc = iin",
        "alter vuout dc = va",
        "alter vdfb dc = va",
        "alter vdout dc = vout",
        "alter idin dc = icore",
        "alter vcone dc = vx1",
        "alter vctwo dc = vx2",
        *model.dc_lines([
            (f"{label}_vin", "vin"), (f"{label}_va", "va"), (f"{label}_vc", "vc"), (f"{label}_vout", "vout"),
            (f"{label}_viout", "viout"), (f"{label}_iin", "iin"), (f"{label}_iext", "iext"),
            (f"{label}_icore", "icore"), (f"{label}_ibuffer", sense("input", "a")),
            (f"{label}_ifb", f"-{sense('adder', 'a')}"), (f"{label}_iload", "i(vm_load)"),
        ]),
        "op",
        *model.dc_lines([
            (f"{label}_core_out", "-i(vkout)"), (f"{label}_x1_copy", "-i(vkb)"),
            (f"{label}_pin", "v(u_in)"), (f"{label}_adder_out", "i(vdout)"), (f"{label}_adder_fb", "i(vdfb)"),
            (f"{label}_buffer_out", "-i(vuout)"),
        ]),

        # transfer responses, then the port admittances
        "alter ikin ac = 1",
        "alter iuin ac = 1",
        "alter idin ac = 1",
        "alter vcone ac = 1",
        "alter vctwo ac = 1",
        model.SWEEP,
        *model.write_lines(label, "transfer", ["i(vkout)", "v(k_in)", "i(vuout)", "v(u_in)", "v(d_in)", "i(vdfb)",
                                               "i(vdout)", "i(vcone)", "i(vctwo)"]),
        f"let vx1 = v({states[0]})",
        f"wrdata {label}_transfer_vx1.dat vx1",
        f"let vx2 = v({states[1]})",
        f"wrdata {label}_transfer_vx2.dat vx2",
        "alter ikin ac = 0",
        "alter iuin ac = 0",
        "alter idin ac = 0",
        "alter vcone ac = 0",
        "alter vctwo ac = 0",
        "alter vkout ac = 1",
        "alter vuout ac = 1",
        "alter vdfb ac = 1",
        model.SWEEP,
        *model.write_lines(label, "port", ["i(vkout)", "i(vuout)", "i(vdfb)"]),
        "alter vkout ac = 0",
        "alter vuout ac = 0",
        "alter vdfb ac = 0",
        "alter vdout ac = 1",
        model.SWEEP,
        *model.write_lines(label, "output", ["i(vdout)"]),
        "alter vdout ac = 0",
        "",
    ]


def section_parameters(folder, label, dc, loads):
    """Section 2's model parameters from its block runs, with the fit figures that go beside them."""
    required = ("vin", "va", "vc", "vout", "viout", "iin", "iext", "icore", "ibuffer", "ifb", "iload", "core_out",
                "x1_copy", "pin", "adder_out", "adder_fb", "buffer_out")
    missing = [name for name in required if name not in dc]
    if missing:
        raise measure.MeasureError(f"{label}: operating point lacks {', '.join(missing)}")

    def response(run, probe):
        return model.read_response(folder, label, run, probe)

    # core at its ports, above the switched-out units' leakage
    core = model.core_parameters(folder, label, CORE_BAND)
    g_a, c_a, e, t1, t2, tau_b = (core[name] for name in ("g_a", "c_a", "e", "t1", "t2", "tau_b"))
    gm1, gm2, g_core_out, c_core_out = core["gm1"], core["gm2"], core["g_out"], core["c_out"]
    freq, _ = response("transfer", "i(vkout)")

    # input mirror from its current source
    _, v_pin = response("transfer", "v(u_in)")
    g_in, c_in = model_fit.admittance(freq, 1 / v_pin)
    _, copy = response("transfer", "i(vuout)")
    k_in = model_fit.low_frequency_ratio(freq, -copy / v_pin) / g_in
    _, buffer_port = response("port", "i(vuout)")
    g_buffer_out, c_buffer_out = model_fit.admittance(freq, -buffer_port)

    # adder driven at C
    node, node_checks = adder_node(folder, label, g_core_out, c_core_out, loads.get("c", 0.0))
    _, fb_port = response("port", "i(vdfb)")
    g_fb_out, c_fb_out = model_fit.admittance(freq, -fb_port)
    _, out_port = response("output", "i(vdout)")
    g_out, c_out = model_fit.admittance(freq, -out_port)

    # C1 and C2 arrays at the code, switched units with their bottom plates
    _, array1 = response("transfer", "i(vcone)")
    _, array2 = response("transfer", "i(vctwo)")
    c1, c2 = (model_fit.capacitance(freq, -array, *ARRAY_BAND) for array in (array1, array2))

    # node A's load from the neighbouring ports and the wiring
    g_node_a = g_a + g_buffer_out + g_fb_out
    i2 = dc["core_out"]
    values = {
        "i_in": dc["iin"],
        "v_pin": dc["vin"],
        "g_in": g_in,
        "c_in": c_in + loads.get("s1out", 0.0) + loads.get("s2in", 0.0),
        "k_in": k_in,
        "rho_a": g_a / g_node_a,
        "tau_a": (c_a + c_buffer_out + c_fb_out + loads.get("a", 0.0)) / g_node_a,
        "c1": c1,
        "c1_par": gm1 * t1 - c1,
        "gm1": gm1,
        "i1": dc["x1_copy"],
        "e": e,
        "tau_b": tau_b,
        "c2": c2,
        "c2_par": gm2 * t2 - c2,
        "gm2": gm2,
        "i2": i2,
        **node,
        "i_out": dc["adder_out"],
        "v_out": dc["viout"],
        "g_out": max(g_out, 0.0),
        "c_out": c_out + loads.get("s2out", 0.0) + loads.get("iout", 0.0),
    }
    checks = {
        "core_fit_error_pct": 100 * core["worst"],
        "tau_a_core_ns": c_a / g_a * 1e9,
        **node_checks,
        "core_hold_pct": 100 * (dc["core_out"] / dc["icore"] - 1),
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
    }
    for name in ("c1_par", "c2_par", "i1", "c_in", "c_out"):
        if not values[name] > 0:
            raise measure.MeasureError(f"{label}: {name} comes out at {values[name]:.3g}, which is not positive")
    return values, checks


def characterise_section(folder, netlist, core, code, fc2_code, vdd):
    """Run section 2's block benches at the corner, trim code and fc2 code in one ngspice session."""
    cascade_lines, nets = sensed_cascade("m_")
    loads = section_wire_loads()
    wiring = section_wiring()
    benches, saves, states = section_benches(loads, wiring)
    body = section_lines(LABEL, code, fc2_code, vdd, nets, wiring, states)
    names = {key: wiring[0][cell][0] for key, cell in BLOCKS.items()}
    lines = [
        "prism-biquad4 section 2 block benches",
        f"* core: {core}",
        f".include {trim.environment('SIGNOFF_HEADER')}",
        f".include {trim.environment('SIGNOFF_NETLIST')}",
        f".include {FIXTURE}",
        "isensor vpin iin dc 10u ac 0",
        "",
        "* in-circuit cascade",
        *cascade_lines,
        "",
        *benches,
        ".save " + " ".join(saves + [f"v({node})" for node in REFERENCES] + [
            "v(iin)", "v(m_iin)", "v(m_iout)", "i(vm_load)", f"v(xm_s2_{names['lossy']}.x1)",
            f"v(xm_s2_{names['lossless']}.x2)", *(f"v({nets[net]})" for net in ("in", "a", "c", "out")),
            *(f"i(vs_m_s2_{names[block]}_{net})" for block, net in
              (("input", "in"), ("input", "a"), ("lossy", "a"), ("adder", "a"), ("lossless", "c")))]),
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
    print(f"model: section 2 wire loads {', '.join(f'{net} {value * 1e15:g} fF' for net, value in loads.items()) or 'none'}",
          file=sys.stderr)
    log = trim.run_ngspice(folder, LABEL, lines)
    dc = model.read_dc(log, LABEL)
    values, checks = section_parameters(folder, LABEL, dc, loads)
    for name, value in checks.items():
        print(f"model: {LABEL} {name} {value:.4g}", file=sys.stderr)
    return values, checks, dc


# Cascade runs, transistors and model

def mode_lines(prefix, vdd, references):
    """Second order, then fourth order: settle, read the supply from a transient, sweep the load current."""
    lines = []
    for mode, level in MODES:
        lines += [
            f"alter vorder4 dc = {vdd * level:g}",
            "op",
            *reference_lines(references, mode),
            *pin_lines([("vpin", "iin")]),
        ]
        if references:
            lines += [
                SETTLE,
                *reference_lines(references, mode, settled=True),
                f"meas tran idd_avg avg i(vdd) from={SETTLED_FROM:g} to={SETTLE.split()[-1]}",
                f"let {mode}_supply = -idd_avg",
                f'echo "dc {mode}_supply = $&{mode}_supply"',
            ]
        lines += ["ac dec 50 100 100meg", "let iload = i(vload)", f"wrdata {prefix}_{mode}.dat iload", ""]
    return lines


def transistor_cascade(folder, core, code, fc2_code, vdd):
    lines = [
        "prism-biquad4 transistor cascade",
        f"* core: {core}",
        f".include {trim.environment('SIGNOFF_HEADER')}",
        f".include {trim.environment('SIGNOFF_NETLIST')}",
        f".include {FIXTURE}",
        "isensor vpin iin dc 10u ac 1",
        ".save i(vload) i(vdd) v(iin) v(xdut.xmacro.xbias.ref)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *trim.code_lines(code, vdd),
        *fc2_lines(fc2_code, vdd),
        *mode_lines("transistor", vdd, REFERENCES[:1]),
        ".endc",
        ".end",
        "",
    ]
    log = trim.run_ngspice(folder, "transistor", lines)
    figures = {"supply": {mode: model.read_dc(log, mode).get("supply") for mode, _ in MODES}}
    missing = [mode for mode, value in figures["supply"].items() if value is None]
    if missing:
        raise measure.MeasureError(f"the transistor cascade printed no supply current in {', '.join(missing)}")
    for mode, _ in MODES:
        figures[mode] = sweep_figures(folder, f"transistor_{mode}")
    return figures


def model_cascade(folder, section1, section2, vdd):
    if not os.path.isfile(OSDI):
        raise measure.MeasureError(f"{OSDI} is missing; run make model")
    lines = [
        "prism-biquad4 model cascade",
        f".include {trim.environment('SIGNOFF_HEADER')}",
        f".include {os.path.join(BENCHES, 'sources.spice')}",
        f".include {os.path.join(BENCHES, 'load.spice')}",
        *cards.model_lines("prism_model4", section1, section2),
        "vorder4 order4 0 0",
        "ndut iin iout order4 prism_model4",
        "isensor vpin iin dc 10u ac 1",
        ".save i(vload) v(iin)",
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *mode_lines("model", vdd, ()),
        ".endc",
        ".end",
        "",
    ]
    trim.run_ngspice(folder, "model", lines)
    return {mode: sweep_figures(folder, f"model_{mode}") for mode, _ in MODES}


def sweep_figures(folder, name):
    data = measure.read_wrdata(os.path.join(folder, f"{name}.dat"), ["frequency", "iload", "iload"])
    return measure.ac_figures(data["frequency"], data["iload"])


def main():
    start = time.monotonic()
    try:
        folder = trim.environment("SIGNOFF_DIR")
        temp = float(trim.environment("SIGNOFF_TEMP"))
        vdd = float(trim.environment("SIGNOFF_VDD"))
        fc2_code = cascade_measure.fc2_code(os.environ)
        netlist_path = trim.environment("SIGNOFF_NETLIST")
        netlist = trim.netlist_text(netlist_path)
        flat, core, _ = trim.core_netlist(netlist)
        print(f"model: core netlist {netlist_path}: {core}", file=sys.stderr)
        for cell in trim.LEAVES:
            print(f"model: {trim.leaf_netlist(netlist, cell)}", file=sys.stderr)

        # pick the code at 27 C and 3.3 V as the trim bench does
        print(f"model: trim sweep of {len(trim.CODES)} codes", file=sys.stderr)
        trim.run_deck(folder, "sweep", "isensor vpin iin dc 10u ac 1",
                      trim.sweep_lines("trim", trim.TRIM_TEMP, trim.TRIM_VDD, margins=False), core)
        code, _ = measure.pick_code(list(trim.CODES), trim.read_f0s(folder, "trim"))
        print(f"model: code {code}, fc2 code {fc2_code}", file=sys.stderr)

        # section 1 from its block runs, as the model bench takes it
        corner = model.characterise(folder, netlist, flat, core, [("corner", temp, vdd, code)])["corner"]
        section1, section1_checks = section1_parameters(folder, corner)
        for name, value in section1_checks.items():
            print(f"model: corner {name} {value:.4g}", file=sys.stderr)

        # section 2 from its own block runs at the same corner and code
        section2, checks, dc = characterise_section(folder, netlist, core, code, fc2_code, vdd)

        # the cascade on transistors and on the model, each mode measured alike
        print(f"model: transistor cascade at code {code}, fc2 code {fc2_code}", file=sys.stderr)
        transistor = transistor_cascade(folder, core, code, fc2_code, vdd)
        print("model: model cascade", file=sys.stderr)
        fitted = model_cascade(folder, section1, section2, vdd)
        _, section2_q = model.model_q(section2)
        figures = {
            "code": code,
            "fc2_code": fc2_code,
            "f0_khz": fitted["mode4"][2] / 1e3,
            "transistor_f0_khz": transistor["mode4"][2] / 1e3,
            "f0_error_pct": measure.drift_pct(fitted["mode4"][2], transistor["mode4"][2]),
            "mode2_f0_khz": fitted["mode2"][2] / 1e3,
            "transistor_mode2_f0_khz": transistor["mode2"][2] / 1e3,
            "mode2_f0_error_pct": measure.drift_pct(fitted["mode2"][2], transistor["mode2"][2]),
            "gain_db": fitted["mode4"][0],
            "transistor_gain_db": transistor["mode4"][0],
            "peaking_db": fitted["mode4"][1],
            "transistor_peaking_db": transistor["mode4"][1],
            "section2_q": section2_q,
            "section2_e_pct": 100 * section2["e"],
            "section2_core_fit_error_pct": checks["core_fit_error_pct"],
            "mode2_supply_ua": transistor["supply"]["mode2"] * 1e6,
            "mode4_supply_ua": transistor["supply"]["mode4"] * 1e6,
        }
        measure.check_figures(figures)

        # keep both parameter sets and the supply currents for the model cards
        record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": temp, "vdd": vdd, "code": code,
                  "fc2_code": fc2_code, "core": core, "section1": section1, "section2": section2,
                  "supply_ua": {mode: transistor["supply"][mode] * 1e6 for mode, _ in MODES},
                  "f0_khz": {"model": figures["f0_khz"], "transistor": figures["transistor_f0_khz"]},
                  "section2_dc": dc, "section2_checks": checks}
        with open(os.path.join(folder, cards.RECORD), "w") as handle:
            json.dump(record, handle, indent=1)
    except (measure.MeasureError, cards.CardError, ValueError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    print(f"model: cascade took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
