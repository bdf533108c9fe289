"""POR study: benches on stand-ins, judges and the reading of signoff sim"""

import re
import shutil
from pathlib import Path

import pytest

from aberset import ngspice
from aberset.por import study
from aberset.por.study import Call, Point, Spread, StudyError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
CLEAN = CASES / "por_standin.spice"
NO_RELEASE = CASES / "por_no_release.spice"

# The clean stand-in releases 20 us after the supply passes 2.5 V, and asserts 10 ns after it falls below
RELEASE = 2.5
DELAY = 20e-6
LAG = 10e-9


def standin(path, **values):
    text = path.read_text()
    for name, value in values.items():
        text, found = re.subn(rf"\b{name} = \S+", f"{name} = {value!r}", text)
        assert found == 1, name
    return text


def deck(bench, cells, vdd, **parameters):
    """A study bench at one supply with its parameters set and the stand-in appended."""
    text = (BENCHES / f"{bench}.sp").read_text().replace("{vdd}", repr(vdd))
    for name, value in parameters.items():
        text, found = re.subn(rf"(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", text, flags=re.MULTILINE)
        assert found == 1, name
    # Define vdd as signoff does, for the expressions that use it by name
    lines = text.splitlines()
    end = lines.index(".end")
    return "\n".join(lines[:1] + [f".param vdd={vdd!r}"] + lines[1:end] + [cells] + lines[end:]) + "\n"


def simulate(tmp_path, bench, cells, vdd=3.3, label="clean", **parameters):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    output = ngspice.run(deck(bench, cells, vdd, **parameters), tmp_path, bench)
    figures = ngspice.figures(output)
    print(f"{bench} at {vdd} V on {label} {parameters}: "
          + ", ".join(f"{name} {value:.6g}" for name, value in figures.items()), flush=True)
    return figures


# Benches against hand values

def test_ramp_of_1_ms_gives_the_trip_of_the_ramp_bench(tmp_path):
    # 2.5 V plus 3.3 V/ms for 20 us is 2.566 V, which the sign-off ramp bench reads from the same stand-in
    study_figures = simulate(tmp_path / "study", "study_ramp", standin(CLEAN), rise="1e-3")
    ramp_text = (BENCHES / "ramp.sp").read_text().replace("{vdd}", "3.3").splitlines()
    end = ramp_text.index(".end")
    output = ngspice.run("\n".join(ramp_text[:end] + [standin(CLEAN)] + ramp_text[end:]) + "\n",
                         tmp_path / "ramp", "ramp")
    ramp_figures = ngspice.figures(output)
    print(f"study 1 ms trip {study_figures['trip_rise']:.5f} V, ramp bench {ramp_figures['trip_rise']:.5f} V")
    assert study_figures["trip_rise"] == pytest.approx(RELEASE + 3.3e3 * DELAY, abs=1e-3)
    assert study_figures["trip_rise"] == pytest.approx(ramp_figures["trip_rise"], abs=2e-3)
    assert study_figures["held"] == 1 and study_figures["released"] == 1
    assert study_figures["release_delay"] == pytest.approx(-(3.3 - 2.566) / 3.3e3, abs=0.5e-6)


def test_ramp_of_10_us_releases_after_its_end(tmp_path):
    # The supply passes 2.5 V at 7.58 us, so por_n rises at 27.58 us, 17.58 us after the ramp
    figures = simulate(tmp_path, "study_ramp", standin(CLEAN), rise="10e-6")
    assert figures["trip_rise"] == 0
    assert figures["held"] == 1 and figures["released"] == 1
    assert figures["release_delay"] == pytest.approx(2.5 / 3.3 * 10e-6 + DELAY - 10e-6, abs=0.3e-6)
    assert study.ramp_misses(figures) == []


@pytest.mark.parametrize("trip, missed", [(2.295, True), (2.305, False)])
def test_ramp_release_just_past_2p3_volts(tmp_path, trip, missed):
    # A 10 ms ramp rises 6.6 mV in 20 us, so the trip sits 6.6 mV over the release level
    release = trip - 3.3 / 10e-3 * DELAY
    figures = simulate(tmp_path, "study_ramp", standin(CLEAN, standin_release=release), rise="10e-3",
                       label=f"release at {release:.4f} V")
    assert figures["trip_rise"] == pytest.approx(trip, abs=1e-3)
    assert figures["held"] == (0 if missed else 1)
    assert bool(study.ramp_misses(figures)) == missed


