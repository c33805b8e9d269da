# README tests

import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def readme_faults():
    """Fault name and configuration of each row of the README's fault table."""
    text = (ROOT / "README.md").read_text()
    section = text.split("## Planted faults", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in section.splitlines():
        match = re.match(r"^\| (\w+) \| `(signoff/\S+\.toml)` \|", line)
        if match:
            rows[match.group(1)] = match.group(2)
    return rows


def listed_faults():
    """Fault name and configuration of every [[fault]] of the configurations."""
    found = {}
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
        for fault in data.get("fault", []):
            found[pathlib.Path(fault["patch"]).stem] = f"signoff/{config.name}"
    return found


def test_fault_table_names_the_listed_faults():
    listed = listed_faults()
    print(f"configurations list {sorted(listed)}")
    assert listed
    assert readme_faults() == listed


def test_every_listed_patch_exists():
    for name in listed_faults():
        assert (ROOT / "tests" / "faults" / f"{name}.patch").is_file(), name
