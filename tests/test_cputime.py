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


def test_a_command_bench_sums_its_simulations(tmp_path, capsys):
    run = tmp_path / "combiner_pa" / "spec" / "model_check" / "tt"
    (run / "fit").mkdir(parents=True)
    (run / "macro").mkdir()
    (run / "command.log").write_text("dpout_peak_db = 0.1\n")
    (run / "fit" / "model_fit.log").write_text(LOG)
    (run / "macro" / "model_check.log").write_text(LOG.replace("751.637", "2140.5").replace("93.246", "140"))
    assert cputime.main([str(tmp_path)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("combiner_pa"))
    assert line.split()[1:] == ["model_check", "tt", "236.2", "2140"]


def test_the_flow_s_cpu_line_counts(tmp_path, capsys):
    run = tmp_path / "combiner_pa" / "spec" / "logic_flow" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("# flow: 131 s wall, 352 CPU-s\ndrc_violations = 0\n")
    assert cputime.main([str(tmp_path)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("combiner_pa"))
    assert line.split()[1:] == ["logic_flow", "tt", "352.0", "(none)"]
    assert cputime.flow_seconds("# flow: 131 s wall") is None