def test_ramp_that_never_releases_is_a_miss(tmp_path):
    figures = simulate(tmp_path, "study_ramp", standin(CLEAN, standin_release=3.5), rise="1e-3",
                       label="release above the supply")
    assert figures["released"] == 0
    assert any("never releases" in miss for miss in study.ramp_misses(figures))


def test_dip_asserts_and_releases_after_the_recovery(tmp_path):
    # The recovery from 1.0 V passes 2.5 V 0.652 us into its 1 us edge, and por_n rises 20 us later
    figures = simulate(tmp_path, "study_dip", standin(CLEAN), depth="1.0", duration="20e-6")
    assert figures["asserted"] == 1 and figures["released"] == 1
    assert figures["reset_width"] == pytest.approx((2.5 - 1.0) / (3.3 - 1.0) * 1e-6 + DELAY - 1e-6, abs=0.3e-6)
    assert study.dip_misses(1.0, 20e-6, figures) == []


def test_dip_above_the_release_level_is_not_asserted(tmp_path):
    figures = simulate(tmp_path, "study_dip", standin(CLEAN), depth="2.6", duration="20e-6")
    assert figures["asserted"] == 0
    assert study.dip_misses(2.6, 20e-6, figures) == []


def test_dip_not_asserted_when_deep_and_long_is_a_miss(tmp_path):
    # The stand-in with its release at 0.9 V sees no dip to 1.0 V
    figures = simulate(tmp_path, "study_dip", standin(CLEAN, standin_release=0.9), depth="1.0", duration="5e-6",
                       label="release at 0.9 V")
    assert figures["asserted"] == 0
    assert study.dip_misses(1.0, 5e-6, figures)


def test_dip_that_never_releases(tmp_path):
    figures = simulate(tmp_path, "study_dip", standin(NO_RELEASE), depth="1.0", duration="20e-6",
                       label="no release")
    assert figures["asserted"] == 1 and figures["released"] == 0


@pytest.mark.parametrize("level, release, held", [(2.25, 2.26, True), (2.25, 2.24, False), (2.0, 2.01, True),
                                                  (2.0, 1.99, False)])
def test_rising_dip_just_past_the_release_level(tmp_path, level, release, held):
    # The stand-in never releases below its release level, so only a level above it releases
    figures = simulate(tmp_path, "rising_dip", standin(CLEAN, standin_release=release), level=str(level),
                       label=f"release at {release} V")
    assert figures["held"] == int(held)
    assert bool(study.rising_dip_misses(level, figures)) != held


def test_rising_dip_fast_set_is_a_miss(tmp_path):
    # The stand-in whose release timer starts on a fast rise sets on the recovery from the dip
    figures = simulate(tmp_path, "rising_dip", (CASES / "por_fast_set.spice").read_text(), level="2.25",
                       label="fast set")
    assert figures["held"] == 0
    assert study.rising_dip_misses(2.25, figures) == ["reset released at 2.25 V after a dip to 1.0 V during power-up"]


@pytest.mark.parametrize("rate", [1000, 100])
def test_fall_asserts_at_the_release_level(tmp_path, rate):
    figures = simulate(tmp_path, "study_fall", standin(CLEAN), rate=str(rate))
    assert figures["released_before"] == 1 and figures["asserted"] == 1
    assert figures["assert_vdd"] == pytest.approx(RELEASE - rate * LAG, abs=5e-3)
    assert study.settled_misses(figures) == []


def test_fall_below_0p8_volts_is_no_reset(tmp_path):
    figures = simulate(tmp_path, "study_fall", standin(CLEAN, standin_release=0.6), rate="1000",
                       label="release at 0.6 V")
    assert figures["asserted"] == 0
    assert figures["assert_vdd"] == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("bottom, asserted", [(2.0, 1), (2.6, 0)])
def test_sag_asserts_below_the_release_level(tmp_path, bottom, asserted):
    figures = simulate(tmp_path, "study_sag", standin(CLEAN), bottom=str(bottom))
    assert figures["released_before"] == 1 and figures["released_after"] == 1
    assert figures["asserted"] == asserted
    if asserted:
        assert figures["assert_vdd"] == pytest.approx(RELEASE, abs=5e-3)


# Judges

