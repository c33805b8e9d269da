#!/usr/bin/env python3
# Model cards of the cascade

import argparse
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = "cascade_params.json"
MODULE = "prism_biquad4"
CORNERS = ("tt", "slow_cold", "fast_hot")
FC2_CODES = (0, 1, 2, 3)
NOMINAL_RATIOS = (1.00, 0.71, 0.50, 0.35)
TARGET = "make cards"

# parameters of each section, in the order of the Verilog-A module
SECTION1 = ("i_sensor", "v_pin", "g_in", "c_in", "k_in", "rho_a", "tau_a", "c1", "c1_par", "gm1", "i1", "e",
            "tau_b", "c2", "c2_par", "gm2", "i2", "rho_c", "tau_c", "rho_cb", "tau_cb", "rho_cs", "tau_cs", "k_f",
            "k_o", "i_out", "v_out", "g_out", "c_out")
SECTION2 = ("i_in",) + SECTION1[1:]
LINE_WIDTH = 100


class CardError(Exception):
    pass


def checked(values, names, what):
    """The values of a parameter set in the module's order, or an error for a missing, unknown or bad one."""
    if not isinstance(values, dict):
        raise CardError(f"{what} is not a parameter set")
    missing = [name for name in names if name not in values]
    unknown = sorted(set(values) - set(names))
    if missing or unknown:
        raise CardError(f"{what}: missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'}")
    result = []
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CardError(f"{what}: {name} is {value!r}, not a finite number")
        result.append((name, float(value)))
    return result


def model_lines(name, section1, section2):
    """A .model line of prism_biquad4, continued at about LINE_WIDTH characters."""
    words = [f"{key}={value:.8g}" for key, value in checked(section1, SECTION1, "section 1")]
    words += [f"s2_{key}={value:.8g}" for key, value in checked(section2, SECTION2, "section 2")]
    lines = [f".model {name} {MODULE}"]
    line = "+"
    for word in words:
        if len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


# Runs of the cascade model bench

def read_record(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise CardError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CardError(f"{path}: not a readable record ({error})") from None
    if not isinstance(record, dict):
        raise CardError(f"{path}: not a record")
    for key in ("corner", "temp", "vdd", "code", "fc2_code", "section1", "section2", "supply_ua", "f0_khz"):
        if key not in record:
            raise CardError(f"{path}: no {key}")
    if record["corner"] not in CORNERS:
        raise CardError(f"{path}: corner {record['corner']!r} is not one of {', '.join(CORNERS)}")
    if record["fc2_code"] not in FC2_CODES:
        raise CardError(f"{path}: fc2 code {record['fc2_code']!r} is not one of {FC2_CODES}")
    checked(record["section1"], SECTION1, f"{path}: section 1")
    checked(record["section2"], SECTION2, f"{path}: section 2")
    for group, keys in (("supply_ua", ("mode2", "mode4")), ("f0_khz", ("model", "transistor"))):
        for name, value in checked(record[group], keys, f"{path}: {group}"):
            if not value > 0:
                raise CardError(f"{path}: {group} {name} is {value:g}, which is not positive")
    return record


def collect(runs, corners=CORNERS):
    """Records by corner and fc2 code from every run folder under runs, one for each pair."""
    if not os.path.isdir(runs):
        raise CardError(f"{runs}: no such folder")
    found = {}
    for entry in sorted(os.listdir(runs)):
        path = os.path.join(runs, entry, RECORD)
        if not os.path.isdir(os.path.join(runs, entry)):
            continue
        record = read_record(path)
        key = (record["corner"], record["fc2_code"])
        if key in found:
            raise CardError(f"{path}: a second run of {key[0]} at fc2 code {key[1]}")
        found[key] = record
    missing = [f"{corner} code {code}" for corner in corners for code in FC2_CODES if (corner, code) not in found]
    if missing:
        raise CardError(f"{runs}: no run of {', '.join(missing)}")
    return {corner: [found[(corner, code)] for code in FC2_CODES] for corner in corners}


# Cards

def model_name(corner, code):
    return f"{MODULE}_{corner}_code{code}"


def card_lines(corner, records, source):
    """The card of one corner from its four records, fc2 codes 0 to 3."""
    if [record["fc2_code"] for record in records] != list(FC2_CODES):
        raise CardError(f"{corner}: the records are not those of fc2 codes 0 to 3 in order")
    first = records[0]
    for record in records:
        if record["corner"] != corner:
            raise CardError(f"{corner}: a record of {record['corner']} is among its runs")
        if (record["temp"], record["vdd"], record["code"]) != (first["temp"], first["vdd"], first["code"]):
            raise CardError(f"{corner}: the runs differ in temperature, supply or trim code")
    lines = [
        f"* prism-biquad4 model cards, {corner}",
        f"* Written by '{TARGET}' (model/cards.py) from the cascade model bench runs in {source}; do not edit.",
        f"* Each model is the Verilog-A module {MODULE} of model/{MODULE}.va at one fc2 code, with",
        "* section 1's and section 2's parameters from their own block runs on transistors at this corner.",
        f"* It needs only ngspice and the compiled model: 'pre_osdi build/model/{MODULE}.osdi' (make model).",
        "*",
        f"* nfilter iin iout order4 {model_name(corner, 0)}",
        "* Feed iin with the sensor's 10 uA bias and signal, drive order4 low (0 V) for second order or",
        "* high (vdd) for fourth order, and sink iout into a load near v_out, as the next stage's diode.",
        "* In second order the model holds section 2 at its operating point, so it does not show the",
        "* restart of section 2 after order4 rises.",
        "*",
        f"* corner {corner}: {first['temp']:g} C, {first['vdd']:g} V, trim code {first['code']}",
        "* Supply currents from the transistor runs, cascade f0 from the model and from the transistors:",
        "*",
        "* fc2 code  ratio  supply_mode2_ua  supply_mode4_ua  model_f0_khz  transistor_f0_khz",
    ]
    for record in records:
        code = record["fc2_code"]
        lines.append(f"* {code:8d}  {NOMINAL_RATIOS[code]:5.2f}  {record['supply_ua']['mode2']:15.2f}  "
                     f"{record['supply_ua']['mode4']:15.2f}  {record['f0_khz']['model']:12.1f}  "
                     f"{record['f0_khz']['transistor']:17.1f}")
    for record in records:
        lines += ["", f"* fc2 code {record['fc2_code']}",
                  *model_lines(model_name(corner, record["fc2_code"]), record["section1"], record["section2"])]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description="Write the cascade's model cards from the cascade model bench runs.")
    parser.add_argument("--runs", required=True, help="folder of the bench's run folders, one a corner and fc2 code")
    parser.add_argument("--out", default=os.path.join(ROOT, "model", "cards"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()

    try:
        corners = [corner for corner in args.corners.split(",") if corner]
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown or not corners:
            raise CardError(f"corners {args.corners!r} are not among {', '.join(CORNERS)}")
        print(f"cards: reading the runs in {args.runs}", file=sys.stderr)
        records = collect(args.runs, corners)
        source = os.path.relpath(os.path.abspath(args.runs), ROOT)
        texts = {corner: "\n".join(card_lines(corner, records[corner], source)) for corner in corners}
    except CardError as error:
        print(f"cards: error: {error}", file=sys.stderr)
        return 1

    # write the cards only once every corner has been read
    os.makedirs(args.out, exist_ok=True)
    for corner, text in texts.items():
        path = os.path.join(args.out, f"{MODULE}_{corner}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"cards: wrote {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
