import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_run", Path(__file__).resolve().parents[1] / "tb" / "run.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

BENCH = "miss at 10.0 ns, forward walk, slot 3: row 1 pulses 200.1 ns, its wid is 150 ns\n" \
        "judged checks = 517\nlogic.failures = 14\ntb/tusk_token_tb.sv:294: $finish called\n"
RESET = "reset samples = 23\nunknown_outputs = 94\n"


def test_counts_are_read():
    assert logic.bench_failures(BENCH) == 14
    assert logic.bench_failures(BENCH.replace("= 14", "= 0")) == 0
    assert logic.reset_unknowns(RESET) == 94


@pytest.mark.parametrize("text", [
    "",
    "judged checks = 517\n",
    "judged checks = 0\nlogic.failures = 0\n",
    "judged checks = 517\nlogic.failures = -1\n",
    "judged checks = 517\nlogic.failures = 1\nlogic.failures = 0\n",
    "judged checks = 517\nlogic.failures = x\n",
])
def test_bench_without_a_clean_count_fails(text):
    with pytest.raises(logic.LogicError):
        logic.bench_failures(text)


@pytest.mark.parametrize("text", ["", "reset samples = 0\nunknown_outputs = 0\n", "reset samples = 23\n"])
def test_reset_without_a_clean_count_fails(text):
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(text)
