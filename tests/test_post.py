# ============================================================================
# test_post.py    Bench figures from synthetic tables with known answers
# ============================================================================

import numpy as np
import pytest

from piestack import post

FLO = 1.5e9
VDD = 1.2
EMF = 0.02
TONE1, TONE2, SETTLE = 500e-9, 590e-9, 60e-9
STEP = 1e-12


def lo_waves(time, widths, period):
    waves = []
    for phase, width in enumerate(widths):
        start = (0.25 * phase + 0.0) * period
        position = np.mod(time - start, period)
        up = np.clip(position / 15e-12, 0, 1)
        down = np.clip((position - width / 100 * period) / 15e-12, 0, 1)
        waves.append(VDD * (up - down))
    return waves


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data, fmt="%.9e")


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


@pytest.fixture
def mixer_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    time = np.arange(490e-9, 750e-9, STEP)
    tau, amplitude, even = 8e-9, 0.03, 0.0006
    rise = amplitude * (1 - np.exp(-np.clip(time - TONE1, 0, None) / tau))
    harmonic = np.where(time >= TONE2, even * np.sin(2 * np.pi * 10e6 * (time - TONE2)), 0.0)
    paths = [rise * np.cos(2 * np.pi * 1e6 * time - k * np.pi / 2) + (1 - 2 * (k % 2)) * harmonic
             for k in range(4)]
    columns = {"time": time}
    columns.update({f"v(bb{k})": paths[k] for k in range(4)})
    columns.update({f"v(xdut.lo{k})": wave
                    for k, wave in enumerate(lo_waves(time, [24.0, 24.0, 24.0, 23.0], 1 / FLO))})
    columns["i(vdd)"] = np.full_like(time, -5e-3)
    columns["v(vth)"] = np.full_like(time, 0.4)
    write_table(tmp_path / "mixer.dat", columns)
    (tmp_path / "run.log").write_text(
        "emf_v               =  2.000000e-02\n"
        f"tone1_s = {TONE1}\ntone2_s = {TONE2}\nsettle_s = {SETTLE}\nwindow_s = 30e-9\ncal_done = 1\n"
        "evenfit = 1\n")
    return tmp_path, dict(tau=tau, amplitude=amplitude, even=even)


def test_mixer_figures(mixer_folder, capsys):
    folder, truth = mixer_folder
    assert post.main(["mixer", "--folder", str(folder)]) == 0
    result = figures(capsys.readouterr().out)

    assert result["gain_db"] == pytest.approx(20 * np.log10(truth["amplitude"] / EMF), abs=0.02)
    assert result["gain_iq_db"] == pytest.approx(result["gain_db"] + 6.02, abs=0.01)
    assert result["bw_mhz"] == pytest.approx(1 / (2 * np.pi * truth["tau"]) / 1e6, rel=0.03)
    assert result["h2_rejection_db"] == pytest.approx(
        20 * np.log10(truth["amplitude"] / truth["even"]), abs=0.1)
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-3)
    assert result["width0_pct"] == pytest.approx(24.0, abs=0.05)
    assert result["width3_pct"] == pytest.approx(23.0, abs=0.05)
    # At 50% the gaps are 1 point, and 2 after lo3. At the 0.4 V threshold
    # each 15 ps edge reaches 2.5 ps further, which takes 0.75 point off each gap.
    assert result["clearance_pts"] == pytest.approx(0.25, abs=0.05)
    assert result["gap_pts"] == pytest.approx(1.25, abs=0.05)


def test_mixer_fails_without_calibration(mixer_folder, capsys):
    folder, _ = mixer_folder
    log = folder / "run.log"
    log.write_text(log.read_text().replace("cal_done = 1", "cal_done = 0"))
    assert post.main(["mixer", "--folder", str(folder)]) == 1
    assert "calibration" in capsys.readouterr().err


def test_mixer_without_even_fit_leaves_out_the_2flo_figure(mixer_folder, capsys):
    folder, _ = mixer_folder
    log = folder / "run.log"
    log.write_text(log.read_text().replace("evenfit = 1", "evenfit = 0"))
    assert post.main(["mixer", "--folder", str(folder)]) == 0
    result = figures(capsys.readouterr().out)
    assert "h2_rejection_db" not in result
    assert result["gain_db"] == pytest.approx(20 * np.log10(0.03 / EMF), abs=0.02)


def test_mixer_fails_without_the_even_fit_flag(mixer_folder):
    folder, _ = mixer_folder
    log = folder / "run.log"
    log.write_text(log.read_text().replace("evenfit = 1\n", ""))
    assert post.main(["mixer", "--folder", str(folder)]) == 1


def test_mixer_fails_on_missing_timeline(mixer_folder, capsys):
    folder, _ = mixer_folder
    log = folder / "run.log"
    log.write_text(log.read_text().replace("settle_s", "other"))
    assert post.main(["mixer", "--folder", str(folder)]) == 1


