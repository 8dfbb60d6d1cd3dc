import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402


def test_figures_from_a_log():
    text = "Total analysis time (seconds) = 12.5\ngain_db = 26.66\ns11_db = -9.5e0\nnote: x = y\ngain_db = 27.1\n"
    assert crossings.figures_of(text) == {"gain_db": 27.1, "s11_db": -9.5}


def test_garbled_log_gives_no_figure():
    assert crossings.figures_of("gain_db = fast\ns11_db =\n") == {}


def test_misses_both_directions():
    bounds = {"rx.gain_db": (18, None), "rx.s11_db": (None, -8)}
    assert crossings.misses("rx", {"gain_db": 17.5, "s11_db": -9.0}, bounds) == ["gain_db 17.5 < 18"]
    assert crossings.misses("rx", {"gain_db": 19.0, "s11_db": -7.5}, bounds) == ["s11_db -7.5 > -8"]
    assert crossings.misses("lo", {"gain_db": 1.0}, bounds) == []


def test_tightest_row_wins(tmp_path):
    first = tmp_path / "a.toml"
    second = tmp_path / "b.toml"
    first.write_text('[[spec]]\nname = "a"\nfigure = "lo.gap_min_ps"\nmin = 15\n')
    second.write_text('[[spec]]\nname = "b"\nfigure = "lo.gap_min_ps"\nmin = 16\n[[spec]]\nname = "c"\nfigure = "noise.nf_db"\nmax = 6\nstretch = true\n')
    assert crossings.limits([first, second]) == {"lo.gap_min_ps": (16, None)}
    assert crossings.limits([second, first]) == {"lo.gap_min_ps": (16, None)}


def test_a_missed_row_is_not_a_failed_run():
    output = "rx ff: gain_db=25.7\nrow power, missed on the schematic: 15.711 mW (at most 14) at ff_lowv_hot_low\n"
    assert crossings.outcome(1, output, [("ff_lowv_hot_low", {"gain_db": 25.7})]) == ""


def test_a_crash_or_a_point_without_figures_fails():
    assert crossings.outcome(1, "rx: ngspice failed on wanted.sp\n", [("tt", {"gain_db": 27.0})]) == "rx: ngspice failed on wanted.sp"
    assert crossings.outcome(0, "done\n", [("tt", {})]) == "done"
    assert crossings.outcome(0, "", []) == "signoff sim exit 0"
    missed = "row power, missed on the schematic: 15 mW\n"
    assert crossings.outcome(1, missed, [("tt", {})]) != ""


SWEEP_LINE = ("code {code} if_mhz {if_mhz:.1f} centre_mhz 2.512 error_pct +0.48 low_mhz 0.010 high_mhz 5.014"
              " bandwidth_mhz 5.004 peak_db 27.31")


def test_codes_from_a_sweep_log():
    text = "\n".join(SWEEP_LINE.format(code=code, if_mhz=0.5 * (5 + code)) for code in range(16))
    codes = crossings.codes_of(text + "\nif_error_pct = 3.1\n")
    assert sorted(codes) == list(range(16))
    assert codes[3] == (4.0, 2.512, 0.48, 0.01, 5.014, 5.004, 27.31)


def test_garbled_sweep_line_gives_no_code():
    good = SWEEP_LINE.format(code=1, if_mhz=3.0)
    assert crossings.codes_of(good.replace("centre_mhz 2.512", "centre_mhz fast")) == {}
    assert crossings.codes_of(good.replace(" peak_db 27.31", "")) == {}


def test_a_missing_code_or_sample_fails():
    full = {code: (0.0,) * 7 for code in range(16)}
    assert crossings.gaps("if_sweep", 0, "ss_cold_low", [("ss_cold_low", {"if_error_pct": 3.0}, full)]) == []
    short = dict(full)
    del short[15]
    assert crossings.gaps("if_sweep", 0, "ss_cold_low", [("ss_cold_low", {}, short)]) == [
        "15 of 16 codes printed at ss_cold_low"]
    points = [("ff_hot", {}, {}), ("ff_hot_sample_1", {}, {}), ("ff_hot_sample_3", {}, {})]
    assert crossings.gaps("amp_loop", 3, "ff_hot", points) == ["samples 2 of 3 not run at ff_hot"]
    assert crossings.gaps("amp_loop", 0, "ff_hot", points[:1]) == []


def test_code_table():
    codes = {code: (0.5 * (5 + code), 0.0, 1.5, 0.0, 0.0, 4.9, 0.0) for code in range(16)}
    lines = crossings.code_table([("ss, 1.71 V, -40 C, low passives", "ss_cold_low", 0,
                                   [("ss_cold_low", {}, codes)], "")])
    assert lines[2] == "| Code | IF (MHz) | ss_cold_low |"
    assert lines[4] == "| 0 | 2.5 | +1.50 / 4.900 |"
    assert len(lines) == 4 + 16 + 1


def test_samples_are_the_rows():
    import tomllib
    root = Path(__file__).resolve().parents[1]
    locked = tomllib.loads((root / "signoff/robin_quad.limits.toml").read_text())
    project = tomllib.loads((root / "signoff/robin_quad.toml").read_text())
    rows = {row["name"]: row for row in locked["spec"] + project["spec"]}
    assert crossings.RX_SAMPLES == rows["image_rejection_mismatch"]["samples"]
    assert crossings.AMP_SAMPLES == rows["amp_stability_mismatch"]["samples"]
    runs = dict((corner, samples) for (_, corner, _), samples in crossings.BENCHES["amp_loop"][1])
    assert runs["ff_hot"] == runs["ss_cold_low"] == 5 and runs["ss_hot_high"] == 0


def test_cases_stay_within_the_cores(monkeypatch):
    import threading
    import time
    lock = threading.Lock()
    busy, peak = [0], [0]

    def fake(bench, label, corner, params, samples, out_root):
        need = crossings.cores_of(bench, samples)
        with lock:
            busy[0] += need[0] * need[1]
            peak[0] = max(peak[0], busy[0])
        time.sleep(0.01)
        with lock:
            busy[0] -= need[0] * need[1]
        return bench, label, corner, samples, [], ""

    monkeypatch.setattr(crossings, "run_case", fake)
    jobs = [(bench, label, corner, params, samples) for bench, (_, runs) in crossings.BENCHES.items()
            for (label, corner, params), samples in runs]
    done = crossings.run_all(jobs, 6, 8, Path("unused"))
    assert len(done) == len(jobs) and 0 < peak[0] <= 8
    assert crossings.cores_of("rx", 3) == (2, 2)
    try:
        crossings.run_all(jobs, 3, 3, Path("unused"))
    except crossings.CrossingError as error:
        assert "more than 3" in str(error)
    else:
        raise AssertionError("a case wider than the cores was run")
