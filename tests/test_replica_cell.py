import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def devices(path, name):
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert body, f"no subckt {name} in {path}"
    found = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            sizes = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[5], sizes["w"], sizes["l"])
    return found


def test_replica_cell_has_the_bitcell_devices():
    assert devices("spice/replica_column.spice", "replica_cell") == devices("spice/bitcell.spice", "bitcell")


def test_replica_cells_are_separate_instances():
    text = (ROOT / "spice/replica_column.spice").read_text()
    cells = re.findall(r"^x\S+ rbl rblb (\S+) vdd vss replica_cell$", text, re.MULTILINE)
    assert sorted(cells) == ["rwl"] * 8 + ["vss"] * 8
    assert " m=" not in text
