from benches import ngspice

OP_WARNING = """Circuit: * settling
Warning: singular matrix:  check nodes n.xcore.xpfd0.nm7#t and vsupply#branch
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
"""


def test_clean_log_passes():
    assert ngspice.fatal_line("Circuit: * x\nNo. of Data Rows : 10\nHUEDS_RUN_COMPLETE\n") is None


def test_singular_matrix_resolved_by_gmin_stepping_passes():
    assert ngspice.fatal_line(OP_WARNING + "No. of Data Rows : 10\n") is None


def test_singular_matrix_without_gmin_completion_fails():
    log = OP_WARNING.replace("Note: Dynamic gmin stepping completed\n", "")
    assert ngspice.fatal_line(log).startswith("Warning: singular matrix")


def test_singular_matrix_after_the_operating_point_fails():
    log = OP_WARNING + "Warning: singular matrix:  check nodes a and b\n"
    assert ngspice.fatal_line(log) == "Warning: singular matrix:  check nodes a and b"


def test_other_errors_still_fail_after_gmin_stepping():
    log = OP_WARNING + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"
    assert "Timestep too small" in ngspice.fatal_line(log)


def test_singular_matrix_resolved_by_source_stepping_passes():
    log = """Warning: singular matrix:  check nodes n.xcore.xpfd0.nm7#t and xcore.xpfd0.en_b
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes xcore.ckb and vsupply#branch
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check nodes n.xcore.xpfd0.nm7#t and xcore.xpfd0.en_b
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
Initial Transient Solution
"""
    assert ngspice.fatal_line(log) is None
    assert ngspice.fatal_line(log.replace("Note: Source stepping completed\n", "")) is not None


def test_relative_run_folder_is_made_absolute(tmp_path, monkeypatch):
    # the decks include the header and netlist by path and ngspice runs inside the run folder
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.chdir(tmp_path)
    ctx = ngspice.from_environment(["pfd"], "bench", ["--corner", "tt", "--workdir", "runs/one"])
    assert ctx.workdir == tmp_path / "runs" / "one"
    assert ctx.header.is_absolute() and ctx.header.is_file()
    assert ctx.netlist.is_absolute() and ctx.netlist.is_file()


def test_a_stalled_step_is_named_before_the_warnings_of_its_failed_steps():
    log = ("Initial Transient Solution\n"
           "Warning: singular matrix:  check nodes n.xring.nldp4#t and vsupply#branch\n" * 3
           + "doAnalyses: TRAN:  Timestep too small; time = 4.03915e-09, timestep = 9.615e-24: trouble with node \"vctrl\"\n")
    assert ngspice.fatal_line(log).startswith("doAnalyses: TRAN:  Timestep too small")