@pytest.mark.parametrize("depth, duration, missed", [(1.2, 5e-6, True), (1.21, 5e-6, False), (1.2, 4.9e-6, False),
                                                     (0.0, 1e-3, True)])
def test_dip_judge_just_past_its_limits(depth, duration, missed):
    assert bool(study.dip_misses(depth, duration, {"asserted": 0})) == missed
    assert study.dip_misses(depth, duration, {"asserted": 1, "released": 1, "reset_width": 20e-6}) == []


@pytest.mark.parametrize("width, missed", [(9.99e-6, True), (10.01e-6, False), (28e-9, True), (-1e-3, True)])
def test_dip_reset_width_just_past_10_us(width, missed):
    misses = study.dip_misses(2.2, 1e-3, {"asserted": 1, "released": 1, "reset_width": width})
    print(width, misses)
    assert bool(misses) == missed
    # A dip that was not asserted has no reset to judge
    assert study.dip_misses(2.2, 1e-3, {"asserted": 0, "released": 1, "reset_width": width}) == []


def test_dip_asserted_and_never_released_is_a_miss():
    misses = study.dip_misses(1.0, 20e-6, {"asserted": 1, "released": 0, "reset_width": 30e-6})
    assert misses == ["reset is not released after a dip to 1 V for 20 us"]


@pytest.mark.parametrize("release, missed", [(2.299, True), (2.301, False)])
def test_repower_judge_just_past_2p3_volts(release, missed):
    assert bool(study.repower_misses({"held": 1, "released": 1, "release_vdd": release})) == missed


def test_repower_judge_names_each_miss():
    assert study.repower_misses({"held": 0, "released": 1, "release_vdd": 3.0}) == [
        "por_n rose above 0.3 V before the supply was back at 2.3 V"]
    assert study.repower_misses({"held": 1, "released": 0, "release_vdd": 3.0}) == ["never releases"]
    assert len(study.repower_misses({"held": 0, "released": 1, "release_vdd": 1.38})) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_asserted_depth_in_both_orders(order):
    # 1.6 V misses at 1 us only, so every length asserts down from 1.4 V, not from 1.8 V
    rows = [{"depth": 1.4, "asserted": 1}, {"depth": 1.6, "asserted": 0}, {"depth": 1.6, "asserted": 1},
            {"depth": 1.8, "asserted": 1}, {"depth": 0.0, "asserted": 1}]
    assert study.asserted_depth(rows[::order]) == "1.4 V"
    assert study.asserted_depth([{"depth": 0.0, "asserted": 0}]) == "no depth"


def test_ramp_judge_just_past_2p3_volts():
    clean = {"held": 1, "released": 1, "trip_rise": 2.301}
    assert study.ramp_misses(clean) == []
    assert study.ramp_misses({**clean, "trip_rise": 2.299})
    assert study.ramp_misses({**clean, "held": 0})


@pytest.mark.parametrize("mean, sigma, low, high", [(2.55, 0.0666, True, True), (2.55, 0.0667, False, False),
                                                     (2.4, 0.0166, True, True), (2.4, 0.0167, False, True),
                                                     (2.7, 0.0166, True, True), (2.7, 0.0167, True, False)])
def test_margin_judge_just_past_50_mV(mean, sigma, low, high):
    margins = study.margins(mean, sigma)
    print(mean, sigma, margins)
    misses = " ".join(study.margin_misses(mean, sigma))
    assert ("2.3 V" not in misses) == low
    assert ("2.8 V" not in misses) == high


def test_margins_by_hand():
    # 2.5 V less 3 x 20 mV is 140 mV over 2.3 V; plus 3 x 20 mV, 240 mV under 2.8 V
    assert study.margins(2.5, 0.02) == pytest.approx((0.14, 0.24))


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    rows = [{"trip_rise": 2.6, "corner": "tt"}, {"trip_rise": 2.4, "corner": "fs"}, {"trip_rise": 2.7, "corner": "sf"}]
    least, greatest = study.extremes(rows[::order], "trip_rise")
    assert least["corner"] == "fs" and greatest["corner"] == "sf"


def test_extremes_skip_empty_figures():
    assert study.extremes([{"trip_rise": ""}], "trip_rise") is None


# Reading signoff sim

