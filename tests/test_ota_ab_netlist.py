import json
import re
from collections import Counter
from pathlib import Path

import pytest

from gomsa import netlist, spice
from gomsa.cells.ota import SUFFIX
from gomsa.cells.ota_ab import netlist_context
from gomsa.tables import sweep

RECORD = Path(__file__).parent / "cases" / "sizes_ab_example.json"
NODES = {
    "ON_A": ["OUTP", "XA", "VSS", "VSS"],
    "OP_A": ["OUTP", "DA", "VDDA", "VDDA"],
    "OA_A": ["DA", "XB", "VSS", "VSS"],
    "CCN_A": ["OUTP", "SA"],
}

# Both phases are closed, so that the refresh levels give both CMFB loops a DC path.
DECK = """\
* ota_ab operating point
.lib "{library}" tt
.include {netlist}

vdd vdda 0 3.3
vss vss 0 0
ibias vdda ibias 10u
vcm vcm 0 1.5
vinp inp 0 1.5
vinn inn 0 1.5
vp1 phi1 0 3.3
vp1b phi1b 0 0
vp2 phi2 0 3.3
vp2b phi2b 0 0
x1 vdda vss ibias vcm inp inn outp outn phi1 phi1b phi2 phi2b ota_ab

.control
op
print v(outp) v(x1.xa) v(x1.vbcm2)
.endc
.end
"""


@pytest.fixture
def record():
    return json.loads(RECORD.read_text())


@pytest.fixture
def written(record, tmp_path):
    return netlist.write("ota_ab", netlist_context(record), tmp_path)


def _instances(path):
    instances = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            name, *rest = line.split()
            model = next(index for index, token in enumerate(rest) if token.startswith("sky130_fd_pr__"))
            instances[name[1:]] = rest[:model]
    return instances


def test_every_role_drawn_as_counted(record, written):
    fets = [name for name, nodes in _instances(written).items() if len(nodes) == 4 and not name.startswith("SW_")]
    drawn = Counter(SUFFIX.sub("", name.lower()) for name in fets)
    assert drawn == {role: device["count"] for role, device in record["devices"].items()}


@pytest.mark.parametrize("name", NODES)
def test_nodes_of_key_devices(written, name):
    assert _instances(written)[name] == NODES[name]


def test_missing_role_fails(record):
    del record["devices"]["oc"]
    with pytest.raises(ValueError, match=r"\boc\b"):
        netlist_context(record)


def test_ngspice_solves_operating_point(written, tmp_path):
    folder = tmp_path / "op"
    folder.mkdir()
    log = spice.run(folder, "op.spice", DECK.format(library=sweep.library(), netlist=written.resolve()))
    found = re.search(r"^v\(outp\)\s*=\s*(\S+)", log, re.MULTILINE)
    assert found, f"{folder}: no v(outp) in the log"
    assert 0.0 < float(found[1]) < 3.3
