"""Crossing-corner report tests"""

import pytest

from aurim import corners

CONFIG = """\
include = "signoff/limits.toml"

[[spec]]
name = "wake_settling_low"
figure = "wake.settle_5ua_us"
max = 2.0

[[spec]]
name = "ratio_mismatch_corners"
figure = "mirror_mc.ratio"
samples = 30
corners = ["ss_1v62_m40", "ff_1v98_105"]
"""

LIMITS = """\
[[spec]]
name = "slope_error"
figure = "transfer.slope_error_pct"
max = 1.0

[[spec]]
name = "transresistance_typical"
figure = "transfer.transresistance_kohm"
corners = ["tt_1v80_27"]
"""


def write_project(root):
    (root / "signoff").mkdir()
    (root / "signoff" / "aurim.toml").write_text(CONFIG)
    (root / "signoff" / "limits.toml").write_text(LIMITS)
    return root / "signoff" / "aurim.toml"


def log_text(corner, wake_us=1.2, wake_status="met", gain_status="missed"):
    return "\n".join([
        f"transfer {corner}: slope_error_pct=0.05, x_v_200ua=0.43",
        f"row slope_error, met on the schematic: 0.0498721 % (at least -1, at most 1) at {corner}",
        f"row transresistance_typical, {gain_status} on the schematic: 2.32496 kohm (at least 1.96, at most 2.04) at {corner}",
        f"wake {corner}: settle_5ua_us={wake_us}",
        f"row wake_settling_low, {wake_status} on the schematic: {wake_us} us (at most 2) at {corner}",
        "Not a sign-off.",
    ]) + "\n"


def write_logs(folder, **changes):
    folder.mkdir(exist_ok=True)
    for corner in corners.CORNERS:
        (folder / f"{corner}.log").write_text(log_text(corner, **changes.get(corner, {})))


def test_rows_follow_includes(tmp_path):
    config = write_project(tmp_path)
    names = [row["name"] for row in corners.load_rows(config, tmp_path)]
    assert names == ["slope_error", "transresistance_typical", "wake_settling_low", "ratio_mismatch_corners"]


def test_report_judges_every_row(tmp_path):
    config = write_project(tmp_path)
    write_logs(tmp_path / "logs", sf_1v62_m40={"wake_us": 6.3, "wake_status": "missed"})
    report = tmp_path / "corners.rst"
    corners.main([str(config), str(tmp_path / "logs"), str(report)], root=tmp_path)
    text = report.read_text()
    assert text.index("Rows") < text.index("Misses") < text.index("Printed figures")
    assert "   * - wake_settling_low\n     - 1.2 us (met)\n     - 1.2 us (met)\n     - 6.3 us (missed)\n     - 1.2 us (met)" in text
    assert "     - 2.32496 kohm (missed, held at tt_1v80_27 only)" in text
    assert "     - not run, sampled at ss_1v62_m40, ff_1v98_105 only" in text
    assert "At sf_1v62_m40, wake_settling_low reads 6.3 us against at most 2." in text
    assert "At fs_1v62_105, transresistance_typical reads 2.32496 kohm against at least 1.96, at most 2.04. The sign-off holds this row at tt_1v80_27 only." in text
    assert "transfer: slope_error_pct=0.05, x_v_200ua=0.43" in text


def test_report_without_misses_says_so(tmp_path):
    config = write_project(tmp_path)
    write_logs(tmp_path / "logs", **{corner: {"gain_status": "met"} for corner in corners.CORNERS})
    corners.main([str(config), str(tmp_path / "logs"), str(tmp_path / "corners.rst")], root=tmp_path)
    assert "Every row that was judged at the crossings met its limit." in (tmp_path / "corners.rst").read_text()


def test_row_left_unjudged_fails(tmp_path):
    config = write_project(tmp_path)
    write_logs(tmp_path / "logs")
    log = tmp_path / "logs" / "ff_1v98_m40.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "wake_settling_low" not in line))
    with pytest.raises(SystemExit, match="1 rows that hold at every corner were not judged"):
        corners.main([str(config), str(tmp_path / "logs"), str(tmp_path / "corners.rst")], root=tmp_path)


def test_unmeasured_row_fails(tmp_path):
    config = write_project(tmp_path)
    write_logs(tmp_path / "logs")
    log = tmp_path / "logs" / "ss_1v62_105.log"
    log.write_text(log.read_text().replace(
        "row slope_error, met on the schematic: 0.0498721 % (at least -1, at most 1) at ss_1v62_105",
        "row slope_error, not measured: 1 of 1 runs gave no value: at ss_1v62_105, the deck failed"))
    with pytest.raises(SystemExit, match="1 rows"):
        corners.main([str(config), str(tmp_path / "logs"), str(tmp_path / "corners.rst")], root=tmp_path)
    assert "At ss_1v62_105, slope_error could not be measured" in (tmp_path / "corners.rst").read_text()


def test_missing_log_fails(tmp_path):
    config = write_project(tmp_path)
    write_logs(tmp_path / "logs")
    (tmp_path / "logs" / "sf_1v62_m40.log").unlink()
    with pytest.raises(FileNotFoundError, match="sf_1v62_m40.log is missing"):
        corners.main([str(config), str(tmp_path / "logs"), str(tmp_path / "corners.rst")], root=tmp_path)


def test_unreadable_row_fails(tmp_path):
    config = write_project(tmp_path)
    write_logs(tmp_path / "logs")
    (tmp_path / "logs" / "ff_1v98_m40.log").write_text("row slope_error passed\n")
    with pytest.raises(ValueError, match="cannot read"):
        corners.main([str(config), str(tmp_path / "logs"), str(tmp_path / "corners.rst")], root=tmp_path)


def test_missing_configuration_fails(tmp_path):
    write_logs(tmp_path / "logs")
    with pytest.raises(ValueError, match="no such configuration"):
        corners.main([str(tmp_path / "none.toml"), str(tmp_path / "logs"), str(tmp_path / "corners.rst")], root=tmp_path)