def test_parse_points_and_spreads():
    text = ("study_ramp tt rise=1m temp=27: held=1, released=1, trip_rise=2.571, release_delay=-0.00022\n"
            "row trip_rise: met\n"
            "ramp sf temp=0 mismatch: trip_rise=2.61..2.75(sigma 0.0254), i_peak=3u..4u(sigma 1e-7)\n")
    points, spreads = study.parse(text, {"study_ramp", "ramp"})
    assert points[0].parameters == {"rise": 1e-3, "temp": 27.0}
    assert points[0].figures["trip_rise"] == 2.571
    assert (spreads[0].least, spreads[0].greatest, spreads[0].sigma) == (2.61, 2.75, 0.0254)


@pytest.mark.parametrize("text", ["study_ramp tt rise=1m temp=27 held=1\n",
                                  "study_ramp tt rise=1m temp=27: held=one\n",
                                  "study_ramp tt rise=1m temp=27: ngspice failed: timestep too small\n",
                                  "other tt temp=27: held=1\n",
                                  "ramp sf temp=0 mismatch: i_peak=3u..4u(sigma 1e-7)\n"])
def test_parse_fails_on_garbled_lines(text):
    with pytest.raises(StudyError):
        study.parse(text, {"study_ramp", "ramp"})


def test_check_fails_on_a_missing_point_or_figure():
    call = Call("ramp", "study_ramp", "tt", (0, 27), {"rise": ("1m",)}, name="ramp_1m_tt")
    full = {"held": 1, "released": 1, "trip_rise": 2.5, "release_delay": 0}
    points = [Point("study_ramp", "tt", {"rise": 1e-3, "temp": 0.0}, dict(full)),
              Point("study_ramp", "tt", {"rise": 1e-3, "temp": 27.0}, dict(full))]
    assert len(study.check(call, points, [])) == 2
    with pytest.raises(StudyError, match="printed 0 lines"):
        study.check(call, points[:1], [])
    del points[1].figures["release_delay"]
    with pytest.raises(StudyError, match="release_delay missing"):
        study.check(call, points, [])


def test_reuse_takes_a_finished_call(tmp_path, monkeypatch):
    # With signoff off PATH, only the saved output can give the points
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    call = Call("ramp", "study_ramp", "tt", (0, 27), {"rise": ("1m",)}, name="ramp_1m_tt")
    folder = tmp_path / call.name
    folder.mkdir()
    (folder / "signoff.out").write_text(
        "study_ramp tt rise=1m temp=0: held=1, released=1, trip_rise=2.59, release_delay=-0.0002\n"
        "study_ramp tt rise=1m temp=27: held=1, released=1, trip_rise=2.57, release_delay=-0.0002\n")
    points = study.run_call(call, tmp_path, 1, reuse=True)
    assert [point.figures["trip_rise"] for point in points] == [2.59, 2.57]
    with pytest.raises(StudyError, match="not on PATH"):
        study.run_call(call, tmp_path, 1, reuse=False)


@pytest.mark.parametrize("text", ["", "study_ramp tt rise=1m temp=0: held=1, released=1, trip_rise=2.59\n",
                                  "study_ramp tt rise=1m temp=0: held=1, released=1, trip_rise=2.59, "
                                  "release_delay=-0.0002\n"])
def test_reuse_runs_a_call_whose_output_is_short(tmp_path, monkeypatch, text):
    # An empty file, a missing figure or a missing point means the call was cut off, so it runs again
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    call = Call("ramp", "study_ramp", "tt", (0, 27), {"rise": ("1m",)}, name="ramp_1m_tt")
    (tmp_path / call.name).mkdir()
    (tmp_path / call.name / "signoff.out").write_text(text)
    with pytest.raises(StudyError, match="not on PATH"):
        study.run_call(call, tmp_path, 1, reuse=True)


