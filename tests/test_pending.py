import pytest

from conftest import PENDING, listed_misses


def test_project_list_parses():
    misses = listed_misses(PENDING)
    assert all(reason for reason in misses.values())


def test_miss_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("integrator1:spec:sndr   bench not built\n"
                    "hodac:miss:sqnr_gate[ff_n2_b3_osr32_at_ol]   overload cliff\n")
    assert listed_misses(path) == {"sqnr_gate[ff_n2_b3_osr32_at_ol]": "overload cliff"}


@pytest.mark.parametrize("row", ["hodac:miss:sqnr_gate[x]\n", "hodac:miss:    reason only\n"])
def test_miss_row_without_name_or_reason_fails(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row)
    with pytest.raises(pytest.UsageError):
        listed_misses(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "pending")
