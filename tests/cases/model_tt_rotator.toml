# Rising edge of clk_rot after ph0's for rotator codes 0..103, typed in from the rotator bench's
# phase_table.txt (schematic, tt, 27 C, 41.6 s of CPU). min_step_ps 17.23, max_step_ps 21.698,
# inl_deg 0.657, duty 50.24 % in the same run.
# The circuits were those of commit 28b8261; the checkout also held uncommitted work of another
# change on the delayline and rotator benches' search, sweep and duty code, not on their decks.

[run]
command = "signoff sim signoff/lane.toml rotator --corner tt --at temp=27 --out build/signoff/model-1 -j 1"
corner = "tt"
temperature = 27.0
commit = "28b8261"
netlist = "schematic"

[rotator]
phase_ps = [
    783.825, 805.217, 825.056, 844.921, 864.789, 884.881, 904.143, 923.548,
    942.734, 961.639, 979.901, 997.573, 1014.856, 1034.273, 1055.692, 1075.494,
    1095.314, 1115.122, 1134.977, 1154.322, 1173.640, 1192.733, 1211.557, 1229.728,
    1247.328, 1264.566, 1283.907, 1305.366, 1325.177, 1345.020, 1364.871, 1384.969,
    1404.199, 1423.597, 1442.770, 1461.658, 1479.902, 1497.551, 1514.816, 1534.101,
    1555.034, 1575.406, 1595.210, 1615.000, 1634.841, 1654.167, 1673.473, 1692.556,
    1711.369, 1729.534, 1747.127, 1764.358, 1783.498, 1805.187, 1825.014, 1844.871,
    1864.735, 1884.820, 1904.073, 1923.471, 1942.650, 1961.548, 1979.804, 1997.466,
    14.745, 34.050, 54.998, 75.384, 95.202, 115.007, 134.859, 154.198,
    173.513, 192.605, 211.427, 229.597, 247.197, 264.431, 283.560, 305.259,
    325.075, 344.927, 364.786, 384.890, 404.126, 423.529, 442.708, 461.602,
    479.852, 497.509, 514.777, 534.206, 555.565, 575.355, 595.161, 614.957,
    634.804, 654.134, 673.444, 692.531, 711.349, 729.516, 747.114, 764.344,
]
