"""Bench figures from read records."""

import math
import sys
from pathlib import Path

import pytest

from vencol import post
from vencol.measure import MeasureError
from vencol.reads import Follower, describe, follow, main, parse_log

CASES = Path(__file__).parent / "cases"


def write_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def record(index, code, dg, out, dgb=0.0, twake=20, tint=40):
    return (f"read: index {index} code {code} dg {dg} dgb {dgb} twake {twake}"
            f" tint {tint} out {out}")


def search_lines():
    return [record(0, 0, 0, 0.0452), record(1, -16, 0, -0.3165), record(2, -2, 0, 0.0),
            record(3, -1, 0, 0.0226), "trim: code -2 out 0.0"]


def test_column_ideal_pair_gives_zero_error():
    figures = post.column_figures(CASES / "column_ideal.log", 27.0)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["zero_mv"] == pytest.approx(1.0)


def test_column_low_gain_and_swapped_rows(tmp_path):
    delta = 0.1 / (1.6e6 * 0.3 / 20e3)
    low = search_lines() + [record(4, -2, 0, 0.0), record(5, -2, delta, 0.09),
                            record(6, -2, -delta, -0.09)]
    assert post.column_figures(write_log(tmp_path, low), 27.0)["gain_error_pct"] == pytest.approx(-10.0, abs=0.1)
    swapped = search_lines() + [record(4, -2, 0, 0.0), record(5, -2, delta, -0.1),
                                record(6, -2, -delta, 0.1)]
    assert post.column_figures(write_log(tmp_path, swapped), 27.0)["gain_error_pct"] == pytest.approx(-200.0, abs=0.1)


def test_column_input_follows_corner_temperature(tmp_path):
    # at 85 C the bolometer is 6.27 kOhm, so the same dg carries 3.19 times the current
    delta = 0.1 / (1.6e6 * 0.3 / 20e3)
    lines = search_lines() + [record(4, -2, 0, 0.0), record(5, -2, delta, 0.1),
                              record(6, -2, -delta, -0.1)]
    figures = post.column_figures(write_log(tmp_path, lines), 85.0)
    assert figures["gain_error_pct"] == pytest.approx(100 * (1 / 3.19 - 1), abs=0.5)


def test_column_fails_on_garbled_or_missing_reads(tmp_path):
    with pytest.raises(MeasureError):
        post.column_figures(CASES / "column_garbled.log", 27.0)
    with pytest.raises(MeasureError):
        post.column_figures(CASES / "column_gap.log", 27.0)
    with pytest.raises(MeasureError):
        post.column_figures(tmp_path / "absent.log", 27.0)
    with pytest.raises(MeasureError):
        post.column_figures(write_log(tmp_path, search_lines()), 27.0)


def test_ramp_inl_from_records(tmp_path):
    lines = search_lines()
    for step in range(21):
        x = step - 10
        dg = x * 1e-4
        current = 0.3 * dg / 20e3
        lines.append(record(4 + step, -2, dg, 1.4e6 * current + 2e-6 * x * x))
    figures = post.ramp_figures(write_log(tmp_path, lines), 27.0)
    # the bow's residual: 2e-6 x (100 - 36.67) over 0.15 V
    assert figures["inl_pct"] == pytest.approx(100 * 2e-6 * (100 - 36.667) / 0.15, rel=0.02)


def test_substrate_known_rejection(tmp_path):
    lines = search_lines() + [record(4, -2, 0, 0.0), record(5, -2, 0.002, 0.00048, dgb=0.002),
                              record(6, -2, 0.002, 0.048)]
    assert post.substrate_figures(write_log(tmp_path, lines), 27.0)["rejection_db"] == pytest.approx(40.0)
    reordered = search_lines() + [record(4, -2, 0, 0.0), record(5, -2, 0.002, 0.048),
                                  record(6, -2, 0.002, 0.00048, dgb=0.002)]
    with pytest.raises(MeasureError):
        post.substrate_figures(write_log(tmp_path, reordered), 27.0)


def test_substrate_fails_on_clipped_or_unmoved_reads(tmp_path):
    # two clipped reads at one level give a zero common change, which says nothing
    clipped = search_lines() + [record(4, -2, 0, 0.16), record(5, -2, 0.002, 0.16, dgb=0.002),
                                record(6, -2, 0.002, 0.2)]
    with pytest.raises(MeasureError):
        post.substrate_figures(write_log(tmp_path, clipped), 27.0)
    unmoved = search_lines() + [record(4, -2, 0, 0.001), record(5, -2, 0.002, 0.001, dgb=0.002),
                                record(6, -2, 0.002, 0.049)]
    with pytest.raises(MeasureError):
        post.substrate_figures(write_log(tmp_path, unmoved), 27.0)