def test_mixer_fails_without_flo(mixer_folder, monkeypatch):
    folder, _ = mixer_folder
    monkeypatch.delenv("SIGNOFF_FLO")
    assert post.main(["mixer", "--folder", str(folder)]) == 1


@pytest.fixture
def code_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    time = np.arange(0, 10e-9, 0.5e-12)
    for code in range(16):
        # phase 2 has one uneven step, between codes 7 and 8
        widths = [28.0 - 0.4 * code, 28.0 - 0.4 * code,
                  28.0 - 0.4 * code - (0.9 if code >= 8 else 0.0), 27.5 - 0.4 * code]
        columns = {"time": time}
        columns.update({f"v(xdut.lo{k})": wave
                        for k, wave in enumerate(lo_waves(time, widths, 1 / FLO))})
        write_table(tmp_path / f"code{code}", columns)
    return tmp_path


def test_sweep_finds_largest_step(code_folder, capsys):
    assert post.main(["sweep", "--folder", str(code_folder)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["step_max_pts"] == pytest.approx(1.3, abs=0.05)
    assert result["step_min_pts"] == pytest.approx(0.4, abs=0.05)


def test_range_margin_is_worst_phase(code_folder, capsys):
    assert post.main(["range", "--folder", str(code_folder)]) == 0
    result = figures(capsys.readouterr().out)
    # code 15: 22.0, 22.0, 21.1, 21.5 percent
    assert result["code15_margin_pts"] == pytest.approx(3.0, abs=0.05)
    assert result["range_min_pts"] == pytest.approx(6.0, abs=0.05)
    # code 0: 28.0, 28.0, 28.0, 27.5 percent
    assert result["code0_margin_pts"] == pytest.approx(2.5, abs=0.05)
    assert result["range_margin_pts"] == pytest.approx(2.5, abs=0.05)


def test_range_margin_takes_the_nearer_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    time = np.arange(0, 10e-9, 0.5e-12)
    # phase 1 starts below 25% at code 0, phase 3 stays above it at code 15
    for code, widths in ((0, [27.0, 24.6, 28.0, 29.0]), (15, [20.0, 18.0, 21.0, 25.3])):
        columns = {"time": time}
        columns.update({f"v(xdut.lo{k})": wave
                        for k, wave in enumerate(lo_waves(time, widths, 1 / FLO))})
        write_table(tmp_path / f"code{code}", columns)
    assert post.main(["range", "--folder", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["code0_margin_pts"] == pytest.approx(-0.4, abs=0.05)
    assert result["code15_margin_pts"] == pytest.approx(-0.3, abs=0.05)
    assert result["range_margin_pts"] == pytest.approx(-0.4, abs=0.05)


def test_range_fails_on_missing_code(code_folder):
    (code_folder / "code15").unlink()
    assert post.main(["range", "--folder", str(code_folder)]) == 1


TRIM_AMPLITUDE = 0.031


def write_trim_folder(folder, trimmed_flo):
    early = np.arange(30e-9, 101e-9, 0.5e-12)
    late = np.arange(450e-9, 500e-9, 0.5e-12)
    time = np.concatenate([early, late])
    columns = {"time": time}
    untrimmed = lo_waves(early, [28.0, 27.0, 28.5, 27.5], 1 / FLO)
    trimmed = lo_waves(late, [24.5, 24.0, 25.5, 23.2], 1 / trimmed_flo)
    for k in range(4):
        columns[f"v(xdut.lo{k})"] = np.concatenate([untrimmed[k], trimmed[k]])
        columns[f"v(bb{k})"] = TRIM_AMPLITUDE * np.cos(2 * np.pi * 1e6 * time - k * np.pi / 2)
    columns["v(vth)"] = np.full_like(time, 0.4)
    write_table(folder / "trim.dat", columns)
    (folder / "run.log").write_text(
        "untrimmed_from_s = 4e-08\nuntrimmed_to_s = 1e-07\n"
        "trimmed_from_s = 4.58e-07\ntrimmed_to_s = 4.98e-07\ncal_done = 1\ncal_error = 0\n"
        f"fcal_hz = {FLO}\nemf_v = 0.02\ngain_from_s = 4.6e-07\ngain_to_s = 4.9e-07\n")
    return folder


@pytest.fixture
def trim_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return write_trim_folder(tmp_path, FLO)


def test_trim_errors_are_worst_phase(trim_folder, capsys):
    assert post.main(["trim", "--folder", str(trim_folder)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["untrimmed_error_pts"] == pytest.approx(3.5, abs=0.05)
    assert result["width_error_pts"] == pytest.approx(1.8, abs=0.05)
    assert result["trimmed2_pct"] == pytest.approx(25.5, abs=0.05)


def test_trim_gain_and_phase_positions(trim_folder, capsys):
    assert post.main(["trim", "--folder", str(trim_folder)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["gain_db"] == pytest.approx(20 * np.log10(TRIM_AMPLITUDE / EMF), abs=0.01)
    # every pulse starts on its quarter, so the falls sit at 24.5, 49.0,
    # 75.5 and 98.2 points of the period
    expected = [24.5 - (98.2 - 100.0) - 25.0, 49.0 - 24.5 - 25.0, 75.5 - 49.0 - 25.0,
                98.2 - 75.5 - 25.0]
    for phase in range(4):
        assert result[f"fall_spacing{phase}_pts"] == pytest.approx(expected[phase], abs=0.05)
    assert result["fall_spacing_min_pts"] == pytest.approx(-2.3, abs=0.05)
    assert result["fall_spacing_rms_pts"] == pytest.approx(
        np.sqrt(np.mean(np.square(expected))), abs=0.05)
    # centres at 12.25, 37.0, 62.75 and 86.6 points put I at 12.5 and Q at
    # 36.8, which is 0.7 point short of a quarter period
    assert result["iq_phase_error_deg"] == pytest.approx(-0.7 * 3.6, abs=0.05)


def test_trim_fails_without_the_tone_window(trim_folder):
    log = trim_folder / "run.log"
    log.write_text(log.read_text().replace("gain_to_s", "other"))
    assert post.main(["trim", "--folder", str(trim_folder)]) == 1


def test_trim_reads_widths_after_a_search_out_of_range(trim_folder, capsys):
    log = trim_folder / "run.log"
    log.write_text(log.read_text().replace("cal_done = 1", "cal_done = 0")
                   .replace("cal_error = 0", "cal_error = 1"))
    assert post.main(["trim", "--folder", str(trim_folder)]) == 0
    assert figures(capsys.readouterr().out)["width_error_pts"] == pytest.approx(1.8, abs=0.05)


def test_trim_fails_when_search_did_not_end(trim_folder):
    log = trim_folder / "run.log"
    log.write_text(log.read_text().replace("cal_done = 1", "cal_done = 0"))
    assert post.main(["trim", "--folder", str(trim_folder)]) == 1


@pytest.fixture
def core_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    time = np.arange(0, 103e-9, 10e-12)
    amplitude, offsets = 0.028, [0.004, -0.002, 0.004, -0.002]
    rise = amplitude * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 8e-9))
    paths = [rise * np.cos(2 * np.pi * 1e6 * time - k * np.pi / 2) + offsets[k] for k in range(4)]
    columns = {"time": time}
    columns.update({f"v(bb{k})": paths[k] for k in range(4)})
    write_table(tmp_path / "core_tone.dat", columns)
    (tmp_path / "run.log").write_text(
        "emf_v               =  2.000000e-02\n"
        "tone_s = 2e-09\nsettle_s = 6e-08\nwindow_s = 4e-08\n")
    return tmp_path, amplitude


def test_core_tone_gain(core_folder, capsys):
    folder, amplitude = core_folder
    assert post.main(["core_tone", "--folder", str(folder)]) == 0
    result = figures(capsys.readouterr().out)
    # 60 ns after the tone the rise is within 0.06 dB of its final level
    assert result["gain_db"] == pytest.approx(20 * np.log10(amplitude / EMF), abs=0.01)
    assert result["gain_iq_db"] == pytest.approx(result["gain_db"] + 6.02, abs=0.01)


def test_core_tone_fails_past_the_record(core_folder):
    folder, _ = core_folder
    log = folder / "run.log"
    log.write_text(log.read_text().replace("window_s = 4e-08", "window_s = 8e-08"))
    assert post.main(["core_tone", "--folder", str(folder)]) == 1


def test_core_tone_fails_without_table(core_folder):
    folder, _ = core_folder
    (folder / "core_tone.dat").unlink()
    assert post.main(["core_tone", "--folder", str(folder)]) == 1


def test_trim_retuned_reads_each_window_at_its_own_clock(tmp_path, monkeypatch, capsys):
    flo = FLO / 3
    monkeypatch.setenv("SIGNOFF_FLO", str(flo))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_trim_folder(tmp_path, flo)
    assert post.main(["trim", "--folder", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["untrimmed_error_pts"] == pytest.approx(3.5, abs=0.05)
    assert result["width_error_pts"] == pytest.approx(1.8, abs=0.05)


def test_trim_fails_without_the_calibration_clock(trim_folder):
    log = trim_folder / "run.log"
    log.write_text(log.read_text().replace(f"fcal_hz = {FLO}\n", ""))
    assert post.main(["trim", "--folder", str(trim_folder)]) == 1
