import csv

import numpy as np
import pytest

from farq import spice, tuningcurves


def test_folder_without_corner_files_fails(tmp_path):
    with pytest.raises(spice.SimError, match="header.spice"):
        tuningcurves.use_folder(tmp_path)


def test_table_holds_every_band_at_every_point(tmp_path):
    curves = {band: 3.6e9 + 0.1e9 * band + 0.4e9 * (np.array(tuningcurves.VTUNES) - 0.9)
              for band in range(8)}
    path = tmp_path / "table.csv"
    tuningcurves.write_table(path, curves)
    rows = list(csv.reader(path.open()))
    assert rows[0] == ["vtune_v"] + [f"band{band}_ghz" for band in range(8)]
    assert len(rows) == 1 + len(tuningcurves.VTUNES)
    middle = rows[1 + tuningcurves.VTUNES.index(0.9)]
    assert float(middle[1 + 3]) == pytest.approx(3.9)
    assert float(rows[-1][1]) == pytest.approx(3.6 + 0.4 * 0.5)
