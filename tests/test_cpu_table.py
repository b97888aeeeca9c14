import pytest

from tools.cpu_table import bench_runs, model_rates, rate_table, table


def make_run(root, bench, condition, command=None, deck=None):
    folder = root / "spec" / bench / condition
    folder.mkdir(parents=True)
    if command is not None:
        (folder / "command.log.cmd").write_text("python3 -m benches.x\n")
        (folder / "command.log").write_text(command)
    if deck is not None:
        (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
        (folder / "run.log").write_text(deck)
    return folder


def test_command_and_deck_runs(tmp_path):
    make_run(tmp_path, "lane", "tt", command="prbs_errors = 0\ncpu_s = 600\n")
    make_run(tmp_path, "lane", "ss", command="cpu_s = 900\nenergy_pj = 5\n")
    make_run(tmp_path, "ctle", "tt_temp_27", deck="x\nTotal analysis time (seconds) = 12.5\nTotal elapsed time (seconds) = 14\n")
    runs = bench_runs(tmp_path)
    assert sorted(runs["lane"]) == [600.0, 900.0]
    assert runs["ctle"] == [12.5]
    text = table(runs)
    assert "| lane | 2 | 25.0 | 15.0 |" in text
    assert "| ctle | 1 | 0.2 | 0.2 |" in text
    assert text.splitlines()[2].startswith("| lane |")
    assert "| all benches | 3 | 25.2 | |" in text


def test_largest_run_in_both_orders(tmp_path):
    make_run(tmp_path, "eye", "a", command="cpu_s = 120\n")
    make_run(tmp_path, "eye", "b", command="cpu_s = 60\n")
    assert "| eye | 2 | 3.0 | 2.0 |" in table(bench_runs(tmp_path))
    assert table({"eye": [60.0, 120.0]}) == table({"eye": [120.0, 60.0]})


def test_missing_or_garbled_cpu_fails(tmp_path):
    make_run(tmp_path, "lane", "tt", command="prbs_errors = 0\n")
    with pytest.raises(ValueError):
        bench_runs(tmp_path)


def test_deck_without_analysis_time_fails(tmp_path):
    make_run(tmp_path, "ctle", "tt", deck="Total elapsed time (seconds) = 14\n")
    with pytest.raises(ValueError):
        bench_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_runs(tmp_path)


def test_fault_runs_and_a_folder_with_two_commands(tmp_path):
    make_run(tmp_path, "ctle", "tt_temp_27", deck="Total analysis time (seconds) = 3\n")
    fault = tmp_path / "faults" / "switch_gate"
    make_run(fault / "run", "ctle", "tt_temp_27", deck="Total analysis time (seconds) = 4\n")
    (fault / "run.log.cmd").write_text("signoff run ...\n")
    (fault / "run.log").write_text("SIGNOFF FAIL\n")
    channel = make_run(tmp_path, "channel", "tt", deck="Total analysis time (seconds) = 6\n")
    (channel / "post.log.cmd").write_text("python3 -m benches.channel_post\n")
    runs = bench_runs(tmp_path)
    assert runs == {"ctle": [3.0], "ctle (fault switch_gate)": [4.0], "channel": [6.0]}


def test_model_rates_by_condition(tmp_path):
    make_run(tmp_path, "model", "ss", command="cpu_s = 600\ncpu_s_per_mbit = 7.160\n")
    make_run(tmp_path, "model", "tt", command="cpu_s_per_mbit = 14.3\ncpu_s = 580\n")
    rates = model_rates(tmp_path)
    assert rates == {"ss": 7.16, "tt": 14.3}
    text = rate_table(rates)
    assert "| ss | 7.16 |" in text and "| tt | 14.30 |" in text
    assert text.index("| ss |") < text.index("| tt |")


def test_model_rate_missing_or_repeated_fails(tmp_path):
    make_run(tmp_path, "model", "tt", command="cpu_s = 580\n")
    with pytest.raises(ValueError):
        model_rates(tmp_path)
    make_run(tmp_path, "model", "ss", command="cpu_s_per_mbit = 7\ncpu_s_per_mbit = 8\n")
    with pytest.raises(ValueError):
        model_rates(tmp_path)


def test_no_model_run_fails(tmp_path):
    make_run(tmp_path, "lane", "tt", command="cpu_s = 600\n")
    with pytest.raises(ValueError):
        model_rates(tmp_path)
