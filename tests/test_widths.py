import shutil

import pytest

from enlat import widths


def lef(folder, name, width):
    (folder / f"{name}.lef").write_text(
        f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY 3.780 ;\nEND {name}\n")


def library(folder, bit=3.36, rport=1.44, pgen=9.60):
    lef(folder, "enlat_bit", bit)
    lef(folder, "enlat_rport", rport)
    lef(folder, "enlat_pgen", pgen)
    return folder


def test_widths_at_the_goals_are_met(tmp_path):
    results = widths.judge(library(tmp_path))
    assert results["bit_column_width_um"] == (4.80, 4.80, True)
    assert results["pgen_width_um"] == (9.60, 9.60, True)


@pytest.mark.parametrize("bit, rport", [(3.365, 1.44), (3.36, 1.445)])
def test_bit_column_just_past_the_goal_fails(tmp_path, bit, rport):
    results = widths.judge(library(tmp_path, bit=bit, rport=rport))
    assert results["bit_column_width_um"][2] is False
    assert widths.main(["--lef", str(tmp_path)]) == 1


def test_pgen_just_past_the_goal_fails(tmp_path):
    assert widths.judge(library(tmp_path, pgen=9.605))["pgen_width_um"][2] is False


def test_missing_lef_fails(tmp_path):
    library(tmp_path)
    (tmp_path / "enlat_rport.lef").unlink()
    with pytest.raises(widths.WidthError, match="no such LEF"):
        widths.judge(tmp_path)
    assert widths.main(["--lef", str(tmp_path)]) == 2


@pytest.mark.parametrize("text", ["MACRO x\nEND x\n", "SIZE 3.36 BY 3.78 ;\nSIZE 3.36 BY 3.78 ;\n",
                                  "SIZE three BY 3.78 ;\n"])
def test_garbled_lef_fails(tmp_path, text):
    library(tmp_path)
    (tmp_path / "enlat_bit.lef").write_text(text)
    with pytest.raises(widths.WidthError):
        widths.judge(tmp_path)


def test_committed_library_meets_the_goals(tmp_path):
    results = widths.judge("lef")
    assert all(met for _, _, met in results.values()), results
