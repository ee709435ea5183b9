"""The production trim (trim/trim.py) and the integer transfer (trim/transfer.py): known lines,
both orders of the trim points, garbled input. The input files these tests write go to
tests/cases/trim/; the words they make, to pytest's temporary folder."""
import os
import subprocess
import sys

import pytest

import transfer as tr
import trim

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "trim")
TRIM = os.path.join(HERE, "..", "trim", "trim.py")


def case(name, text):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    with open(path, "w") as f:
        f.write(text)
    return path


def run_trim(*args):
    return subprocess.run([sys.executable, TRIM, *args], capture_output=True, text=True)


# A synthetic sensor: f_slow = 45 MHz + 0.15 MHz/C (T - 25), NREF = 1000 at 50 MHz (20 us):
# 900 counts at 25 C, 1080 at 85 C; the trim window (8 x NREF) reads 7200 and 8640.
N8_25, N8_85 = 7200, 8640
# trim_gain = round(2^9 * 16 * 60 * 8 / 1440) = round(2730.67) = 2731
GAIN = 2731


def test_known_line_words():
    assert tr.trim_words(N8_25, N8_85) == (N8_25, GAIN)
    assert trim.words({25: N8_25, 85: N8_85}) == (N8_25, GAIN)


def test_known_line_codes():
    # the trim points: 25 C and 85 C exactly (the K2 term vanishes there)
    assert tr.code_int(900, N8_25, GAIN) == 400
    assert tr.code_int(1080, N8_25, GAIN) == 1360
    assert tr.code_int(N8_25, N8_25, GAIN, win8=True) == 400
    # 40 MHz, 800 counts: d = 6400 - 7200 = -800; x = (-800 * 2731 + 2048) >> 12 = -533;
    # m = -944 * (-533 - 960) = 1409392; t = (-533 * 1409392 + 2^23) >> 24 = -45;
    # code = 400 - 533 - 45 = -178 (float: T_lin = -8.333, T = -11.133 C, 16 T = -178.1)
    assert tr.code_int(800, N8_25, GAIN) == -178
    assert tr.temperature(800, 900, 1080) * 16 == pytest.approx(-178.13, abs=0.01)
    # 60 MHz, 1200 counts: T_lin = 125, T = 125 - 9e-4 * 100 * 40 = 121.4 C -> 1942
    assert tr.code_int(1200, N8_25, GAIN) == 1942


def test_codes_saturate_and_never_wrap():
    assert tr.code_int(0, N8_25, GAIN) == tr.CODE_MIN          # far below: -2047, not -2048
    assert tr.code_int(8191, N8_25, GAIN) == tr.CODE_MAX
    assert tr.code_int(0, 65535, 65535) == tr.CODE_MIN
    assert tr.code_int(8191, 0, 65535) == tr.CODE_MAX
    # monotonic in the count over the whole counter
    codes = [tr.code_int(n, N8_25, GAIN) for n in range(8192)]
    assert all(b >= a for a, b in zip(codes, codes[1:]))
    assert tr.CODE_DEAD not in codes


def test_integer_transfer_follows_the_float_one():
    # Over -20 .. 85 C, the code of a count is 16 T of the float transfer within 1.1 LSB (x and t
    # are each rounded to half an LSB, x's error grows by up to 1.14 through the quadratic) plus
    # the rounding of trim_gain (at most 0.011 C here).
    errs = []
    for n in range(700, 1100):
        t_float = tr.temperature(n, N8_25 / 8, N8_85 / 8)
        if -20 <= t_float <= 85:
            errs.append(tr.code_int(n, N8_25, GAIN) / 16 - t_float)
    assert len(errs) > 300
    assert max(abs(e) for e in errs) < 1.1 / 16 + 0.012
    assert abs(sum(errs) / len(errs)) < 0.01            # no bias


