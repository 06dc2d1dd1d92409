import importlib.util

import pytest
from conftest import ROOT

spec = importlib.util.spec_from_file_location("merge_compare", ROOT / "scripts" / "merge_compare.py")
merge_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_compare)


def folder(root, name, pout, scale, odd=None):
    """A signoff sim folder with one full-bench run whose unit currents are scale times 0.1 mA, odd set apart."""
    run = root / name / "spec/full/typical_range_hi_0.0"
    run.mkdir(parents=True)
    lines = [f"pout_dbm = {pout}", "pdc_output_mw = 16.0"]
    for segment in merge_compare.SEGMENTS:
        value = 0.1 * scale * (1.02 if segment == odd else 1.0)
        lines.append(f"{segment} = {value}")
    (run / "post.log").write_text("\n".join(lines) + "\n")
    return root / name


def test_largest_difference_either_sign(tmp_path):
    print("checking the largest per-unit difference in both orders")
    merged = merge_compare.figures(folder(tmp_path, "merged", 2.2, 1.0, odd="segment_unit_ma_n4"))
    unmerged = merge_compare.figures(folder(tmp_path, "unmerged", 2.0, 1.0))
    rows, worst = merge_compare.compare(merged, unmerged)
    assert worst[0] == "segment_unit_ma_n4" and worst[3] == pytest.approx(2.0)
    assert rows[0][3] == pytest.approx(0.2)
    _, worst = merge_compare.compare(unmerged, merged)
    assert worst[0] == "segment_unit_ma_n4" and worst[3] == pytest.approx(100 * (1 / 1.02 - 1))


def test_missing_figure_or_run_fails(tmp_path):
    print("checking that a folder without a run or a figure is refused")
    with pytest.raises(merge_compare.CompareError, match="0 full-bench runs"):
        merge_compare.figures(tmp_path)
    path = folder(tmp_path, "short", 2.0, 1.0)
    log = next(path.glob("spec/full/*/post.log"))
    log.write_text(log.read_text().replace("segment_unit_ma_p3", "other"))
    with pytest.raises(merge_compare.CompareError, match="segment_unit_ma_p3"):
        merge_compare.figures(path)
    log.write_text(log.read_text().replace("pout_dbm = 2.0", "pout_dbm = 2.0x"))
    with pytest.raises(merge_compare.CompareError, match="garbled"):
        merge_compare.figures(path)