def test_finished_only_leaves_out_and_names_an_unfinished_call(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    monkeypatch.setattr(study, "UNFINISHED", [])
    call = Call("ramp", "study_ramp", "tt", (0,), {"rise": ("1m",)}, name="ramp_1m_tt")
    assert study.run_call(call, tmp_path, 1, finished_only=True) == []
    assert study.UNFINISHED == ["ramp_1m_tt"]
    (tmp_path / call.name).mkdir()
    (tmp_path / call.name / "signoff.out").write_text(
        "study_ramp tt rise=1m temp=0: held=1, released=1, trip_rise=2.59, release_delay=-0.0002\n")
    assert len(study.run_call(call, tmp_path, 1, finished_only=True)) == 1
    assert study.UNFINISHED == ["ramp_1m_tt"]
    rows = [{"part": "ramp", "corner": "tt", "temp": 0.0, "rise": 1e-3, "held": 1, "released": 1}]
    study.write_csv(rows, tmp_path / "study.csv", "commit 0000000")
    assert "# Left out, not finished: ramp_1m_tt" in (tmp_path / "study.csv").read_text()


def test_sample_trips_need_every_log(tmp_path):
    for sample in range(3):
        folder = tmp_path / f"sf_temp_0.0_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text(f"trip_rise = {2.6 + 0.01 * sample}\n")
    trips = study.sample_trips(tmp_path, "sf")
    assert trips == pytest.approx({0: 2.6, 1: 2.61, 2: 2.62})
    study.agree(list(trips.values()), Spread("ramp", "sf", {}, 2.6, 2.62, 0.01))
    with pytest.raises(StudyError):
        study.agree(list(trips.values()), Spread("ramp", "sf", {}, 2.6, 2.62, 0.02))
    (tmp_path / "sf_temp_0.0_sample_1" / "run.log").unlink()
    with pytest.raises(StudyError, match="missing"):
        study.sample_trips(tmp_path, "sf")


def test_sample_log_without_a_trip_fails(tmp_path):
    folder = tmp_path / "fs_temp_85.0_sample_0"
    folder.mkdir()
    (folder / "run.log").write_text("trip_rise = \n")
    with pytest.raises(StudyError):
        study.sample_trips(tmp_path, "fs")


def test_trace_fails_on_a_missing_or_garbled_file(tmp_path):
    point = Point("study_ramp", "tt", {"temp": 27.0}, {}, tmp_path)
    with pytest.raises(StudyError, match="missing"):
        study.trace(point)
    (tmp_path / "trace.txt").write_text("0 0 0 0\n1e-6 0.1 1e-6 nanx\n")
    with pytest.raises(StudyError):
        study.trace(point)
    (tmp_path / "trace.txt").write_text("0 0 0 0\n1e-6 0.1 1e-6 0.0\n")
    assert study.trace(point) == ([0.0, 1e-6], [0.0, 0.1], [0.0, 0.0])


def hold_row(bench, sample, **figures):
    return {"part": "hold_mismatch", "bench": bench, "corner": "tt", "temp": 0.0, "sample": sample, **figures}


@pytest.mark.parametrize("order", [1, -1])
def test_hold_summary_in_both_orders(order):
    rows = [hold_row("repower", 70001, held=1, released=1, release_vdd=3.01),
            hold_row("repower", 70002, held=1, released=1, release_vdd=2.95),
            hold_row("repower", 70003, held=0, released=1, release_vdd=3.08),
            hold_row("rising_dip", 70001, held=1, held_max=0.0117, level=2.25),
            hold_row("rising_dip", 70002, held=1, held_max=0.0108, level=2.25)]
    lines = [line for line in study.summary(rows[::order]) if line.startswith("hold")]
    assert lines == ["hold repower tt 0 C: held at 2 of 3 samples, released at 3, release vdd 2.950 V (sample 70002) "
                     "to 3.080 V (sample 70003)",
                     "hold rising_dip tt 0 C: held at 2 of 2 samples, por_n at most 11.70 mV (sample 70001)"]


@pytest.mark.parametrize("order", [1, -1])
def test_dip_summary_splits_the_widths_in_both_orders(order):
    def dip(depth, duration, width, asserted=1):
        return {"part": "dip", "corner": "tt", "temp": 27.0, "depth": depth, "duration": duration,
                "asserted": asserted, "released": 1, "reset_width": width}

    rows = [dip(0.0, 1e-3, 20.4e-6), dip(1.0, 1e-6, 20.2e-6), dip(1.8, 1e-3, 12.0e-6), dip(1.4, 5e-6, 19.0e-6),
            dip(2.2, 1e-3, -1e-3, asserted=0)]
    line = next(line for line in study.summary(rows[::order]) if line.startswith("dip"))
    print(line)
    assert "asserted at every length down from 1.8 V; not asserted at 2.2 V/1000 us" in line
    assert "dips to 1.0 V or below 20.20 us (1 V/1 us) to 20.40 us (0 V/1000 us)" in line
    assert "dips above 1.0 V 12.00 us (1.8 V/1000 us) to 19.00 us (1.4 V/5 us)" in line


REPOWER_OUT = ("repower tt low=0.8 recovery=0.0001 temp=0.0 mismatch: t_release=0.0004881..0.00049244"
               "(sigma 3.07e-06), release_vdd=2.9775..3.086(sigma 0.0627), held=1, "
               "held_max=0.00013913..0.00014411(sigma 3.52e-06), released=1\n"
               "Not a sign-off. Extracted netlists; runs in /tmp/spec\n")


def repower_logs(folder, values=((70001, 2.97748), (70002, 3.08604)), printed=2):
    for sample, release in values:
        run = folder / f"tt_low_0.8_recovery_0.0001_temp_0.0_sample_{sample}"
        run.mkdir(parents=True)
        lines = [f"t_release           =  4.9e-04", f"release_vdd         =  {release:e}", "held = 1.0000000000e+00",
                 "held_max = 1.4e-04", "released = 1.0000000000e+00", f"release_vdd = {release:.10e}"]
        (run / "run.log").write_text("\n".join(lines[:printed + 4]) + "\n")


def test_parse_takes_a_shared_figure_and_the_bench_main_figure():
    points, spreads = study.parse(REPOWER_OUT, {"repower"})
    assert points == []
    assert (spreads[0].least, spreads[0].greatest, spreads[0].sigma) == (2.9775, 3.086, 0.0627)
    assert spreads[0].figures["held"] == (1.0, 1.0, 0.0)
    assert spreads[0].parameters == {"low": 0.8, "recovery": 1e-4, "temp": 0.0}


@pytest.mark.parametrize("text", ["repower tt temp=0 mismatch: held=1, released=1\n",
                                  "repower tt temp=0 mismatch: release_vdd=2.9..3.0(sigma 0.1), held=yes\n",
                                  "repower tt temp=0 mismatch: release_vdd=2.9..3.0 sigma 0.1\n"])
def test_parse_fails_on_garbled_hold_lines(text):
    with pytest.raises(StudyError):
        study.parse(text, {"repower"})


def test_check_takes_a_call_without_its_nominal_run_from_the_spread():
    call = study.hold_calls()[0]
    points, spreads = study.parse(REPOWER_OUT, {"repower"})
    ordered = study.check(call, points, spreads)
    assert [(point.bench, point.corner, point.parameters) for point in ordered] == [
        ("repower", "tt", {"temp": 0.0, "low": 0.8, "recovery": 1e-4})]
    with pytest.raises(StudyError, match="printed 0 mismatch lines"):
        study.check(call, points, [])
    with pytest.raises(StudyError, match="printed 2 mismatch lines"):
        study.check(call, points, spreads * 2)


def test_hold_samples_count_a_figure_printed_twice(tmp_path):
    # signoff's spread takes both printings of release_vdd, so its sigma is the spread over four values
    repower_logs(tmp_path)
    samples = study.sample_figures(tmp_path, "tt", study.SAMPLE_FIGURES["repower"])
    assert samples[70002]["release_vdd"] == pytest.approx([3.08604, 3.08604])
    spread = study.parse(REPOWER_OUT, {"repower"})[1][0]
    study.agree_all(samples, spread)
    once = {sample: {**figures, "release_vdd": figures["release_vdd"][:1]} for sample, figures in samples.items()}
    with pytest.raises(StudyError, match="release_vdd"):
        study.agree_all(once, spread)


def test_hold_sample_with_two_unequal_printings_fails(tmp_path):
    repower_logs(tmp_path)
    log = tmp_path / "tt_low_0.8_recovery_0.0001_temp_0.0_sample_70001" / "run.log"
    log.write_text(log.read_text().replace("release_vdd = 2.9774800000e+00", "release_vdd = 2.9790000000e+00"))
    with pytest.raises(StudyError, match="prints release_vdd as"):
        study.sample_figures(tmp_path, "tt", study.SAMPLE_FIGURES["repower"])


@pytest.mark.parametrize("garble", ["held = \nheld_max = 1.4e-04", "held = one"])
def test_hold_sample_with_a_missing_or_garbled_figure_fails(tmp_path, garble):
    repower_logs(tmp_path)
    log = tmp_path / "tt_low_0.8_recovery_0.0001_temp_0.0_sample_70002" / "run.log"
    log.write_text(log.read_text().replace("held = 1.0000000000e+00\nheld_max = 1.4e-04", garble))
    with pytest.raises(StudyError):
        study.sample_figures(tmp_path, "tt", study.SAMPLE_FIGURES["repower"])


def test_sample_trips_refuse_a_trip_printed_twice(tmp_path):
    folder = tmp_path / "sf_temp_0.0_sample_70001"
    folder.mkdir()
    (folder / "run.log").write_text("trip_rise = 2.6\ntrip_rise = 2.6\n")
    with pytest.raises(StudyError, match="2 times"):
        study.sample_trips(tmp_path, "sf")


def test_hold_rows_judge_each_sample(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    call = study.hold_calls()[0]
    folder = tmp_path / call.name
    repower_logs(folder / "spec" / "repower", values=((70001, 2.97748), (70002, 3.08604)))
    (folder / "signoff.out").write_text(REPOWER_OUT)
    with pytest.raises(StudyError, match="holds 2 samples at tt, not 10"):
        study.run_call(call, tmp_path, 1, reuse=True)
    call.samples = 2
    points = study.run_call(call, tmp_path, 1, reuse=True)
    rows = study.rows_of(points, tmp_path)
    assert [(row["sample"], row["release_vdd"], row["miss"]) for row in rows] == [(70001, 2.97748, ""),
                                                                                (70002, 3.08604, "")]
    assert rows[0]["part"] == "hold_mismatch" and rows[0]["low"] == 0.8 and rows[0]["recovery"] == 1e-4


def test_parts_write_a_csv_of_their_own(tmp_path, monkeypatch):
    # Nothing has finished in an empty folder, so the run leaves every call out and names it
    monkeypatch.setattr(study, "UNFINISHED", [])
    monkeypatch.setattr(study, "describe_tree", lambda: "commit 0000000")
    doc = tmp_path / "doc"
    assert study.main(["--parts", "rising_dip", "hold_mismatch", "--finished-only", "--out", str(tmp_path / "out"),
                       "--doc", str(doc)]) == 0
    assert [path.name for path in doc.iterdir()] == ["rising_dip-hold_mismatch.csv"]
    lines = (doc / "rising_dip-hold_mismatch.csv").read_text().splitlines()
    assert lines[0] == ("# Generated by python -m aberset.por.study --parts rising_dip hold_mismatch on the "
                        "commit 0000000, extracted layout; units V, s, V/s and C")
    # The calls run side by side, so they are named in the order that they were left out
    left_out = set(lines[1].removeprefix("# Left out, not finished: ").split(", "))
    assert left_out == {call.name for call in study.rising_dip_calls() + study.hold_calls()}


def test_unknown_part_is_refused():
    with pytest.raises(SystemExit):
        study.main(["--parts", "nopart", "--finished-only"])


def test_tree_names_its_changed_files(monkeypatch):
    answers = {"rev-parse": "8a68e3e0000000000000000000000000000000000\n",
               "status": " M aberset/por/study.py\n M signoff/por.toml\n"}

    def run(words, **options):
        return study.subprocess.CompletedProcess(words, 0, answers[words[1]], "")

    monkeypatch.setattr(study.subprocess, "run", run)
    assert study.describe_tree() == "uncommitted tree on top of 8a68e3e (changed: aberset/por/study.py, signoff/por.toml)"
    answers["status"] = ""
    assert study.describe_tree() == "commit 8a68e3e"


def test_calls_cover_the_plan():
    calls = [call for part in study.PARTS.values() for call in part()]
    runs = {call.name: call.runs for call in calls}
    print(f"{len(calls)} calls, {sum(runs.values())} runs")
    assert sum(call.runs for call in calls if call.bench == "study_dip" and "trace" not in call.sweeps) == 5 * 10 * 5
    assert sum(call.runs for call in calls if call.bench == "study_ramp"
               and call.sweeps.get("rise") == ("10u",)) == 15
    assert sum(call.runs for call in calls if call.bench in ("study_fall", "study_sag")) == 60
    assert sum(call.samples for call in calls if call.bench == "ramp") == 80
    assert sum(call.runs for call in calls if call.part == "rising_dip") == 10
    assert sum(call.runs for call in calls if call.part == "hold_mismatch") == 40
    assert {(call.bench, call.corner, call.temps) for call in calls if call.part == "hold_mismatch"} == {
        (bench, corner, (0,)) for bench in ("repower", "rising_dip") for corner in ("tt", "ff")}
