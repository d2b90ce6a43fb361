"""Bench post-processing tests"""

import numpy as np
import pytest

from aurim import post

from .printed import figures, write

RATIO = 2.15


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
        "fold_diode_vsd": 0.25 * ones, "fold_output_vsd": 0.25 * ones, "fold_cascode_vsd": 0.8 * ones,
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


def test_wake_reports_undershoot_of_x(tmp_path, capsys):
    columns = wake_columns(level=5e-6)
    time = columns["time"]
    columns["x"] = columns["x"] - 0.05 * np.exp(-((time - 2.5e-6) / 0.05e-6) ** 2)
    wake_files(tmp_path)
    write(tmp_path / "wake_5u.dat", columns)
    post.wake(tmp_path)
    found = figures(capsys.readouterr().out)
    x_dip = 0.6 + 0.4 * np.exp(-1.4 / 0.2) - 0.05
    assert found["x_undershoot_5ua_mv"] == [pytest.approx(1e3 * (0.6 - x_dip), abs=0.5)]
    assert found["x_undershoot_mv"] == [pytest.approx(0.0, abs=1e-6)]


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


# Rejection band

def test_psrr_band_reads_notch(tmp_path, capsys):
    frequency = np.logspace(5, np.log10(2e8), 300)
    rejection = 50.0 - 28.0 * np.exp(-np.log10(frequency / 20e6) ** 2 / 0.02)
    load = 48.0 - 20.0 * np.exp(-np.log10(frequency / 40e6) ** 2 / 0.02)
    write(tmp_path / "psrr.dat", {"frequency": frequency, "vout_db": -rejection, "vout_phase_deg": 0.0 * frequency,
                                  "load_db": -load})
    post.psrr(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["psrr_band_worst_db"] == [pytest.approx(22.0, abs=0.05)]
    assert found["psrr_band_worst_mhz"] == [pytest.approx(20.0, rel=0.03)]
    assert found["load_band_worst_db"] == [pytest.approx(28.0, abs=0.05)]
    assert found["load_band_worst_mhz"] == [pytest.approx(40.0, rel=0.03)]


def test_psrr_band_needs_its_file(tmp_path):
    with pytest.raises(ValueError, match="psrr.dat"):
        post.psrr(tmp_path)


def test_psrr_band_refuses_short_sweep(tmp_path):
    frequency = np.logspace(5, 7, 50)
    write(tmp_path / "psrr.dat", {"frequency": frequency, "vout_db": -40.0 + 0.0 * frequency,
                                  "load_db": -40.0 + 0.0 * frequency})
    with pytest.raises(ValueError, match="outside"):
        post.psrr(tmp_path)


def test_post_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        post.main(["transfer"])


def test_post_refuses_unknown_bench():
    with pytest.raises(SystemExit, match="usage"):
        post.main(["nothing"])


# Calibration decision

STEP = 0.5e-6
SUPPLY = 1.62


def decision_columns(delay, rising, settled=True):
    time = np.linspace(0.0, 10.5e-6, 2101)
    start, end = (0.0, SUPPLY) if rising else (SUPPLY, 0.0)
    if not settled:
        start = end
    cmp = np.where(time < STEP + delay, start, end)

    # Give the edge 10 ns so that the crossing is interpolated
    ramp = (time - (STEP + delay - 5e-9)) / 10e-9
    cmp = np.where(np.abs(ramp - 0.5) <= 0.5, start + (end - start) * ramp, cmp)
    return {"time": time, "v(cmp)": cmp, "v(vdda)": np.full_like(time, SUPPLY)}


def exit_columns(tau=0.1e-6, final=0.2, load=0.2):
    time = np.linspace(0.0, 4.5e-6, 4501)
    cal = np.where(time < 0.5e-6, SUPPLY, 0.0)
    vout = np.where(time < 0.5e-6, SUPPLY, final + (SUPPLY - final) * np.exp(-(time - 0.5e-6) / tau))
    ones = np.ones_like(time)
    return {"time": time, "v(cal)": cal, "v(vout)": vout, "v(xtop.load)": load * ones, "v(xtop.vcasn)": 0.7 * ones, "v(cmp)": 0 * ones}


def decision_files(folder, fall=2e-6, rise=1e-6, settled=True, exit_final=0.2):
    write(folder / "decision_fall.dat", decision_columns(fall, rising=False, settled=settled))
    write(folder / "decision_rise.dat", decision_columns(rise, rising=True))
    write(folder / "exit_100ua.dat", exit_columns(final=exit_final, load=0.2))
    write(folder / "exit_5ua.dat", exit_columns(tau=0.2e-6, final=0.01, load=0.01))


@pytest.mark.parametrize("fall, rise", [(2e-6, 1e-6), (1e-6, 3e-6)])
def test_decision_takes_the_slower_sign(tmp_path, capsys, fall, rise):
    decision_files(tmp_path, fall=fall, rise=rise)
    post.cal_decision(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["decision_fall_us"][0] == pytest.approx(fall * 1e6, abs=1e-3)
    assert found["decision_rise_us"][0] == pytest.approx(rise * 1e6, abs=1e-3)
    assert found["decision_time_us"] == [pytest.approx(max(fall, rise) * 1e6, abs=1e-3)]


def test_exit_settles_like_one_pole(tmp_path, capsys):
    decision_files(tmp_path)
    post.cal_decision(tmp_path)
    found = figures(capsys.readouterr().out)

    # 1.42 V down to 2 mV of 0.2 V takes tau ln(1.42 / 0.002)
    assert found["exit_settle_us"][0] == pytest.approx(0.1 * np.log(1.42 / 0.002), rel=2e-3)
    assert found["exit_settle_5ua_us"][0] == pytest.approx(0.2 * np.log(1.61 / 0.0001), rel=2e-3)


def test_decision_from_the_same_side_is_the_window(tmp_path, capsys):
    decision_files(tmp_path, settled=False)
    post.cal_decision(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["decision_fall_us"][0] == pytest.approx(10.0, abs=1e-6)
    assert found["decision_time_us"][0] == pytest.approx(10.0, abs=1e-6)


def test_decision_that_never_comes_is_the_window(tmp_path, capsys):
    decision_files(tmp_path, rise=20e-6)
    post.cal_decision(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["decision_rise_us"][0] == pytest.approx(10.0, abs=1e-6)


def test_exit_to_a_wrong_level_is_the_run_length(tmp_path, capsys):
    decision_files(tmp_path, exit_final=0.25)
    post.cal_decision(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["exit_settle_us"][0] == pytest.approx(4.0, abs=1e-3)


def test_decision_needs_its_files(tmp_path):
    decision_files(tmp_path)
    (tmp_path / "exit_100ua.dat").unlink()
    with pytest.raises(ValueError, match="exit_100ua.dat"):
        post.cal_decision(tmp_path)


def test_decision_refuses_garbled_file(tmp_path):
    decision_files(tmp_path)
    (tmp_path / "decision_rise.dat").write_text(" time v(cmp) v(vdda)\n 0 1.62\n")
    with pytest.raises(ValueError, match="decision_rise.dat"):
        post.cal_decision(tmp_path)


# Search with its logic

def search_columns(busy_rises=True):
    time = np.linspace(0.0, 44e-6, 4401)
    start = np.where((time > 3e-6) & (time < 3.5e-6), 1.8, 0.0)
    busy = np.where((time > 3.25e-6) & (time < 42.2e-6), 1.8, 0.0) if busy_rises else 0.0 * time
    cal = np.where((time > 3.25e-6) & (time < 40.2e-6), 1.8, 0.0) if busy_rises else 0.0 * time
    done = np.where(time > 42.2e-6, 1.8, 0.0) if busy_rises else 0.0 * time
    return {"time": time, "v(start)": start, "v(busy)": busy, "v(done)": done, "v(cal)": cal}


def test_cal_mixed_reads_the_search(tmp_path, capsys):
    write(tmp_path / "cal_mixed.dat", search_columns())
    (tmp_path / "run.log").write_text("cal_code = 3\n")
    post.cal_mixed(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["busy_delay_us"][0] == pytest.approx(0.25, abs=0.02)
    assert found["cal_high_us"][0] == pytest.approx(36.95, abs=0.02)


def test_cal_mixed_refuses_missing_logic(tmp_path):
    write(tmp_path / "cal_mixed.dat", search_columns())
    (tmp_path / "run.log").write_text("Error: mismatched XSPICE/co-simulator input counts: 6/0\n")
    with pytest.raises(SystemExit, match="not loaded"):
        post.cal_mixed(tmp_path)


def test_cal_mixed_refuses_a_search_never_taken(tmp_path):
    write(tmp_path / "cal_mixed.dat", search_columns(busy_rises=False))
    (tmp_path / "run.log").write_text("")
    with pytest.raises(SystemExit, match="BUSY never rose"):
        post.cal_mixed(tmp_path)
