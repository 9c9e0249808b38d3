"""Sequencer bench runner: figures, and runs that must fail."""

import shutil
from pathlib import Path

import pytest

from vencol import seqbench
from vencol.seqbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def test_figure_read_once():
    text = "seq_bench: normal reads\nFAIL at 10 ns: x\nseq_bench.failures = 3\n"
    assert seqbench.figure(text, "failures") == 3


@pytest.mark.parametrize("text", [
    "seq_bench: normal reads\n",
    "seq_bench.failures = 0\nseq_bench.failures = 0\n",
    "seq_bench.failures = x\n",
    "seq_bench.failures = -1\n",
    "seq_bench.unknown_outputs = 0\n",
])
def test_figure_missing_repeated_or_garbled_fails(text):
    with pytest.raises(BenchError):
        seqbench.figure(text, "failures")


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        seqbench.build(tmp_path, "none", ["rtl/vencol_seq.sv"], "vencol_seq")


def test_compile_error_fails(tmp_path):
    shutil.copy(CASES / "seq_broken.sv", tmp_path)
    with pytest.raises(BenchError, match="iverilog"):
        seqbench.build(tmp_path, "broken", ["seq_broken.sv"], "seq_broken")


def test_crash_after_a_figure_fails(tmp_path):
    shutil.copy(CASES / "seq_fatal.sv", tmp_path)
    binary = seqbench.build(tmp_path, "fatal", ["seq_fatal.sv"], "seq_fatal")
    with pytest.raises(BenchError, match="exited"):
        seqbench.simulate(binary, log=tmp_path / "fatal.log")


def test_bench_without_the_model_exits_nonzero(tmp_path, capsys):
    for folder in ("rtl", "tests/seq"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    assert seqbench.main(tmp_path) == 1
    assert "model/vencol_column.sv: no such file" in capsys.readouterr().err


def test_bench_and_reset_test_pass_on_the_sequencer(capsys):
    assert seqbench.main(ROOT) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert "unknown_states = 0" in lines
