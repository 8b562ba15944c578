import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import dac_nodeset  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "dac_nodeset.py")

TABLE = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
avdd                                       1.2
xbias.vbn                             0.389512
xcomp.q                            1.79452e-07
vavdd#branch                       -0.00141035

No. of Data Rows : 4660
"""


def test_known_answer():
    voltages = dac_nodeset.solution(TABLE.splitlines())
    assert voltages == {"avdd": 1.2, "xbias.vbn": 0.389512, "xcomp.q": 1.79452e-07}
    lines = [line for line in dac_nodeset.nodeset(voltages, "run").splitlines() if not line.startswith("*")]
    assert lines == [".nodeset v(avdd)=1.2", ".nodeset v(xbias.vbn)=0.389512", ".nodeset v(xcomp.q)=1.79452e-07"]


def test_first_table_only():
    voltages = dac_nodeset.solution((TABLE + TABLE.replace("0.389512", "0.5")).splitlines())
    assert voltages["xbias.vbn"] == pytest.approx(0.389512)


@pytest.mark.parametrize("text", [
    TABLE.replace("Initial Transient Solution", "Operating Point"),
    TABLE.replace("0.389512", "0.38x512"),
    TABLE.replace("0.389512", "nan"),
    TABLE.replace("xcomp.q  ", "xbias.vbn"),
    TABLE.replace("xbias.vbn                             0.389512", "xbias.vbn 0.389512 extra"),
])
def test_garbled_or_missing_table_fails(text):
    with pytest.raises(dac_nodeset.NodesetError):
        dac_nodeset.solution(text.splitlines())


def test_script_writes_the_file(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(TABLE)
    output = tmp_path / "nodeset.spice"
    run = subprocess.run([sys.executable, SCRIPT, str(log), "test run", str(output)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert ".nodeset v(xbias.vbn)=0.389512" in output.read_text().splitlines()


def test_script_without_log_fails(tmp_path):
    output = tmp_path / "nodeset.spice"
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.log"), "x", str(output)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert not output.exists()
