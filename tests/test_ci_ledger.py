"""Tests of scripts/ci_ledger.py on run folders with known times."""
import json
import os

import pytest

import ci_ledger as cl


def run_folder(path, begin, end, post=None, log="run.log"):
    path.mkdir(parents=True)
    (path / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (path / "run.sp").write_text("* deck\n")
    (path / log).write_text("x = 1\n")
    os.utime(path / f"{log}.cmd", (begin, begin))
    os.utime(path / "run.sp", (begin, begin))
    os.utime(path / log, (end, end))
    if post is not None:
        (path / "eye.dat").write_text("0 0\n")
        os.utime(path / "eye.dat", (post, post))


def configuration(root, checks=None):
    root.mkdir(parents=True, exist_ok=True)
    checks = checks or {"spec": {"seconds": 900.0}, "drc": {"seconds": 7.0}, "lock": {"seconds": 0.1}}
    (root / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": checks}))


def test_known_folder(tmp_path):
    root = tmp_path / "rx"
    configuration(root)
    t = 1.0e9
    run_folder(root / "spec/cal/tt_sample_1", t, t + 300)
    run_folder(root / "spec/cal/tt_sample_2", t, t + 100)
    run_folder(root / "spec/eye/tt", t, t + 40, post=t + 50)
    run_folder(root / "faults/slip/run/spec/ac/tt", t, t + 12)
    (root / "faults/slip/patch.log").write_text("")
    (root / "faults/slip/build.log").write_text("")
    os.utime(root / "faults/slip/patch.log", (t, t))
    os.utime(root / "faults/slip/build.log", (t + 20, t + 20))

    rows = cl.ledger([root])["rx"]
    assert rows["cal"] == [2, pytest.approx(400.0)]
    assert rows["eye"] == [1, pytest.approx(50.0)]      # the post script's file ends it
    assert rows["fault slip: ac"] == [1, pytest.approx(12.0)]
    assert rows["fault slip: build"] == [1, pytest.approx(20.0)]
    assert rows["check drc"] == [1, 7.0]
    assert "check spec" not in rows and "check lock" not in rows

    text, total = cl.render(cl.ledger([root]))
    assert total == pytest.approx(489.0)
    lines = text.splitlines()
    assert lines[1].split()[1] == "cal"                 # the largest first
    assert lines[-1].split()[-2:] == ["6", "489"]


def test_two_configurations_add(tmp_path):
    t = 2.0e9
    for name, seconds in (("a", 30), ("b", 70)):
        configuration(tmp_path / name, {"spec": {"seconds": 1.0}})
        run_folder(tmp_path / name / "spec/zt/tt", t, t + seconds)
    _, total = cl.render(cl.ledger([tmp_path / "b", tmp_path / "a"]))
    assert total == pytest.approx(100.0)


def test_missing_folder_fails(tmp_path, capsys):
    assert cl.main([str(tmp_path / "nothing")]) == 1
    assert "no such run folder" in capsys.readouterr().err


def test_missing_report_fails(tmp_path):
    run_folder(tmp_path / "rx/spec/ac/tt", 0, 1)
    with pytest.raises(cl.LedgerError, match="report.json"):
        cl.ledger([tmp_path / "rx"])


def test_garbled_report_fails(tmp_path):
    (tmp_path / "rx").mkdir()
    (tmp_path / "rx/report.json").write_text("{not json")
    with pytest.raises(cl.LedgerError, match="unreadable"):
        cl.ledger([tmp_path / "rx"])


def test_run_without_log_fails(tmp_path):
    root = tmp_path / "rx"
    configuration(root)
    run_folder(root / "spec/ac/tt", 0, 1)
    (root / "spec/ac/tt/run.log").unlink()
    with pytest.raises(cl.LedgerError, match="no run.log"):
        cl.ledger([root])


def test_no_runs_fails(tmp_path):
    configuration(tmp_path / "rx")
    with pytest.raises(cl.LedgerError, match="no bench run"):
        cl.ledger([tmp_path / "rx"])


def test_command_benches_count(tmp_path):
    # the model, the logic and the flow write command.log, not run.log
    root = tmp_path / "rx"
    configuration(root)
    t = 3.0e9
    run_folder(root / "spec/ac/tt", t, t + 10)
    run_folder(root / "spec/logic/tt", t, t + 25, log="command.log")
    run_folder(root / "spec/flow/tt", t, t + 70, log="command.log")
    run_folder(root / "faults/keep/run/spec/logic/tt", t, t + 5, log="command.log")
    rows = cl.ledger([root])["rx"]
    assert rows["logic"] == [1, pytest.approx(25.0)]
    assert rows["flow"] == [1, pytest.approx(70.0)]
    assert rows["fault keep: logic"] == [1, pytest.approx(5.0)]
    _, total = cl.render(cl.ledger([root]))
    assert total == pytest.approx(10.0 + 25.0 + 70.0 + 5.0 + 7.0)


def test_command_without_log_fails(tmp_path):
    root = tmp_path / "rx"
    configuration(root)
    run_folder(root / "spec/logic/tt", 0, 1, log="command.log")
    (root / "spec/logic/tt/command.log").unlink()
    with pytest.raises(cl.LedgerError, match="no command.log"):
        cl.ledger([root])
