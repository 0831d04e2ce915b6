import json
from pathlib import Path

import pytest

from test_sizing_spice import CORNERS, RUNS, SAMPLE_RATIO, TOLERANCES, VCM, _phi1_sample

SIZING = Path("build/sizing/stage1_ab.json")
NETLIST = Path("build/netlist/ota_ab.spice")
CORNER = "ss_3v0"
# Both CMFB nodes are driven by their steady state through 1 Gohm, so that their capacitors hold the
# common modes over the run. The ota's ideal loops, clamped on the CMFB nodes, leave the first stage's
# common mode nothing but a gain of 0.01, and it ran 0.6 V off within the 46 ns of the sample.
LOOPS = [{"name": "1", "node": "x1.cmc1", "reference": "v(x1.vbcm1)", "sensed": "(v(x1.xa)+v(x1.xb))/2",
          "level": "v(x1.vxr)", "refreshed": True},
         {"name": "2", "node": "x1.cmc2", "reference": "v(x1.vbcm2)", "sensed": "(v(outp)+v(outn))/2",
          "level": VCM, "refreshed": True}]


@pytest.fixture(scope="module")
def record():
    for path in (SIZING, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing; `make build/netlist` writes it")
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def phi1_run(record):
    return _phi1_sample(record, CORNERS[CORNER], TOLERANCES, RUNS / f"phi1_ab_{CORNER}", NETLIST, "ota_ab", LOOPS)


def test_phi1_excursion_matches_ngspice(record, phi1_run):
    # second simulation of the linear response of the half circuit after a sign change
    predicted = record["corners"][CORNER]["figures"]["phi1_excursion_v"]
    simulated = phi1_run["excursion"]
    assert 1 / SAMPLE_RATIO <= simulated / predicted <= SAMPLE_RATIO, \
        f"{CORNER} phi1 excursion: predicted {predicted:.4g} V, ngspice {simulated:.4g} V"


def test_phi1_sample_matches_ngspice(record, phi1_run):
    predicted = record["corners"][CORNER]["figures"]["phi1_sample_lsb"]
    simulated = phi1_run["sample"]
    assert 1 / SAMPLE_RATIO <= simulated / predicted <= SAMPLE_RATIO, \
        f"{CORNER} phi1 sample: predicted {predicted:.4g} LSB, ngspice {simulated:.4g} LSB"


def test_phi1_sample_meets_its_share_in_ngspice(stage, record, phi1_run):
    # whatever the model's error, the run must stay inside the share that the sizer keeps
    share = stage.sizing["phi1_sample_lsb"]
    predicted = record["corners"][CORNER]["figures"]["phi1_sample_lsb"]
    assert predicted < share
    assert phi1_run["sample"] < share, \
        f"{CORNER} phi1 sample: predicted {predicted:.3g} LSB, ngspice {phi1_run['sample']:.4g} LSB"
