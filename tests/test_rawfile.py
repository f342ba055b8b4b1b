import numpy as np
import pytest

from dpa_measure import rawfile
from dpa_measure.wrdata import BadData

GOOD = """Title: t
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(x1_b)\tvoltage
Values:
 0\t0.0
\t1.5
\t-2.0

 1\t1e-9
\t2.5
\t-3.0
"""


def test_vectors_by_name(tmp_path):
    path = tmp_path / "t.raw"
    path.write_text(GOOD)
    vectors = rawfile.read(path)
    assert list(vectors) == ["time", "v(a)", "v(x1_b)"]
    assert np.array_equal(vectors["v(a)"], [1.5, 2.5])
    assert np.array_equal(vectors["v(x1_b)"], [-2.0, -3.0])
    assert np.array_equal(rawfile.pick(vectors, "v(x1.b)", "v(x1_b)"), [-2.0, -3.0])


def test_pick_needs_exactly_one(tmp_path):
    vectors = {"v(x1.b)": np.zeros(2), "v(x1_b)": np.ones(2)}
    with pytest.raises(BadData):
        rawfile.pick(vectors, "v(x1.b)", "v(x1_b)")
    with pytest.raises(BadData):
        rawfile.pick(vectors, "v(x2.b)", "v(x2_b)")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("\t-3.0\n", ""),
    lambda text: text.replace("2.5", "two"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("No. Variables: 3", "No. Variables: 4"),
    lambda text: text.replace("\t2.5", "\tnan"),
    lambda text: text.split("Values:")[0],
])
def test_garbled_files_fail(tmp_path, damage):
    path = tmp_path / "t.raw"
    path.write_text(damage(GOOD))
    with pytest.raises(BadData):
        rawfile.read(path)
    with pytest.raises(BadData):
        rawfile.read(tmp_path / "missing.raw")
