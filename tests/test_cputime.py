"""The CPU-time and memory record on ngspice's rusage lines."""

from rcpa import cputime

LOG = """Total elapsed time (seconds) = 97.997
Maximum ngspice program size =  751.637 MB.
Current ngspice program size =  745.203 MB.
Transient analysis time = 93.246
AC analysis time = 1.5
"""


def test_times_and_sizes_are_read():
    assert cputime.analysis_seconds(LOG) == 94.746
    assert cputime.peak_megabytes(LOG) == 751.637


def test_a_log_without_rusage_gives_none():
    assert cputime.analysis_seconds("no rusage here") is None
    assert cputime.peak_megabytes("Current ngspice program size = 10 MB.") is None


def test_the_record_lists_each_run(tmp_path, capsys):
    run = tmp_path / "combiner_pa" / "spec" / "codes" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(LOG)
    assert cputime.main([str(tmp_path)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("combiner_pa"))
    assert line.split()[1:] == ["codes", "tt", "94.7", "752"]


def test_no_logs_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) == 1