def test_substrate_takes_a_pixel_read_past_full_scale(tmp_path):
    # at 85 C the pixel alone at +0.2 % reads past 0.15 V, and still counts
    lines = search_lines() + [record(4, -2, 0, 0.0117), record(5, -2, 0.002, 0.01175, dgb=0.002),
                              record(6, -2, 0.002, 0.153)]
    figures = post.substrate_figures(write_log(tmp_path, lines), 85.0)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(0.1413 / 0.00005), rel=1e-6)


def test_column_repeat_read(tmp_path):
    delta = 0.1 / (1.6e6 * 0.3 / 20e3)
    lines = search_lines() + [record(4, -2, 0, 0.0004), record(5, -2, delta, 0.1),
                              record(6, -2, -delta, -0.1)]
    assert post.column_figures(write_log(tmp_path, lines), 27.0)["repeat_mv"] == pytest.approx(0.4)


def test_trim_figures(tmp_path):
    figures = post.trim_figures(write_log(tmp_path, search_lines()), 27.0)
    assert figures["offset_mv"] == pytest.approx(0.0)
    assert figures["code"] == -2
    # 45.2 mV at code 0 over 1.6 mV per nA and 1e-4 S is 0.28 mV at col
    assert figures["vos_input_mv"] == pytest.approx(0.2825, rel=0.01)


def wake_lines(settle_index):
    lines = search_lines()
    index = 5
    for code in (-63, 0, 63):
        lines.append(record(index, code, 0, 0.3, twake=40))
        index += 1
        for step, twake in enumerate(range(5, 31, 2)):
            error = 0.004 if step < settle_index else 0.0002
            lines.append(record(index, code, 0, 0.05 + error, twake=twake))
            index += 1
        lines.append(record(index, code, 0, 0.05, twake=post.SETTLED_WAKE))
        index += 1
    return lines


def renumber(lines):
    result, index = [], 0
    for line in lines:
        if line.startswith("read:"):
            words = line.split()
            words[2] = str(index)
            line = " ".join(words)
            index += 1
        result.append(line)
    return result


def test_wake_settles_where_the_sweep_enters_the_band(tmp_path):
    figures = post.wake_figures(write_log(tmp_path, renumber(wake_lines(4))), 27.0)
    # wakes 5, 7, 9, 11 are out; 13 cycles is 1.3 us
    assert figures["settle_us"] == pytest.approx(1.3)


def test_wake_fails_when_never_settled_or_the_reference_clips(tmp_path):
    with pytest.raises(MeasureError):
        post.wake_figures(write_log(tmp_path, renumber(wake_lines(20))), 27.0)
    lines = renumber(wake_lines(0))
    reference = max(i for i, line in enumerate(lines) if f"twake {post.SETTLED_WAKE}" in line)
    lines[reference] = lines[reference].replace("out 0.05", "out 0.2")
    with pytest.raises(MeasureError):
        post.wake_figures(write_log(tmp_path, lines), 27.0)


def test_wake_allows_an_early_read_outside_full_scale(tmp_path):
    lines = renumber(wake_lines(4))
    first_sweep = next(i for i, line in enumerate(lines) if "twake 5 " in line)
    lines[first_sweep] = lines[first_sweep].replace("out 0.054", "out 0.18")
    assert "out 0.18" in lines[first_sweep]
    assert post.wake_figures(write_log(tmp_path, lines), 27.0)["settle_us"] == pytest.approx(1.3)


def test_parse_rejects_a_garbled_trim_line():
    with pytest.raises(MeasureError):
        parse_log("trim: code x out 1\n")
    records, trim = parse_log("trim: code 3 out 0.001\n")
    assert records == [] and trim["code"] == 3


def test_wake_takes_the_settled_read_of_the_swept_pixel_step(tmp_path):
    # a first settled read at another pixel step missed the target and is not the reference
    lines = search_lines()
    for code in (-63, 0, 63):
        lines.append(record(0, code, 0.001, 0.12, twake=post.SETTLED_WAKE))
        lines.append(record(0, code, 0.002, 0.05, twake=post.SETTLED_WAKE))
        for step, twake in enumerate((5, 8, 10, 12, 15, 20, 30)):
            lines.append(record(0, code, 0.002, 0.05 + (0.004 if step < 2 else 0.0002), twake=twake))
    figures = post.wake_figures(write_log(tmp_path, renumber(lines)), 27.0)
    # wakes 5 and 8 are out; 10 cycles is 1.0 us
    assert figures["settle_us"] == pytest.approx(1.0)
    settled = f"twake {post.SETTLED_WAKE}"
    missing = [line for line in renumber(lines) if not ("dg 0.002" in line and settled in line)]
    with pytest.raises(MeasureError):
        post.wake_figures(write_log(tmp_path, renumber(missing)), 27.0)


