"""tools/attempts.py on run folders written here."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import attempts  # noqa: E402

N = len(attempts.ATTEMPTS)


def _run(out, bench, where, command, log):
    d = out / "spec" / bench / where
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text(f"cd /p && bash -e -o pipefail -c '{command}'\n")
    (d / "command.log").write_text(log)


def _bench(k):
    return f"* runbench: attempt 1 stopped on 'timestep too small'\n" * (k - 1) + \
        f"* runbench: attempt {k} of {N} finished (max step x1.0)\nwrong = 0\n"


def _folder(tmp_path):
    _run(tmp_path, "trip", "tt_vthr_1.0", "python3 tools/runbench.py benches/trip.sp", _bench(1))
    _run(tmp_path, "trip", "tt_vthr_2.5", "python3 tools/runbench.py benches/trip.sp", _bench(3))
    _run(tmp_path, "idd", "tt", "python3 tools/runbench.py benches/idd.sp", _bench(1))
    _run(tmp_path, "sweep", "ff_hot", "python3 tools/sweep.py", _bench(2) + "attempt = 2\n")
    _run(tmp_path, "model", "tt", "python3 tools/modelbench.py",
         "* modelbench: ext trip.sp at VTH 1.0 V in ext_1v00, attempt 1 (max step x1.0)\n"
         "* modelbench: model trip.sp at VTH 1.0 V in model_1v00, attempt 4 (max step x1.0, "
         ".option reltol=1e-4)\ntrip_error_mv = 0.1\n")
    _run(tmp_path, "rx", "tt", "sh tb/run.sh $SIGNOFF_DIR", "failures = 0\n")


def test_known_counts(tmp_path):
    _folder(tmp_path)
    got = attempts.count(tmp_path)
    assert got == {"bench": {1: 2, 3: 1, 2: 1}, "model": {1: 1, 4: 1}}
    rows = attempts.table(got).splitlines()
    assert rows[2].startswith("| 1 | as written | 2 | 50.0 % | 1 | 50.0 % |")
    assert rows[4].startswith("| 3 | maximum step x0.8 | 1 | 25.0 % | 0 | 0.0 % |")
    assert rows[-1] == "| all | | 4 | | 2 | |"


def test_log_without_attempt_line_fails(tmp_path):
    _folder(tmp_path)
    _run(tmp_path, "delay", "tt_vthr_1.0", "python3 tools/runbench.py benches/delay.sp",
         "tpd_us = 1.4\n")
    with pytest.raises(attempts.Unreadable, match="0 finished-attempt lines"):
        attempts.count(tmp_path)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "attempts.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "delay" in p.stderr and p.stdout == ""


def test_attempt_of_another_runner_fails(tmp_path):
    _run(tmp_path, "idd", "tt", "python3 tools/runbench.py benches/idd.sp",
         f"* runbench: attempt 2 of {N + 1} finished (max step x0.9)\n")
    with pytest.raises(attempts.Unreadable, match="written for"):
        attempts.count(tmp_path)


def test_model_log_without_attempt_fails(tmp_path):
    _run(tmp_path, "model", "tt", "python3 tools/modelbench.py", "trip_error_mv = 0.1\n")
    with pytest.raises(attempts.Unreadable, match="modelbench"):
        attempts.count(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(attempts.Unreadable, match="no spec"):
        attempts.count(tmp_path)


def test_bench_of_several_decks_counts_each(tmp_path):
    _folder(tmp_path)
    _run(tmp_path, "power", "tt", "python3 tools/runbench.py benches/power.sp benches/power_slow.sp",
         f"* runbench: power: attempt 2 of {N} finished (max step x0.9)\n"
         f"* runbench: power_slow: attempt 1 of {N} finished (max step x1.0)\nfalse_high_us = 0\n")
    assert attempts.count(tmp_path)["bench"] == {1: 3, 3: 1, 2: 2}


def test_bench_of_several_decks_with_one_twice_fails(tmp_path):
    _folder(tmp_path)
    _run(tmp_path, "power", "tt", "python3 tools/runbench.py benches/power.sp benches/power_slow.sp",
         f"* runbench: power: attempt 2 of {N} finished (max step x0.9)\n"
         f"* runbench: power: attempt 1 of {N} finished (max step x1.0)\n")
    with pytest.raises(attempts.Unreadable, match="one a deck expected"):
        attempts.count(tmp_path)
