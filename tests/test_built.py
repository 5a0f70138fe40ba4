import pytest

import built


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(built, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def test_a_word_run_with_its_files_is_found(build):
    folder = build / "characterise" / "tt" / "word"
    folder.mkdir(parents=True)
    (folder / "word_we.txt").write_text("")
    assert built.word_run("tt", "word_we.txt") == folder


@pytest.mark.parametrize("corner, names", [("tt", ["word_we.txt", "word_slews.txt"]), ("ss", ["word_we.txt"])],
                         ids=["one_file_missing", "no_run_at_the_corner"])
def test_a_word_run_without_a_file_fails_and_says_to_run_make(build, corner, names):
    folder = build / "characterise" / "tt" / "word"
    folder.mkdir(parents=True)
    (folder / "word_we.txt").write_text("")
    with pytest.raises(pytest.fail.Exception, match="run make") as raised:
        built.word_run(corner, *names)
    assert not isinstance(raised.value, AssertionError)


def test_extracted_cells_are_found_and_a_missing_one_fails(build):
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / "enlat_bit.spice").write_text("")
    assert built.extracted("enlat_bit") == [build / "extracted" / "enlat_bit.spice"]
    with pytest.raises(pytest.fail.Exception, match="enlat_pgen.spice: run make"):
        built.extracted("enlat_bit", "enlat_pgen")
