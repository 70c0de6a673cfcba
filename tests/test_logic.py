import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# SUMMARY LINE
def test_known_count():
    text = "FAIL at 100.0 ns, case x: code 3\nnote: 12 checks in 2 cases\nfailures = 1\n"
    assert logic.summary(text, "failures") == 1
    assert logic.summary("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_missing_count():
    with pytest.raises(logic.LogicError):
        logic.summary("note: 12 checks in 2 cases\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = 3x", "failures = -1", "failures = 2.5", "failures = x"])
def test_garbled_count(line):
    with pytest.raises(logic.LogicError):
        logic.summary(line + "\n", "failures")


def test_repeated_count():
    with pytest.raises(logic.LogicError):
        logic.summary("failures = 0\nfailures = 4\n", "failures")


def test_count_on_its_own_line():
    with pytest.raises(logic.LogicError):
        logic.summary("FAIL at 5 ns: reset_unknowns = 0\n", "reset_unknowns")


# SIMULATION
def write(directory, text):
    testbench = directory / "stand_in_tb.sv"
    testbench.write_text(text)
    return testbench


def test_simulation_prints_count(tmp_path):
    testbench = write(tmp_path, 'module stand_in_tb; initial begin #5; $display("failures = 2"); $finish; end endmodule\n')
    assert logic.summary(logic.simulate(testbench, tmp_path), "failures") == 2


def test_compile_failure(tmp_path):
    testbench = write(tmp_path, "module stand_in_tb; initial begin undeclared = 1; end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(testbench, tmp_path)


def test_fatal_stop(tmp_path):
    testbench = write(tmp_path, 'module stand_in_tb; initial begin #5; $fatal(1, "hung"); end endmodule\n')
    with pytest.raises(logic.LogicError):
        logic.simulate(testbench, tmp_path)


def test_run_without_finish(tmp_path):
    testbench = write(tmp_path, 'module stand_in_tb; initial begin #5; $display("failures = 0"); end endmodule\n')
    with pytest.raises(logic.LogicError):
        logic.simulate(testbench, tmp_path)