def test_wake_ignores_the_walk_at_other_pixel_steps(tmp_path):
    # the walk reads at the sweep's longest wake; its first step missed the target
    lines = search_lines()
    for code in (-63, 0, 63):
        lines.append(record(0, code, 0.001, 0.2, twake=30))
        lines.append(record(0, code, 0.002, 0.0502, twake=30))
        lines.append(record(0, code, 0.002, 0.05, twake=post.SETTLED_WAKE))
        for step, twake in enumerate((5, 8, 10, 12, 15, 20)):
            lines.append(record(0, code, 0.002, 0.05 + (0.004 if step < 3 else 0.0002), twake=twake))
    figures = post.wake_figures(write_log(tmp_path, renumber(lines)), 27.0)
    # wakes 5, 8 and 10 are out; 12 cycles is 1.2 us
    assert figures["settle_us"] == pytest.approx(1.2)
    without_reference = [line for line in renumber(lines)
                         if not ("code 63 " in line and f"twake {post.SETTLED_WAKE}" in line)]
    with pytest.raises(MeasureError):
        post.wake_figures(write_log(tmp_path, renumber(without_reference)), 27.0)


def range_text(drop=None, add=None):
    lines = (CASES / "trim_range_record.log").read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines + ([add] if add else [])) + "\n"


def test_trim_range_reads_a_trimmed_and_a_refused_search():
    searches = post.trim_range_record(range_text())
    assert len(searches) == 12
    trimmed = searches[0]
    assert (trimmed["corner"], trimmed["bench"], trimmed["result"]) == ("ss_cold", "trim_inside_low", "trimmed")
    assert (trimmed["code"], trimmed["out_mv"], trimmed["blind_pct"]) == (60, 3.1, 14.37)
    refused = searches[2]
    assert (refused["result"], refused["code"], refused["blind_pct"]) == ("refused", 63, 15.74)
    assert refused["out_mv"] == pytest.approx(-69.0)
    assert searches[3]["code"] == -63 and searches[3]["out_mv"] == pytest.approx(295.0)


def test_trim_range_table_puts_each_sign_in_its_column():
    table = post.trim_range_table(post.trim_range_record(range_text()))
    assert len(table) == 2 + 6
    assert table[2] == "| -20 C | ss_cold | 14.37 | code +60, +3.1 mV | code -60, -2.4 mV |"
    assert table[5] == ("| 27 C | tt | 6.62 | refused, code +63 reads -69 mV"
                        " | refused, code -63 reads +295 mV |")


def test_trim_range_refuses_swapped_signs():
    text = range_text().replace("blind_pct=5.95", "blind_pct=+").replace(
        "blind_pct=-5.95", "blind_pct=5.95").replace("blind_pct=+", "blind_pct=-5.95")
    with pytest.raises(MeasureError, match="above and one below"):
        post.trim_range_table(post.trim_range_record(text))


def test_trim_range_fails_on_a_missing_repeated_or_broken_search():
    with pytest.raises(MeasureError, match="no result for trim_inside_high at tt"):
        post.trim_range_record(range_text(drop="trim_inside_high tt:"))
    with pytest.raises(MeasureError, match="twice"):
        post.trim_range_record(range_text(add="trim_inside_high tt: code=-59, out_mv=-2.4, reads=5, blind_pct=-5.95"))
    # a search that failed before it reached full code could not run
    crashed = ("trim_outside_low tt: the command of bench trim_outside_low exited with 1:"
               " trim_outside_low: read 3 failed; see read003/read.log")
    with pytest.raises(MeasureError, match="without reaching the DAC's range"):
        post.trim_range_record(range_text(drop="trim_outside_low tt:", add=crashed))
    with pytest.raises(MeasureError, match="not a number"):
        post.trim_range_record(range_text().replace("code=59,", "code=five,"))
    with pytest.raises(MeasureError, match="not a finite number"):
        post.trim_range_record(range_text().replace("code=59,", "code=nan,"))
    with pytest.raises(MeasureError, match="no blind_pct"):
        post.trim_range_record(range_text(drop="trim_inside_low tt:",
                                          add="trim_inside_low tt: code=59, out_mv=3.1, reads=5"))


