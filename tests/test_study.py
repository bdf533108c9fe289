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
    assert study.dip_misses(depth, duration, {"asserted": 1}) == []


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


def test_calls_cover_the_plan():
    calls = [call for part in study.PARTS.values() for call in part()]
    runs = {call.name: call.runs for call in calls}
    print(f"{len(calls)} calls, {sum(runs.values())} runs")
    assert sum(call.runs for call in calls if call.bench == "study_dip" and "trace" not in call.sweeps) == 5 * 10 * 5
    assert sum(call.runs for call in calls if call.bench == "study_ramp"
               and call.sweeps.get("rise") == ("10u",)) == 15
    assert sum(call.runs for call in calls if call.bench in ("study_fall", "study_sag")) == 60
    assert sum(call.samples for call in calls if call.bench == "ramp") == 80
    assert sum(call.runs for call in calls if call.bench == "rising_dip") == 10
