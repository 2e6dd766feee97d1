# ------------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurement code
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import channel, linearity, loops, noise, rawfile, slowramp, trim

VDD = 1.2


# raw files
# The reader tests write their inputs in the layout of an ngspice 45 ASCII raw
# file: an RC step with one voltage source, then three damaged copies.

def ngspice_raw(points=65):
    time = np.linspace(0, 1e-9, points)
    a = np.minimum(time / 1e-10, 1.0)
    b = 1 - np.exp(-time / 2e-10)
    current = -(a - b) / 1e3
    out = ["Title: raw test", "Date: (removed)", "Command: ngspice-45", "Plotname: Transient Analysis",
           "Flags: real", "No. Variables: 4", f"No. Points: {points}", "Variables:",
           "\t0\ttime\ttime", "\t1\tv(a)\tvoltage", "\t2\tv(b)\tvoltage", "\t3\ti(v1)\tcurrent", "Values:"]
    for index in range(points):
        out.append(f" {index}\t{time[index]:.15e}")
        out += [f"\t{wave[index]:.15e}" for wave in (a, b, current)]
        out.append("")
    return "\n".join(out) + "\n"


def damaged(text, kind):
    if kind == "garbled_number":
        return text.replace("1.000000000000000e+00", "1.0000x0000000000e+00", 1)
    if kind == "truncated":
        return text[:len(text) // 2]
    return text[:text.index("Values:")]


def test_reads_ngspice_ascii_raw(tmp_path):
    path = tmp_path / "rc_step.raw"
    path.write_text(ngspice_raw())
    data = rawfile.read(path)
    assert set(data) == {"time", "v(a)", "v(b)", "i(v1)"}
    assert data["v(a)"].max() == pytest.approx(1.0)
    assert np.all(np.diff(data["time"]) >= 0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("kind", ["garbled_number", "truncated", "no_values"])
def test_garbled_raw_fails(tmp_path, kind):
    path = tmp_path / f"{kind}.raw"
    path.write_text(damaged(ngspice_raw(), kind))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(rawfile.RawFileError):
        rawfile.value_at(time, time, 2e-6)


# linearity

CHARGES = np.array(linearity.ORDER)


def test_gain_of_a_straight_line():
    slope, offset, worst = linearity.fit(CHARGES, 0.075 * CHARGES + 0.002)
    assert slope == pytest.approx(0.075)
    assert offset == pytest.approx(0.002)
    assert abs(worst) < 1e-9


def test_halved_gain_is_seen():
    slope, _, _ = linearity.fit(CHARGES, 0.0375 * CHARGES)
    assert slope == pytest.approx(0.0375)
    assert not 0.06375 <= slope <= 0.08625


def test_inl_sign_follows_the_bow():
    bowed = 0.075 * CHARGES + 0.0005 * CHARGES * (4 - CHARGES)
    _, _, worst = linearity.fit(CHARGES, bowed)
    assert worst > 0
    _, _, worst = linearity.fit(CHARGES, 0.075 * CHARGES - 0.0005 * CHARGES * (4 - CHARGES))
    assert worst < 0


def test_worst_deviation_in_both_orders():
    line = 0.075 * CHARGES
    small, large = np.zeros_like(line), np.zeros_like(line)
    small[1], large[3] = 0.001, -0.003
    first = linearity.fit(CHARGES, line + small + large)[2]
    small, large = np.zeros_like(line), np.zeros_like(line)
    small[3], large[1] = 0.001, -0.003
    second = linearity.fit(CHARGES, line + small + large)[2]
    assert first < 0 and second < 0
    assert abs(first) > 0.002 / 0.3 and abs(second) > 0.002 / 0.3


def test_too_few_charges_fail():
    with pytest.raises(ValueError):
        linearity.fit([1, 2], [0.075, 0.15])


# synthetic channel run

def pulse(time, start, amplitude):
    shifted = np.clip(time - start, 0, None)
    shape = (shifted / 0.5e-6) ** 3 * np.exp(3 * (1 - shifted / 0.5e-6))
    return amplitude * shape


def synthetic_channel(gain=0.075, cal_at=16e-6, code=0b10110, flags=True, decision_at=12e-6, drift=()):
    time = np.linspace(0, 60e-6, 12001)
    base = 0.150
    vsh = np.full_like(time, base)
    for start, step in drift:
        vsh[time >= start] += step
    held = np.full_like(time, base)
    flag = np.zeros_like(time)
    for charge, start, read, end in channel.CHARGES:
        shape = pulse(time, start, gain * charge / 0.99)
        vsh += shape
        inside = (time >= start) & (time < end)
        held[inside] = base + np.maximum.accumulate(shape[inside]) * 0.99
        if flags and charge > channel.VTH_ABOVE_BASELINE_FC:
            flag[(time > start + 0.3e-6) & (time < start + 0.8e-6)] = VDD
    done = np.where(time > cal_at, VDD, 0.0)
    data = {"time": time, "v(vdd)": np.minimum(time / 1e-6, 1) * VDD, "i(vdd)": np.full_like(time, -200e-6),
            "v(xdut.vsh)": vsh, "v(held)": held, "v(flag)": flag, "v(cal_done)": done}
    searching = (time >= decision_at) & (time < decision_at + 0.8e-6)
    for bit in range(5):
        level = np.where(time < cal_at, 0.0, VDD * ((code >> bit) & 1))
        if bit == 4:
            level[time < cal_at] = VDD
        if bit == 3:
            level[searching] = VDD
        data[f"v(trim{bit})"] = level
    return data


def test_good_channel_has_no_errors():
    figures, failed = channel.evaluate(synthetic_channel())
    assert failed == []
    assert figures["errors"] == 0
    assert figures["cal_cycles"] == pytest.approx((16e-6 - 0.9e-6) / 100e-9, abs=0.1)
    assert figures["power_mw"] == pytest.approx(0.24)


def test_idle_power_is_a_time_average():
    # ten 1 ns spikes of 2 mA, each sampled 50 times, on 0.2 mA between them
    data = synthetic_channel()
    time = data["time"]
    spikes = np.linspace(58.0025e-6, 59.8025e-6, 10)
    dense = np.concatenate([np.linspace(edge, edge + 1e-9, 50) for edge in spikes])
    guards = np.concatenate([spikes - 1e-12, spikes + 1.001e-9])
    merged = np.union1d(time, np.concatenate([dense, guards]))
    resampled = {name: np.interp(merged, time, wave) for name, wave in data.items() if name != "time"}
    resampled["time"] = merged
    resampled["i(vdd)"][np.isin(merged, dense)] = -2e-3
    figures, _ = channel.evaluate(resampled)
    assert figures["power_mw"] == pytest.approx((0.2e-3 + 1.8e-3 * 10e-9 / 2e-6) * VDD * 1e3, rel=1e-3)


def test_baseline_drift_after_the_first_decision():
    figures, _ = channel.evaluate(synthetic_channel(drift=[(20e-6, 0.4e-3), (25e-6, -1.1e-3)]))
    assert figures["baseline_drift_mv"] == pytest.approx(0.7, abs=1e-6)
    figures, _ = channel.evaluate(synthetic_channel(drift=[(20e-6, -0.4e-3), (25e-6, 1.1e-3)]))
    assert figures["baseline_drift_mv"] == pytest.approx(0.7, abs=1e-6)


def test_nanosecond_kick_is_not_a_baseline_move():
    data = synthetic_channel()
    kick = (data["time"] > 20e-6) & (data["time"] < 20.004e-6)
    data["v(xdut.vsh)"][kick] += 5e-3
    figures, _ = channel.evaluate(data)
    assert figures["baseline_drift_mv"] < 0.1


def test_microsecond_kick_is_a_baseline_move():
    data = synthetic_channel()
    kick = (data["time"] > 20e-6) & (data["time"] < 22e-6)
    data["v(xdut.vsh)"][kick] += 2e-3
    figures, _ = channel.evaluate(data)
    assert figures["baseline_drift_mv"] == pytest.approx(2.0, rel=0.02)


def test_drift_before_the_first_decision_is_not_counted():
    figures, _ = channel.evaluate(synthetic_channel(drift=[(5e-6, 2e-3)]))
    assert figures["baseline_drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_no_search_decision_fails():
    figures, failed = channel.evaluate(synthetic_channel(decision_at=80e-6))
    assert any("no search decision" in line for line in failed)


def test_halved_channel_gain_fails():
    figures, _ = channel.evaluate(synthetic_channel(gain=0.0375))
    assert figures["errors"] >= 4


def test_missing_flags_fail():
    figures, failed = channel.evaluate(synthetic_channel(flags=False))
    assert figures["errors"] == 4
    assert all("flags" in line for line in failed)


def test_end_code_fails():
    for code in (0, 31):
        _, failed = channel.evaluate(synthetic_channel(code=code))
        assert any("end code" in line for line in failed)


def test_calibration_never_done_fails():
    figures, failed = channel.evaluate(synthetic_channel(cal_at=1.0))
    assert figures["cal_cycles"] > 300
    assert failed


# synthetic trim run

def synthetic_trim(offset_before, offset_after):
    (a_start, a_stop), (b_start, b_stop) = trim.UNTRIMMED, trim.TRIMMED
    time = np.linspace(0, b_stop + 0.5e-6, 8701)
    vsh = np.full_like(time, 0.150)
    ramp_a = (time >= a_start) & (time <= a_stop)
    vsh[ramp_a] += -0.020 + (time[ramp_a] - a_start) / (a_stop - a_start) * 0.100
    ramp_b = (time >= b_start) & (time <= b_stop)
    vsh[ramp_b] += 0.015 + (time[ramp_b] - b_start) / (b_stop - b_start) * 0.030
    trip = 0.150 + 0.030 + np.where(time < (a_stop + b_start) / 2, offset_before, offset_after)
    comp = np.where(vsh > trip, VDD, 0.0)
    data = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vsh)": vsh, "v(comp)": comp,
            "v(cal_done)": np.where(time > trim.CODE_READ - 0.5e-6, VDD, 0.0)}
    for bit in range(5):
        data[f"v(trim{bit})"] = np.zeros_like(time)
    return data


@pytest.mark.parametrize("before, after", [(0.012, -0.0008), (-0.009, 0.0015)])
def test_threshold_errors_keep_their_sign(before, after):
    data = synthetic_trim(before, after)
    assert trim.threshold_error(data, trim.UNTRIMMED) == pytest.approx(before, abs=2e-4)
    assert trim.threshold_error(data, trim.TRIMMED) == pytest.approx(after, abs=2e-4)


def test_trip_outside_the_ramp_fails():
    with pytest.raises(rawfile.RawFileError):
        trim.threshold_error(synthetic_trim(0.0, 0.020), trim.TRIMMED)


def test_search_ended_while_the_clock_ran():
    trim.check_done(synthetic_trim(0.0, 0.0))


def test_search_not_ended_before_the_clock_stops_fails():
    data = synthetic_trim(0.0, 0.0)
    data["v(cal_done)"] = np.where(data["time"] > trim.CLOCK_END + 0.1e-6, VDD, 0.0)
    with pytest.raises(rawfile.RawFileError):
        trim.check_done(data)


# synthetic slow-ramp run

def synthetic_slow_ramp(done_at, offset, code=0b10000):
    start, stop = slowramp.TRIMMED
    time = np.concatenate([np.linspace(0, slowramp.RAMP_END, 101),
                           np.linspace(slowramp.RAMP_END + 10e-9, stop + 0.5e-6, 6601)])
    vdd = np.minimum(time / slowramp.RAMP_END, 1.0) * VDD
    vsh = np.full_like(time, 0.150)
    ramp = (time >= start) & (time <= stop)
    vsh[ramp] += 0.015 + (time[ramp] - start) / (stop - start) * 0.030
    comp = np.where(vsh > 0.180 + offset, VDD, 0.0)
    data = {"time": time, "v(vdd)": vdd, "v(vsh)": vsh, "v(comp)": comp,
            "v(bias_ok)": np.where(time > 0.9e-3, VDD, 0.0),
            "v(cal_done)": np.where(time > done_at, VDD, 0.0)}
    for bit in range(5):
        data[f"v(trim{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return data


def test_slow_ramp_counts_from_the_end_of_the_ramp():
    figures = slowramp.evaluate(synthetic_slow_ramp(slowramp.RAMP_END + 16.35e-6, -0.0012))
    assert figures["cal_cycles"] == pytest.approx(163.5, abs=0.5)
    assert figures["trimmed_signed_mv"] == pytest.approx(-1.2, abs=0.2)
    assert figures["end_code"] == 0


def test_slow_ramp_end_code_is_reported():
    figures = slowramp.evaluate(synthetic_slow_ramp(slowramp.RAMP_END + 16e-6, 0.0, code=31))
    assert figures["end_code"] == 1


def test_slow_ramp_without_calibration_fails():
    with pytest.raises(rawfile.RawFileError):
        slowramp.evaluate(synthetic_slow_ramp(2e-3, 0.0))


# noise shares

def noise_spectra(path, densities, frequency):
    names = ["frequency"] + list(densities)
    out = ["Title: test spectra", "Plotname: Noise Spectral Density Curves", "Flags: real",
           f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    out += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    out.append("Values:")
    for point, f in enumerate(frequency):
        out.append(f" {point}\t{f:.15e}")
        out += [f"\t{densities[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(out) + "\n")


def test_noise_shares_known_answer(tmp_path):
    frequency = np.linspace(1e3, 1e6, 101)
    flat = np.full_like(frequency, 1e-7)
    densities = {
        "onoise_r.xdet.rshot": flat,
        "onoise_r.xdet.rshot_thermal": flat,
        "onoise_n.xcsa.xcore.xmf.nsg13_lv_pmos": 2 * flat,
        "onoise_n.xcsa.xcore.xmf.nsg13_lv_pmos_flicker": 9 * flat,
        "onoise_n.xbias.xmb1.nsg13_lv_pmos": 3 * flat,
    }
    noise_spectra(tmp_path / "n.raw", densities, frequency)
    squares = noise.integrated_squares(rawfile.read(tmp_path / "n.raw"))
    assert set(squares) == {"xdet.rshot", "xcsa.xcore.xmf.nsg13_lv_pmos", "xbias.xmb1.nsg13_lv_pmos"}
    band = frequency[-1] - frequency[0]
    result = noise.shares(squares, 1e-6, {"mf": {"xmf"}, "csa_pair": {"xm1", "xm2"}})
    assert result["leakage"] == pytest.approx(1e-7 * np.sqrt(band) / 1e-6)
    assert result["mf"] == pytest.approx(2 * result["leakage"])
    assert result["bias"] == pytest.approx(3 * result["leakage"])
    assert result["other"] == 0


def test_noise_without_device_vectors_fails(tmp_path):
    frequency = np.linspace(1e3, 1e6, 11)
    noise_spectra(tmp_path / "n.raw", {"inoise_spectrum": np.ones_like(frequency)}, frequency)
    with pytest.raises(rawfile.RawFileError):
        noise.integrated_squares(rawfile.read(tmp_path / "n.raw"))


def test_noise_log_without_figure_fails():
    with pytest.raises(rawfile.RawFileError):
        noise.printed_value("enc_e = 12\n", "uv_per_e")


# loop margins

def test_margin_takes_whole_turns_out():
    assert loops.margin_of("phase_low_deg = -1\nphase_cross_deg = -481\n") == pytest.approx(59)
    assert loops.margin_of("phase_low_deg = -1\nphase_cross_deg = -121\n") == pytest.approx(59)
    assert loops.margin_of("phase_low_deg = 2\nphase_cross_deg = -200\n") == pytest.approx(-20)


def test_margin_of_positive_feedback_fails():
    with pytest.raises(loops.LoopError):
        loops.margin_of("phase_low_deg = 178\nphase_cross_deg = -60\n")


def test_margin_without_crossing_fails():
    with pytest.raises(loops.LoopError):
        loops.margin_of("phase_low_deg = -1\n")


CELL = """.subckt amp vdd vss inp out
XM1 d1 inp tail vdd sg13_lv_pmos w=1u l=1u
XM2 out fb tail vdd sg13_lv_pmos w=1u l=1u
.ends amp
"""


def test_opened_cell_moves_one_gate_to_a_new_port():
    text, ports, extra = loops.opened_cell(CELL, "amp", "xm2", "fb")
    assert ports == ["vdd", "vss", "inp", "out"]
    assert extra == ["gate_open", "fb"]
    assert "XM2 out gate_open tail" in text
    assert text.startswith(".subckt amp_open vdd vss inp out gate_open fb")


def test_opened_cell_with_wrong_gate_fails():
    with pytest.raises(loops.LoopError):
        loops.opened_cell(CELL, "amp", "xm1", "fb")


FINGERS = """.subckt amp vdd vss inp out
X0 d1 inp tail vdd sg13_lv_pmos w=1u l=1u
X1 out fb tail vdd sg13_lv_pmos w=1u l=1u
X2 tail inp d1 vdd sg13_lv_pmos w=1u l=1u
X3 out out cap_cmim l=4u w=4u
.ends amp
"""


def test_opened_net_moves_every_finger_gate():
    text, ports, extra = loops.opened_cell(FINGERS, "amp", None, "inp")
    assert "X0 d1 gate_open tail" in text
    assert "X2 tail gate_open d1" in text
    assert "X1 out fb tail" in text
    assert extra == ["gate_open"]


def test_opened_net_without_gate_fails():
    with pytest.raises(loops.LoopError):
        loops.opened_cell(FINGERS, "amp", None, "out")


PEAK_CELL = """.subckt peak_detector vdd vss vsh peak_reset held vbn vbp
XM2 d2 hold tail vdd sg13_lv_pmos w=3u l=0.15u
XMt hold gate source vdd sg13_lv_pmos w=1u l=0.25u
XMb1 bleft held btail btail sg13_lv_pmos w=10u l=1u
.ends peak_detector
"""


def test_peak_deck_draws_the_tracking_current_from_ch():
    text = loops.deck("header.spice", PEAK_CELL, "peak", 2.6e-6)
    assert "Iload   net_open 0 2.6e-06" in text
    assert "XM2 d2 gate_open tail" in text
    assert "Cadc    held " in text


def test_buffer_deck_has_no_sink_on_ch():
    text = loops.deck("header.spice", PEAK_CELL, "buffer", 2.6e-6)
    assert "Iload" not in text
    assert "Cadc    net_open " in text


def test_standard_cells_only_where_the_buffer_is_missing(tmp_path, monkeypatch):
    folder = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell.spice").write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert loops.standard_cells(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n") == ""
    assert loops.standard_cells(PEAK_CELL) == f".include {folder / 'sg13g2_stdcell.spice'}\n"


def test_standard_cells_without_the_netlist_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(loops.LoopError):
        loops.standard_cells(PEAK_CELL)

CSA_NETLIST = """.subckt csa_core vdd vss in out iz vcm vout_ref ir vbnf vbpf vbp
X0 dl in tail tail sg13_lv_pmos w=6u l=0.4u
X1 tail vcm dr tail sg13_lv_pmos w=6u l=0.4u
X2 in vgf out out sg13_lv_pmos w=2u l=18u
X3 iz vgf out out sg13_lv_pmos w=2u l=18u
X4 out iz cap_cmim l=4.03u w=4.03u
.ends csa_core
"""


def test_csa_groups_follow_the_terminals():
    groups = noise.csa_groups(CSA_NETLIST)
    assert groups == {"mf": {"x2"}, "csa_pair": {"x0", "x1"}}


def test_csa_groups_without_the_feedback_device_fail():
    with pytest.raises(rawfile.RawFileError):
        noise.csa_groups(CSA_NETLIST.replace("X2 in vgf", "X2 in vgr"))


def test_extracted_device_shares():
    squares = {"xcsa.xcore.x2.nsg13_lv_pmos": 4.0, "xcsa.xcore.x0.nsg13_lv_pmos": 1.0,
               "xcsa.xcore.x3.nsg13_lv_pmos": 9.0}
    result = noise.shares(squares, 1.0, noise.csa_groups(CSA_NETLIST))
    assert result["mf"] == pytest.approx(2.0)
    assert result["csa_pair"] == pytest.approx(1.0)
    assert result["other"] == pytest.approx(3.0)
