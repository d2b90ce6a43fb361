"""Bench post-processing."""

import os
import pathlib
import sys

import numpy as np

from aurim import measure, wrdata

RATIO = 2.15
LOW_END_TOLERANCE_PCT = 5.0

# half the bias current at ss_1v62_m40, where the core gives 7.1 uA
BIAS_FLOOR_A = 3.5e-6

# ngspice's line when the d_cosim model finds no matching compiled logic
COSIM_MISMATCH = "mismatched XSPICE/co-simulator input counts"

# mirror VDS, the fold's VSD, and VDS - VDSAT of the buffer's tail
MIRROR_VDS = ("ref_bottom_vds", "ref_cascode_vds", "out_bottom_vds", "out_cascode_vds")
FOLD_VSD = ("fold_diode_vsd", "fold_output_vsd", "fold_cascode_vsd")
MARGINS = ("tail_margin",)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; run this through the sign-off tool's bench")
    return pathlib.Path(folder)


def say(name, value):
    print(f"{name} = {value:.6g}")


def copy_load_ohm(copy):
    """The load copy's value, from its voltage with 100 uA / 2.15 through it."""
    return float(np.mean(copy)) / (100e-6 / RATIO)


def value_at(x, y, point):
    if not (x.min() <= point <= x.max()):
        raise ValueError(f"{point:g} lies outside the sweep {x.min():g} .. {x.max():g}")
    order = np.argsort(x)
    return float(np.interp(point, x[order], y[order]))


def transfer(folder):
    names = ["iin", "vout", "load", "x", "vcasn", "vcasp", "copy", *MIRROR_VDS, *FOLD_VSD, *MARGINS]
    data = wrdata.read(folder / "transfer.dat", names)
    iin, vout = data["iin"], data["vout"]

    # reference from the load copy
    load_ohm = copy_load_ohm(data["copy"])
    reference = load_ohm / RATIO
    say("load_copy_kohm", load_ohm / 1e3)

    # slope and output error
    slope = measure.best_fit_slope(iin, vout, 20e-6, 200e-6)
    say("slope_kohm", slope / 1e3)
    say("slope_error_pct", measure.slope_error_pct(slope, reference))
    vout_100 = value_at(iin, vout, 100e-6)
    error_100 = 100.0 * (vout_100 / (100e-6 * reference) - 1.0)
    say("transresistance_kohm", vout_100 / 100e-6 / 1e3)

    # check the low end against the same reference
    low_errors = []
    for level in (5e-6, 10e-6, 20e-6):
        error = 100.0 * (value_at(iin, vout, level) / (level * reference) - 1.0)
        buffer_error = 100.0 * (value_at(iin, vout, level) / value_at(iin, data["load"], level) - 1.0)
        tag = f"{level * 1e6:.0f}ua"
        say(f"vout_error_{tag}_pct", error)
        say(f"buffer_error_{tag}_pct", buffer_error)
        if level < 20e-6:
            low_errors.append(error)
    low_end = measure.worst(low_errors)
    say("low_end_error_pct", low_end)
    if abs(low_end) > LOW_END_TOLERANCE_PCT:
        print(f"output at 5 or 10 uA is {low_end:.3g} % off, so output_error_pct reports it")
        say("output_error_pct", low_end)
    else:
        say("output_error_pct", error_100)

    # headroom
    for level in (5e-6, 20e-6, 200e-6):
        tag = f"{level * 1e6:.0f}ua"
        for name in ("x", "vcasn", "vcasp"):
            say(f"{name}_v_{tag}", value_at(iin, data[name], level))
        for name in MIRROR_VDS + FOLD_VSD + MARGINS:
            say(f"{name}_mv_{tag}", 1e3 * value_at(iin, data[name], level))


def falling_edge(time, signal):
    high = float(signal.max())
    falling = np.nonzero((signal[:-1] >= high / 2) & (signal[1:] < high / 2))[0]
    if len(falling) != 1:
        raise ValueError(f"the signal falls {len(falling)} times, not once")
    index = falling[0]
    return float(np.interp(high / 2, [signal[index + 1], signal[index]], [time[index + 1], time[index]]))


# wake levels: the row's own first, then the ends of the range for information
WAKE_LEVELS = (("100u", ""), ("5u", "_5ua"), ("200u", "_200ua"))


