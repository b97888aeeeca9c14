import numpy as np
import pytest

from benches.spice import SimulationError, measures, read_wrdata

LOG = """
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1586
supply_current      =  -1.088792e-03 from=  2.420000e-08 to=  2.820050e-08
ISupply             =  2.871096e-05 from=  3.000000e-09 to=  1.100000e-08
vdl#branch                        -0.000309023
calibrated_code = 92
clock_high_ns = 9.72.211e-01
clock_fall_ps = failed
rise_ps = 1.5e-9x
 = 3.3
"""


def test_measures_reads_meas_and_echo_lines():
    values = measures(LOG)
    assert values["supply_current"] == -1.088792e-03
    assert values["isupply"] == 2.871096e-05
    assert values["calibrated_code"] == 92.0


def test_measures_skips_garbled_lines_and_prose():
    values = measures(LOG)
    assert set(values) == {"supply_current", "isupply", "calibrated_code"}
    assert measures("") == {}


def test_measures_leaves_a_missing_name_out():
    values = measures("read0               =  1.799998e+00\n")
    assert values == {"read0": 1.799998}
    assert values.get("supply_current") is None
    with pytest.raises(KeyError):
        values["supply_current"]


def test_read_wrdata_names_columns(tmp_path):
    path = tmp_path / "waves.dat"
    time = np.array([0.0, 1e-9, 2e-9])
    np.savetxt(path, np.column_stack([time, [0.0, 0.9, 1.8], time, [1.8, 0.5, 0.0]]))
    waves = read_wrdata(path, ["clock", "data"])
    assert list(waves["time"]) == list(time)
    assert list(waves["clock"]) == [0.0, 0.9, 1.8]
    assert list(waves["data"]) == [1.8, 0.5, 0.0]


def test_read_wrdata_rejects_a_missing_file_or_wrong_columns(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "none.dat", ["clock"])
    path = tmp_path / "waves.dat"
    np.savetxt(path, np.zeros((3, 4)))
    with pytest.raises(SimulationError):
        read_wrdata(path, ["clock"])
