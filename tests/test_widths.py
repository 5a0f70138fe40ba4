import klayout.db as kdb
import pytest

from enlat import build, widths


def lef(folder, name, width):
    (folder / f"{name}.lef").write_text(
        f"MACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY 3.780 ;\nEND {name}\n")


def gds(folder, name, width, metal_right=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(189, 4)).insert(kdb.DBox(0, 0, width, 3.78))
    cell.shapes(layout.layer(31, 0)).insert(kdb.DBox(-0.24, 1.75, width + 0.24, 4.17))
    right = width - 0.1 if metal_right is None else metal_right
    cell.shapes(layout.layer(8, 0)).insert(kdb.DBox(0.1, 1.0, right, 1.5))
    layout.write(str(folder / f"{name}.gds"))


def library(folder, bit=3.36, rport=1.44, pgen=9.60):
    for name, width in (("enlat_bit", bit), ("enlat_rport", rport), ("enlat_pgen", pgen)):
        lef(folder, name, width)
        gds(folder, name, width)
    return folder


def test_widths_at_the_goals_are_met(tmp_path):
    results = widths.judge(library(tmp_path), tmp_path)
    assert results["bit_column_width_um"] == (4.80, 4.80, True)
    assert results["pgen_width_um"] == (9.60, 9.60, True)


@pytest.mark.parametrize("bit, rport", [(3.365, 1.44), (3.36, 1.445)])
def test_bit_column_just_past_the_goal_fails(tmp_path, bit, rport):
    library(tmp_path, bit=bit, rport=rport)
    assert widths.judge(tmp_path, tmp_path)["bit_column_width_um"][2] is False
    assert widths.main(["--lef", str(tmp_path), "--gds", str(tmp_path)]) == 1


def test_pgen_just_past_the_goal_fails(tmp_path):
    library(tmp_path, pgen=9.605)
    assert widths.judge(tmp_path, tmp_path)["pgen_width_um"][2] is False


def test_metal_just_past_the_boundary_fails(tmp_path):
    library(tmp_path)
    gds(tmp_path, "enlat_rport", 1.44, metal_right=1.445)
    with pytest.raises(widths.WidthError, match="Metal1 of enlat_rport.*past the boundary"):
        widths.judge(tmp_path, tmp_path)


def test_nwell_past_the_boundary_is_the_kit_convention(tmp_path):
    library(tmp_path)
    assert widths.gds_width(tmp_path / "enlat_bit.gds", "enlat_bit") == pytest.approx(3.36)


def test_lef_size_unequal_to_the_boundary_fails(tmp_path):
    library(tmp_path)
    lef(tmp_path, "enlat_bit", 3.84)
    with pytest.raises(widths.WidthError, match="differs from the GDS boundary"):
        widths.judge(tmp_path, tmp_path)


@pytest.mark.parametrize("missing", ["enlat_rport.lef", "enlat_pgen.gds"])
def test_missing_view_fails(tmp_path, missing):
    library(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(widths.WidthError, match="no such"):
        widths.judge(tmp_path, tmp_path)
    assert widths.main(["--lef", str(tmp_path), "--gds", str(tmp_path)]) == 2


@pytest.mark.parametrize("text", ["MACRO x\nEND x\n", "SIZE 3.36 BY 3.78 ;\nSIZE 3.36 BY 3.78 ;\n",
                                  "SIZE three BY 3.78 ;\n"])
def test_garbled_lef_fails(tmp_path, text):
    library(tmp_path)
    (tmp_path / "enlat_bit.lef").write_text(text)
    with pytest.raises(widths.WidthError):
        widths.judge(tmp_path, tmp_path)


def test_garbled_gds_fails(tmp_path):
    library(tmp_path)
    (tmp_path / "enlat_bit.gds").write_bytes(b"not a stream file")
    with pytest.raises(widths.WidthError, match="unreadable GDS"):
        widths.judge(tmp_path, tmp_path)


def test_gds_without_a_boundary_fails(tmp_path):
    library(tmp_path)
    layout = kdb.Layout()
    layout.create_cell("enlat_bit").shapes(layout.layer(8, 0)).insert(kdb.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "enlat_bit.gds"))
    with pytest.raises(widths.WidthError, match="no boundary"):
        widths.judge(tmp_path, tmp_path)


def test_built_library_meets_the_goals(tmp_path):
    sizes = build.load_sizes("sizes/start.toml")
    for name in ("enlat_bit", "enlat_rport", "enlat_pgen"):
        build.build(build.CELLS[name], sizes, "sizes/start.toml", tmp_path)
    results = widths.judge("lef", tmp_path / "gds")
    assert all(met for _, _, met in results.values()), results


def test_lef_widths_agree_with_the_site_counts():
    # second figure: the sites each module asks for, at 0.48 um a site
    sizes = build.load_sizes("sizes/start.toml")
    for name, module in build.CELLS.items():
        assert widths.lef_width(f"lef/{name}.lef") == pytest.approx(module.sites(sizes) * 0.48)
