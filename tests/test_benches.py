# Bench netlist tests

import importlib.util
import pathlib
import re
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
LISTED = {"biquad.spice", "int_lossy.spice", "int_lossless.spice", "bias_cgm.spice", "input_buffer.spice",
          "out_adder.spice"}

# replica of headroom.spice: core cell and device
REPLICAS = {
    "XHEAD_LOSSY_MPD": ("int_lossy", "XMPD"),
    "XHEAD_LOSSY_MPC": ("int_lossy", "XMPC"),
    "XHEAD_LOSSY_MNC": ("int_lossy", "XMNC"),
    "XHEAD_LOSSY_MNA": ("int_lossy", "XMNA1A"),
    "XHEAD_LOSSLESS_MPC": ("int_lossless", "XMPC"),
    "XHEAD_LOSSLESS_MNF": ("int_lossless", "XMNF"),
    "XHEAD_LOSSLESS_MNO": ("int_lossless", "XMNO"),
    "XHEAD_LOSSLESS_MPB": ("int_lossless", "XMPB1A"),
    "XHEAD_BUFFER_MC": ("input_buffer", "XMC1A"),
    "XHEAD_ADDER_MPC": ("out_adder", "XMPC1"),
    "XHEAD_ADDER_MPF": ("out_adder", "XMPF1A"),
    "XHEAD_ADDER_MPO": ("out_adder", "XMPO1A"),
}
DRAWN = ("biquad", "input_buffer", "out_adder")


def elements(path):
    """Element lines of a netlist, split into words, with continuations joined."""
    text = path.read_text().replace("\n+", " ")
    return [line.split() for line in text.splitlines() if line.strip() and line.strip()[0] not in "*.+"]


def instances(path):
    return {words[0].upper(): words for words in elements(path) if words[0][0] in "xX"}


def includes(path):
    found = []
    for match in re.finditer(r"(?im)^\.include\s+(\S+)", path.read_text()):
        name = (path.parent / match.group(1)).resolve()
        found += [name, *includes(name)]
    return found


# Replicas of the core devices

def drawn_gates():
    """(finger width, length) of every row of the layout scripts whose blocks the replicas copy."""
    sys.path.insert(0, str(ROOT / "layout"))
    gates = set()
    for cell in DRAWN:
        spec = importlib.util.spec_from_file_location(f"{cell}_layout", ROOT / "layout" / f"{cell}.py")
        layout = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(layout)
        gates |= {(width, length) for width, length, _, _ in layout.NMOS_ROWS + layout.PMOS_ROWS}
    return gates


def size(words, key):
    return float(next(word for word in words if word.startswith(f"{key}="))[len(key) + 1:])


@pytest.mark.parametrize("replica", sorted(REPLICAS))
def test_replica_is_one_drawn_gate_of_its_core_device(replica):
    cell, device = REPLICAS[replica]
    print(f"comparing {replica} with {cell} {device} and the layout rows")
    copy = instances(BENCHES / "headroom.spice")[replica]
    original = instances(CELLS / f"{cell}.spice")[device]
    assert copy[5] == original[5]
    assert size(copy, "l") == size(original, "l")
    assert (size(copy, "w"), size(copy, "l")) in drawn_gates()
    gates = size(original, "w") / size(copy, "w")
    assert gates in (1, 2, 4)


def test_every_replica_is_checked():
    found = {name for name in instances(BENCHES / "headroom.spice")}
    assert found == set(REPLICAS)


# Blocks wired at the top level

def test_top_level_blocks_are_wired_as_in_the_filter():
    print("comparing blocks.spice with prism_biquad.spice")
    ports = {"vss": "0"}
    filter_lines = [[ports.get(word.lower(), word.lower()) for word in words] for words in elements(CELLS / "prism_biquad.spice")]
    block_lines = [[word.lower() for word in words] for words in elements(BENCHES / "blocks.spice") if words[0].lower() != "xwires"]
    assert sorted(block_lines) == sorted(filter_lines)


# Decks and the listed blocks

def listed_by_deck():
    """Schematic files that signoff supplies to each deck, from the configurations that run it."""
    found = {}
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
        library = data.get("library", {})
        files = [library["schematic"].format(cell=cell) for cell in library.get("cells", [])]
        for cell in data.get("cell", []):
            schematic = cell.get("schematic", [])
            files += schematic if isinstance(schematic, list) else [schematic]
        for bench in data.get("bench", []):
            if "deck" in bench:
                found.setdefault(pathlib.Path(bench["deck"]).name, set()).update(pathlib.Path(name).name for name in files)
    return found


# A deck that no configuration runs, such as the crossings' bias deck, gets the whole filter's list.
@pytest.mark.parametrize("deck", sorted(path.name for path in BENCHES.glob("*.sp")))
def test_deck_includes_no_listed_block(deck):
    listed = listed_by_deck().get(deck, LISTED)
    print(f"checking {deck} against {sorted(listed)}")
    names = {path.name for path in includes(BENCHES / deck)}
    assert not names & listed


def test_whole_filter_lists_every_block():
    assert listed_by_deck()["dc.sp"] == LISTED


def test_command_fixture_holds_the_filter_sources_and_load_only():
    names = [path.name for path in includes(BENCHES / "fixture.spice")]
    assert names == ["prism_biquad.spice", "sources.spice", "wires.spice", "load.spice"]