def test_trim_range_command_fails_on_a_missing_record(tmp_path, capsys):
    assert post.main(["post", "trim-range", str(tmp_path / "absent.log")]) == 1
    assert post.main(["post", "trim-range", str(CASES / "trim_range_record.log")]) == 0
    assert "| 85 C | ff_hot | 2.41 |" in capsys.readouterr().out


def test_follower_words_each_read_by_its_place_in_the_run():
    search = {"index": 1, "code": 1, "dg": 0.0, "dgb": 0.0, "twake": 20, "tint": 40, "out": 0.0119356}
    assert describe(search, False) == "search read 1 at code +1: +11.94 mV"
    clipped = dict(search, code=-16, dgb=-0.03, out=0.329166)
    assert describe(clipped, False) == "search read 1 at code -16, blind step -3.00 %: +329.17 mV (beyond full scale)"
    assert describe(dict(search, out=-0.0102), True) == "zero pixel at code +1: -10.20 mV"
    assert describe(dict(search, dg=0.0417, out=0.0804), True) == "+delta pixel (dg +0.0417) at code +1: +80.40 mV"
    assert describe(dict(search, dg=-0.0417, out=-0.1009), True) == "-delta pixel (dg -0.0417) at code +1: -100.90 mV"


def test_follower_prints_whole_lines_as_the_log_grows(tmp_path):
    log = tmp_path / "spec" / "column" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    shown = []
    follower = Follower(tmp_path, 0.0)
    log.write_text(record(0, 0, 0.0, -0.0102) + "\n" + record(1, 1, 0.0, 0.0119)[:20])
    follower.poll(shown.append)
    assert shown == ["column tt: search read 0 at code +0: -10.20 mV"]
    log.write_text(record(0, 0, 0.0, -0.0102) + "\n" + record(1, 1, 0.0, 0.0119) + "\n"
                   + "trim: code 0 out -0.0102\n" + record(2, 0, 0.0417, 0.0804) + "\n")
    follower.poll(shown.append)
    assert shown[1:] == ["column tt: search read 1 at code +1: +11.90 mV",
                         "column tt: trim code found: +0, reading -10.20 mV",
                         "column tt: +delta pixel (dg +0.0417) at code +0: +80.40 mV"]
    assert follower.unparsed == []


def test_follower_skips_an_earlier_run_and_flags_a_garbled_record(tmp_path):
    log = tmp_path / "spec" / "column" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(record(0, 0, 0.0, -0.0102) + "\n")
    shown = []
    follower = Follower(tmp_path, log.stat().st_mtime + 10)
    follower.poll(shown.append)
    assert shown == []
    follower.since = 0.0
    log.write_text("read: index 0 code zero\n")
    follower.poll(shown.append)
    assert follower.unparsed == ["read: index 0 code zero"]
    assert "garbled" in shown[0]


def run_script(tmp_path, body):
    script = tmp_path / "run.py"
    script.write_text("import pathlib, sys, time\n"
                      "log = pathlib.Path(sys.argv[1]) / 'spec' / 'column' / 'tt' / 'command.log'\n"
                      "log.parent.mkdir(parents=True, exist_ok=True)\n" + body)
    shown = []
    code = follow(tmp_path, [sys.executable, str(script), str(tmp_path)], interval=0.05, write=shown.append)
    return code, shown


def test_follow_ends_with_the_command_verdict_and_its_exit_code(tmp_path):
    body = ("print('signoff first line', flush=True)\n"
            "time.sleep(0.3)\n"
            f"log.write_text({record(0, 0, 0.0, -0.0102)!r} + '\\n')\n"
            "time.sleep(0.3)\n"
            f"log.write_text({record(0, 0, 0.0, -0.0102)!r} + '\\n' + {record(1, 1, 0.0, 0.0119)!r} + '\\n')\n"
            "print('verdict line')\n"
            "sys.exit(3)\n")
    code, shown = run_script(tmp_path, body)
    assert code == 3
    assert shown[0] == "signoff first line"
    assert shown[-1] == "verdict line"
    assert shown[1:-1] == ["column tt: search read 0 at code +0: -10.20 mV",
                           "column tt: search read 1 at code +1: +11.90 mV"]


def test_follow_fails_a_passing_run_whose_record_is_garbled(tmp_path):
    code, shown = run_script(tmp_path, "log.write_text('read: index 0 out x\\n')\nprint('verdict line')\n")
    assert code == 1
    assert shown[-1] == "verdict line"
    assert main(["reads", "follow", str(tmp_path)]) == 2