def clamp_release(time, clamp, edge):
    """Time at which the sense clamp opens after the PD edge, and how often it closes again."""
    high = float(clamp.max())
    after = time > edge
    closed = clamp >= high / 2
    opening = np.nonzero(after[1:] & closed[:-1] & ~closed[1:])[0]
    if len(opening) == 0:
        return None, 0
    index = opening[0]
    release = float(np.interp(high / 2, [clamp[index + 1], clamp[index]], [time[index + 1], time[index]]))
    later = np.arange(len(time) - 1) > index
    reclamps = int(np.count_nonzero(later & ~closed[:-1] & closed[1:]))
    return release, reclamps


def wake_level(folder, level, tag):
    names = ["time", "pd", "vout", "sense", "load", "copy", "iin", "x", "clamp"]
    data = wrdata.read(folder / f"wake_{level}.dat", names)
    time, pd, vout = data["time"], data["pd"], data["vout"]

    # PD edge at the macro pin
    edge = falling_edge(time, pd)

    # sense and fold nodes at the clamp's release and at the end
    release, reclamps = clamp_release(time, data["clamp"], edge)
    if release is None:
        print(f"the sense clamp{tag} never opens, so release{tag}_us is the run length and the node values are the last")
        release = float(time[-1])
    say(f"release{tag}_us", (release - edge) * 1e6)
    say(f"reclamps{tag}", reclamps)
    for name in ("sense", "x"):
        say(f"{name}_release{tag}_v", float(np.interp(release, time, data[name])))
        say(f"{name}_final{tag}_v", float(data[name][-1]))

    # measure how far X dips below its final value once the clamp has opened
    released = time >= release
    x_final = float(data["x"][-1])
    say(f"x_undershoot{tag}_mv", 1e3 * (x_final - float(data["x"][released].min())))

    # expected output from the load copy
    reference = copy_load_ohm(data["copy"]) / RATIO
    final_current = float(data["iin"][-1])
    expected = final_current * reference
    final = float(vout[-1])
    say(f"iin{tag}_ua", final_current * 1e6)
    say(f"final_error{tag}_pct", 100.0 * (final / expected - 1.0))
    after = time >= edge
    say(f"sense_peak{tag}_v", float(data["sense"][after].max()))
    say(f"load_peak{tag}_v", float(data["load"][after].max()))
    if abs(final / expected - 1.0) > 0.02:
        print(f"VOUT{tag} did not end within 2 % of its expected value, so settle{tag}_us is the run length after PD")
        say(f"settle{tag}_us", (time[-1] - edge) * 1e6)
        return
    say(f"settle{tag}_us", measure.settling_time(time, vout, edge, final, 0.01) * 1e6)


def wake(folder):
    for level, tag in WAKE_LEVELS:
        wake_level(folder, level, tag)


def startup(folder):
    for case in ("pd", "ramp1us", "ramp100us"):
        data = wrdata.read(folder / f"startup_{case}.dat", ["time", "vdda", "pd", "bias", "injector"])
        time, bias = data["time"], data["bias"]

        # count from the PD edge or the end of the supply ramp
        if case == "pd":
            start = falling_edge(time, data["pd"])
        else:
            vdda = data["vdda"]
            start = float(time[np.nonzero(np.abs(vdda - vdda[-1]) <= 1e-6)[0][0]])
        final = float(bias[-1])
        say(f"bias_final_{case}_ua", final * 1e6)
        say(f"injector_final_{case}_ua", float(data["injector"][-1]) * 1e6)
        if final < BIAS_FLOOR_A:
            print(f"bias current ends at {final * 1e6:.3g} uA, below {BIAS_FLOOR_A * 1e6:.3g} uA, so start_us is the run length")
            say("start_us", (time[-1] - start) * 1e6)
        else:
            say("start_us", measure.settling_time(time, bias, start, final, 0.05) * 1e6)


# rejection band between the 1 MHz and 100 MHz rows
BAND_HZ = (1e6, 100e6)


def psrr(folder):
    data = wrdata.read(folder / "psrr.dat", ["frequency", "vout_db", "load_db"])
    worst, frequency = measure.band_minimum(data["frequency"].real, -data["vout_db"].real, *BAND_HZ)
    say("psrr_band_worst_db", worst)
    say("psrr_band_worst_mhz", frequency / 1e6)
    worst, frequency = measure.band_minimum(data["frequency"].real, -data["load_db"].real, *BAND_HZ)
    say("load_band_worst_db", worst)
    say("load_band_worst_mhz", frequency / 1e6)