def test_both_orders_of_the_trim_points():
    a = case("order_25_85.txt", f"25 {N8_25}\n85 {N8_85}\n")
    b = case("order_85_25.txt", f"# 85 C first\n85 {N8_85}\n\n25 {N8_25}  # 25 C\n")
    ra, rb = run_trim(a), run_trim(b)
    assert ra.returncode == 0 and rb.returncode == 0
    assert ra.stdout == rb.stdout
    assert f"trim_n25 = {N8_25}\ntrim_gain = {GAIN}\n" in ra.stdout
    rc = run_trim("--point", f"85={N8_85}", "--point", f"25={N8_25}")
    assert rc.returncode == 0 and rc.stdout == ra.stdout


def test_out_file_written(tmp_path):
    out = str(tmp_path / "words.txt")
    r = run_trim(case("good.txt", f"25 {N8_25}\n85 {N8_85}\n"), "--out", out)
    assert r.returncode == 0
    with open(out) as f:
        assert f.read().startswith(f"trim_n25 = {N8_25}\ntrim_gain = {GAIN}\n")


def test_unequal_sensors_give_their_own_words():
    # a slower, steeper part: 30 MHz at 25 C, 0.3 MHz/C, NREF = 100 (2 us)
    n25, n85 = 8 * 60, 8 * 96           # 60 and 96 counts
    assert tr.trim_words(n25, n85) == (480, round(512 * 960 / 36))
    assert tr.code_int(96, *tr.trim_words(n25, n85)) == 1360


GARBLED = [
    ("missing_85.txt", f"25 {N8_25}\n", "no 85 C point"),
    ("missing_both.txt", "# nothing\n", "no 25 C and no 85 C point"),
    ("twice.txt", f"25 {N8_25}\n25 {N8_25}\n85 {N8_85}\n", "given twice"),
    ("non_numeric.txt", f"25 {N8_25}\n85 86x0\n", "not an integer"),
    ("fraction.txt", f"25 {N8_25}\n85 1080.5\n", "not an integer"),
    ("bad_temp.txt", f"25 {N8_25}\n80 {N8_85}\n", "not a trim point"),
    ("temp_text.txt", f"twentyfive {N8_25}\n85 {N8_85}\n", "not a number"),
    ("three_fields.txt", f"25 {N8_25} 3\n85 {N8_85}\n", "expected 'TEMP N8'"),
    ("equal.txt", f"25 {N8_25}\n85 {N8_25}\n", "equal"),
    ("falling.txt", f"25 {N8_85}\n85 {N8_25}\n", "falls"),
    ("negative.txt", f"25 -5\n85 {N8_85}\n", "outside the counter's range"),
    ("zero.txt", f"25 0\n85 {N8_85}\n", "outside the counter's range"),
    ("saturated.txt", f"25 {N8_25}\n85 65535\n", "saturated"),
    ("too_big.txt", f"25 {N8_25}\n85 70000\n", "outside the counter's range"),
    ("gain_too_wide.txt", f"25 {N8_25}\n85 {N8_25 + 60}\n", "does not fit 16 bits"),
]


@pytest.mark.parametrize("name,text,says", GARBLED)
def test_garbled_input_is_rejected_and_nothing_written(tmp_path, name, text, says):
    out = str(tmp_path / "words.txt")
    r = run_trim(case(name, text), "--out", out)
    assert r.returncode == 2
    assert says in r.stderr and r.stdout == ""
    assert not os.path.exists(out)


def test_smallest_slope_that_fits():
    # 61 eighths of a count: the gain just fits 16 bits; 60 does not
    assert tr.trim_words(1000, 1061)[1] == 64462
    with pytest.raises(ValueError):
        tr.trim_words(1000, 1060)


def test_missing_file_and_no_input():
    assert run_trim(os.path.join(CASES, "no_such_file.txt")).returncode == 2
    assert run_trim().returncode == 2


def test_code_int_rejects_words_out_of_width():
    with pytest.raises(ValueError):
        tr.code_int(8192, 0, 0)                  # a 13-bit count
    with pytest.raises(ValueError):
        tr.code_int(0, 65536, 0)
    with pytest.raises(ValueError):
        tr.code_int(0, 0, 65536)
