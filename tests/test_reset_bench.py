import pytest

from cordon import reset_bench

GOOD = """x_outputs_power_on = 0
x_outputs_restart = 2
x_outputs_enable_low = 0
x_outputs_enable_high = 1
x_outputs_loss_of_lock = 0
x_outputs = 3
"""


def test_parse_reads_every_path_and_the_total():
    counts, total = reset_bench.parse(GOOD)
    assert counts == {"power_on": 0, "restart": 2, "enable_low": 0, "enable_high": 1, "loss_of_lock": 0}
    assert total == 3


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("x_outputs = 3\n", ""),
    GOOD.replace("x_outputs = 3", "x_outputs = x"),
    GOOD.replace("x_outputs = 3", "x_outputs = 4"),
    GOOD.replace("x_outputs_restart = 2\n", ""),
    GOOD.replace("x_outputs_restart = 2", "x_outputs_restart = -2"),
    GOOD + "x_outputs = 3\n",
    "reset bench: no loss of lock to restart from\n",
])
def test_parse_rejects_garbled_or_missing_lines(text):
    with pytest.raises(reset_bench.ResetBenchError):
        reset_bench.parse(text)


def test_bench_runs_clean(tmp_path):
    counts, total = reset_bench.run(tmp_path)
    assert set(counts) == set(reset_bench.PATHS)
    assert total == sum(counts.values())