# overdrive step and CAL edge in the cal_decision deck
OVERDRIVE_STEP_S = 0.5e-6
VCASN_FLOOR_V = 0.3


def crossing_after(time, signal, level, start, rising):
    """First time after start at which signal crosses level in the given direction, or None."""
    after = np.nonzero(time >= start)[0]
    if after.size < 2:
        raise ValueError(f"the record ends before {start:g} s")
    t, v = time[after], signal[after]
    if rising:
        found = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        found = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if not found.size:
        return None
    i = found[0]
    return float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def decision_time(folder, name, rising):
    """CMP's time to half its swing after the overdrive step, from the settled opposite decision."""
    data = wrdata.read(folder / f"decision_{name}.dat", ["time", "v(cmp)", "v(vdda)"])
    time, cmp = data["time"], data["v(cmp)"]
    half = float(np.mean(data["v(vdda)"])) / 2
    window = float(time[-1]) - OVERDRIVE_STEP_S

    # refuse a start that is not the opposite decision
    before = cmp[time <= OVERDRIVE_STEP_S]
    if (rising and before.max() >= half) or (not rising and before.min() <= half):
        print(f"CMP does not start from the opposite decision before the {name} step, so its time is the window")
        return window
    crossing = crossing_after(time, cmp, half, OVERDRIVE_STEP_S, rising)
    if crossing is None:
        print(f"CMP never decides after the {name} step, so its time is the window")
        return window
    return crossing - OVERDRIVE_STEP_S


def exit_settling(folder, level):
    """VOUT's time back within 1 % of its final value after CAL falls at the macro pin."""
    data = wrdata.read(folder / f"exit_{level}.dat", ["time", "v(cal)", "v(vout)", "v(xtop.load)", "v(xtop.vcasn)"])
    time, vout = data["time"], data["v(vout)"]
    edge = falling_edge(time, data["v(cal)"])
    final, load = float(vout[-1]), float(data["v(xtop.load)"][-1])
    if float(data["v(xtop.vcasn)"][-1]) < VCASN_FLOOR_V or abs(final / load - 1.0) > 0.02:
        print(f"VOUT ends at {final:.4g} V against LOAD at {load:.4g} V, so the exit time at {level} is the run length")
        return float(time[-1]) - edge
    return measure.settling_time(time, vout, edge, final, 0.01)


def cal_decision(folder):
    times = {name: decision_time(folder, name, rising) for name, rising in (("fall", False), ("rise", True))}
    for name, value in times.items():
        say(f"decision_{name}_us", value * 1e6)
    say("decision_time_us", max(times.values()) * 1e6)
    say("exit_settle_us", exit_settling(folder, "100ua") * 1e6)
    say("exit_settle_5ua_us", exit_settling(folder, "5ua") * 1e6)


def cal_mixed(folder):
    """Refuse a run whose logic never ran, then print BUSY's delay after START and how long CAL was high."""
    log = (folder / "run.log").read_text(errors="replace")
    if COSIM_MISMATCH in log:
        raise SystemExit(f"the logic was not loaded ({COSIM_MISMATCH!r} in run.log), so its outputs stayed at 0")
    data = wrdata.read(folder / "cal_mixed.dat", ["time", "v(start)", "v(busy)", "v(done)", "v(cal)"])
    time = data["time"]
    half = float(np.max(data["v(start)"])) / 2
    start = crossing_after(time, data["v(start)"], half, 0.0, True)
    busy = crossing_after(time, data["v(busy)"], half, 0.0, True)
    if start is None or busy is None or busy < start:
        raise SystemExit("BUSY never rose after START, so the logic took no search")
    say("busy_delay_us", (busy - start) * 1e6)
    calibrating = time[data["v(cal)"] > half]
    if not calibrating.size:
        raise SystemExit("CAL never rose during the search")
    say("cal_high_us", (float(calibrating[-1]) - float(calibrating[0])) * 1e6)


BENCHES = {
    "transfer": transfer,
    "wake": wake,
    "startup": startup,
    "psrr": psrr,
    "cal_decision": cal_decision,
    "cal_mixed": cal_mixed,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m aurim.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[0]](run_folder())


if __name__ == "__main__":
    main(sys.argv[1:])
