import pytest

from zamtic import hotcold, measure


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_search_reads_the_code_and_supply(tmp_path):
    path = written(tmp_path, "search.txt", "columns code ready supply\nsearch 11 1 1.98\n")
    assert hotcold.read_search(path) == (11, pytest.approx(1.98))


@pytest.mark.parametrize("text", [
    "search 11 0 1.98\n",
    "search 16 1 1.98\n",
    "search 10.5 1 1.98\n",
    "search 11 1\n",
    "search 1l 1 1.98\n",
    "",
])
def test_search_without_a_found_code_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        hotcold.read_search(written(tmp_path, "search.txt", text))


def test_headroom_reads_both_instants(tmp_path):
    path = written(tmp_path, "headroom.txt", "headroom 0.31 0.24 0.62 1.62\n")
    assert hotcold.read_headroom(path, 1.62) == (pytest.approx(0.31), pytest.approx(0.24))


@pytest.mark.parametrize("text", [
    "headroom 0.31 0.24 -0.62 1.62\n",
    "headroom 0.31 0.24 0.62 1.98\n",
    "headroom 0.31 0.24 0.62\n",
])
def test_headroom_at_the_wrong_supply_or_sign_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        hotcold.read_headroom(written(tmp_path, "headroom.txt", text), 1.62)


def test_missing_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        hotcold.read_search(tmp_path / "search.txt")
    with pytest.raises(measure.MeasureError):
        hotcold.read_headroom(tmp_path / "headroom.txt", 1.62)
