import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import current_table  # noqa: E402

LOG = """Loading cell
current: pair tank tap | Via3 | 2 cuts | 0.540 mA | 0.80 mA | 1.48
Root cell box:
current: vss pin of vco_pair to its bus | Via3 | 2 cuts | 0.540 mA | 0.80 mA | 1.48
current: vss pin of vco_pair to its bus | Via3 | 2 cuts | 0.540 mA | 0.80 mA | 1.48
current: ct bus | Metal3 | 3.30 um | 5.400 mA | 6.60 mA | 1.22
"""


def test_repeated_rows_are_counted_once_in_order():
    table = current_table.rows(LOG)
    assert [fields[0] for fields, _ in table] == ["pair tank tap", "vss pin of vco_pair to its bus", "ct bus"]
    assert [count for _, count in table] == [1, 2, 1]
    text = current_table.markdown(table)
    assert "| vss pin of vco_pair to its bus (×2) | Via3 | 2 cuts | 0.540 mA | 0.80 mA | 1.48 |" in text
    assert text.splitlines()[0].startswith("| Path | Layer")


@pytest.mark.parametrize("line", [
    "current: ct bus | Metal3 | 3.30 um | 5.400 mA | 6.60 mA",
    "current: ct bus | Metal3 | 3.30 um | five mA | 6.60 mA | 1.22",
    "current: ct bus | Metal3 | 3.30 um | 5.400 mA | 6.60 mA | 2.44",
    "current: ct bus | Metal3 | 3.30 um | 6.600 mA | 5.40 mA | 1.22",
])
def test_a_garbled_row_or_a_margin_that_does_not_follow_fails(line):
    with pytest.raises(current_table.TableError):
        current_table.rows(LOG + line + "\n")


def test_a_log_without_rows_fails():
    with pytest.raises(current_table.TableError):
        current_table.rows("Loading cell\nRoot cell box:\n")
