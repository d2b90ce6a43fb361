"""Bench post-processing tests"""

import numpy as np
import pytest

from aurim import post

RATIO = 2.15


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def transfer_columns(gain_error=0.0, low_end_error=0.0):
    iin = np.arange(2e-6, 224e-6, 2e-6)
    load_ohm = 4300.0
    vout = iin * load_ohm / RATIO * (1.0 + gain_error)
    vout = np.where(iin <= 10e-6, vout * (1.0 + low_end_error), vout)
    ones = np.ones_like(iin)
    return {
        "v-sweep": iin, "iin": iin, "vout": vout, "load": vout, "x": 0.7 * ones, "vcasn": 0.8 * ones,
        "vcasp": 0.4 * ones, "copy": ones * 4300.0 * 100e-6 / RATIO, "ref_bottom_vds": 0.3 * ones,
        "ref_cascode_vds": 0.3 * ones, "out_bottom_vds": 0.3 * ones, "out_cascode_vds": 0.4 * ones,
        "fold_diode_margin": 0.1 * ones, "fold_output_margin": 0.1 * ones, "fold_cascode_margin": 0.2 * ones,
        "tail_margin": 0.1 * ones,
    }


# Transfer

def test_transfer_reads_gain_error(tmp_path, capsys):
    write(tmp_path / "transfer.dat", transfer_columns(gain_error=0.012))
    post.transfer(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["slope_error_pct"][0] == pytest.approx(1.2, abs=1e-6)
    assert found["output_error_pct"][0] == pytest.approx(1.2, abs=1e-6)
    assert found["transresistance_kohm"][0] == pytest.approx(4.3 / RATIO * 1.012, rel=1e-9)


def test_transfer_reports_low_end_miss(tmp_path, capsys):
    write(tmp_path / "transfer.dat", transfer_columns(low_end_error=-0.08))
    post.transfer(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["low_end_error_pct"][0] == pytest.approx(-8.0, abs=1e-6)
    assert found["output_error_pct"] == [pytest.approx(-8.0, abs=1e-6)]
    assert found["slope_error_pct"][0] == pytest.approx(0.0, abs=1e-9)


def test_transfer_keeps_small_low_end_error(tmp_path, capsys):
    write(tmp_path / "transfer.dat", transfer_columns(low_end_error=0.03))
    post.transfer(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["low_end_error_pct"][0] == pytest.approx(3.0, abs=1e-6)
    assert found["output_error_pct"] == [pytest.approx(0.0, abs=1e-9)]


def test_transfer_needs_its_file(tmp_path):
    with pytest.raises(ValueError, match="transfer.dat"):
        post.transfer(tmp_path)


def test_transfer_refuses_short_sweep(tmp_path):
    columns = {name: values[:40] for name, values in transfer_columns().items()}
    write(tmp_path / "transfer.dat", columns)
    with pytest.raises(ValueError, match="outside the sweep"):
        post.transfer(tmp_path)


# Wake

def wake_columns(final_scale=1.0, tau=0.2e-6, level=100e-6, release=1.1e-6):
    time = np.linspace(0.0, 6e-6, 6001)
    pd = np.where(time < 1e-6, 1.8, 0.0)
    expected = level * 4300.0 / RATIO
    vout = np.where(time < 1e-6, 0.0, expected * final_scale * (1.0 - np.exp(-(time - 1e-6) / tau)))
    ones = np.ones_like(time)

    # SENSE reaches 0.5 V and X 1.0 V at the release, then both settle
    opened = time >= release
    rising = 0.5 * np.clip((time - 1e-6) / (release - 1e-6), 0.0, 1.0)
    sense = np.where(opened, 0.7 - 0.2 * np.exp(-(time - release) / 0.1e-6), rising)
    x = np.where(opened, 0.6 + 0.4 * np.exp(-(time - release) / 0.2e-6), 1.0)
    clamp = np.where(opened, 0.0, 1.8)
    return {"time": time, "pd": pd, "vout": vout, "sense": sense, "load": vout,
            "copy": ones * 4300.0 * 100e-6 / RATIO, "iin": level * ones, "x": x, "clamp": clamp}


def wake_files(folder, **changes):
    """Write the three levels; changes maps a level to the keyword arguments of its columns."""
    for name, level in (("100u", 100e-6), ("5u", 5e-6), ("200u", 200e-6)):
        write(folder / f"wake_{name}.dat", wake_columns(level=level, **changes.get(name, {})))


def test_wake_settles_like_one_pole(tmp_path, capsys):
    wake_files(tmp_path, **{"100u": {"tau": 0.2e-6}, "5u": {"tau": 0.4e-6}, "200u": {"tau": 0.1e-6}})
    post.wake(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["settle_us"] == [pytest.approx(0.2 * np.log(100.0), rel=2e-3)]
    assert found["settle_5ua_us"] == [pytest.approx(0.4 * np.log(100.0), rel=2e-3)]
    assert found["settle_200ua_us"] == [pytest.approx(0.1 * np.log(100.0), rel=2e-3)]
    assert found["iin_5ua_ua"] == [pytest.approx(5.0)]


def test_wake_reports_run_length_when_wrong(tmp_path, capsys):
    wake_files(tmp_path, **{"100u": {"final_scale": 0.95}})
    post.wake(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["settle_us"] == [pytest.approx(5.0, rel=1e-3)]
    assert found["settle_5ua_us"][0] < 1.0


def test_wake_run_length_at_one_end_only(tmp_path, capsys):
    wake_files(tmp_path, **{"200u": {"final_scale": 1.03}})
    post.wake(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["settle_200ua_us"] == [pytest.approx(5.0, rel=1e-3)]
    assert found["settle_us"][0] < 1.0


def test_wake_needs_every_level(tmp_path):
    wake_files(tmp_path)
    (tmp_path / "wake_200u.dat").unlink()
    with pytest.raises(ValueError, match="wake_200u.dat"):
        post.wake(tmp_path)


def test_wake_reads_nodes_at_release(tmp_path, capsys):
    wake_files(tmp_path, **{"5u": {"release": 1.3e-6}})
    post.wake(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["release_5ua_us"] == [pytest.approx(0.3, abs=2e-3)]
    assert found["release_us"] == [pytest.approx(0.1, abs=2e-3)]
    assert found["sense_release_5ua_v"] == [pytest.approx(0.5, abs=0.02)]
    assert found["x_release_5ua_v"] == [pytest.approx(1.0, abs=0.02)]
    assert found["sense_final_5ua_v"] == [pytest.approx(0.7, abs=1e-6)]
    assert found["x_final_5ua_v"] == [pytest.approx(0.6, abs=1e-6)]
    assert found["reclamps_5ua"] == [0.0]


def test_wake_counts_reclamps(tmp_path, capsys):
    columns = wake_columns(level=5e-6)
    time = columns["time"]
    columns["clamp"] = np.where((time < 1.1e-6) | ((time > 2e-6) & (time < 2.1e-6)) | ((time > 3e-6) & (time < 3.1e-6)), 1.8, 0.0)
    wake_files(tmp_path)
    write(tmp_path / "wake_5u.dat", columns)
    post.wake(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["reclamps_5ua"] == [2.0]
    assert found["release_5ua_us"] == [pytest.approx(0.1, abs=2e-3)]


def test_wake_reports_run_length_when_clamp_stays_shut(tmp_path, capsys):
    columns = wake_columns(level=5e-6)
    columns["clamp"] = 1.8 * np.ones_like(columns["time"])
    wake_files(tmp_path)
    write(tmp_path / "wake_5u.dat", columns)
    post.wake(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["release_5ua_us"] == [pytest.approx(5.0, rel=1e-3)]


def test_wake_needs_the_fold_node(tmp_path):
    wake_files(tmp_path)
    columns = wake_columns(level=5e-6)
    del columns["x"]
    write(tmp_path / "wake_5u.dat", columns)
    with pytest.raises(ValueError, match="no vector 'x'"):
        post.wake(tmp_path)


def test_wake_refuses_garbled_clamp(tmp_path):
    wake_files(tmp_path)
    path = tmp_path / "wake_5u.dat"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[-1] = "garbled"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="wake_5u.dat"):
        post.wake(tmp_path)


def test_wake_refuses_two_edges(tmp_path):
    columns = wake_columns()
    columns["pd"] = np.where((columns["time"] < 1e-6) | ((columns["time"] > 3e-6) & (columns["time"] < 4e-6)), 1.8, 0.0)
    wake_files(tmp_path)
    write(tmp_path / "wake_100u.dat", columns)
    with pytest.raises(ValueError, match="falls 2 times"):
        post.wake(tmp_path)


# Start-up

def startup_files(folder, final_a, tau=0.1e-6):
    for case, edge in (("pd", 1e-6), ("ramp1us", 1e-6), ("ramp100us", 100e-6)):
        time = np.concatenate([np.linspace(0.0, edge, 1001), edge + np.linspace(0.0, 6e-6, 6001)[1:]])
        vdda = np.clip(time / edge, 0.0, 1.0) * 1.8 if case != "pd" else 1.8 * np.ones_like(time)
        pd = np.where(time < edge, 1.8, 0.0) if case == "pd" else np.zeros_like(time)
        bias = final_a * (1.0 - np.exp(-np.maximum(time - edge, 0.0) / tau))
        write(folder / f"startup_{case}.dat", {"time": time, "vdda": vdda, "pd": pd, "bias": bias, "injector": 0.0 * time})


def test_startup_settles(tmp_path, capsys):
    startup_files(tmp_path, 10e-6, tau=0.1e-6)
    post.startup(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["start_us"] == [pytest.approx(0.1 * np.log(20.0), abs=2e-3)] * 3


def test_startup_dead_bias_reports_run_length(tmp_path, capsys):
    startup_files(tmp_path, 1e-9)
    post.startup(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["start_us"] == [pytest.approx(6.0, abs=0.02)] * 3


def test_post_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        post.main(["transfer"])


def test_post_refuses_unknown_bench():
    with pytest.raises(SystemExit, match="usage"):
        post.main(["nothing"])
