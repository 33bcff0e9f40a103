# ----------------------------------------------------------------------------
# test_ci_cost.py   CI cost on the slow machine's scale
# ----------------------------------------------------------------------------
import pytest

from measure import ci_cost


def _time(tmp_path, name, user, system):
    path = tmp_path / f"time_{name}.txt"
    path.write_text(f"signoff/{name}.toml: 900.00 s wall, {user:.2f} s user, {system:.2f} s system\n")
    return path


def _log(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_cpu_minutes_add_user_and_system_of_every_configuration(tmp_path):
    paths = [_time(tmp_path, "modulator", 5400, 600), _time(tmp_path, "ccia", 540, 60)]
    assert ci_cost.cpu_minutes(paths) == pytest.approx(110.0)


def test_scale_divides_by_this_machine_s_a_clock():
    # 100 CPU-minutes at 2.85 s a clock cost twice as much at 5.7
    assert ci_cost.scaled(100.0, 2.85) == pytest.approx(200.0)
    assert ci_cost.scaled(100.0, 5.7) == pytest.approx(100.0)


def test_per_clock_is_read_from_the_function_log(tmp_path):
    log = _log(tmp_path, "mean_mv = 4.9140\npower_mw = 0.9808\ncpu_s_per_clock = 2.330\nmodel_mv = 4.89\n")
    assert ci_cost.seconds_per_clock(log) == pytest.approx(2.33)


@pytest.mark.parametrize("text", ["mean_mv = 4.9140\n", "cpu_s_per_clock = fast\n", "cpu_s_per_clock = 0.000\n",
                                  "cpu_s_per_clock = 2.1\ncpu_s_per_clock = 2.2\n"])
def test_missing_or_garbled_per_clock_fails(tmp_path, text):
    with pytest.raises(ci_cost.CostError):
        ci_cost.seconds_per_clock(_log(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.seconds_per_clock(tmp_path / "command.log")


@pytest.mark.parametrize("text", ["", "signoff/modulator.toml: Command terminated by signal 9\n",
                                  "signoff/modulator.toml: 1.0 s wall, many s user, 2.0 s system\n"])
def test_garbled_time_fails(tmp_path, text):
    path = tmp_path / "time_modulator.txt"
    path.write_text(text)
    with pytest.raises(ci_cost.CostError):
        ci_cost.cpu_minutes([path])


def test_no_time_fails():
    with pytest.raises(ci_cost.CostError):
        ci_cost.cpu_minutes([])


def test_over_budget_fails_unless_pending(tmp_path, monkeypatch, capsys):
    times = [str(_time(tmp_path, "modulator", 6000, 0))]
    log = str(_log(tmp_path, "cpu_s_per_clock = 2.000\n"))
    pending = tmp_path / "pending"
    pending.write_text("integrator1   not drawn yet\n")
    monkeypatch.setattr(ci_cost, "PENDING", pending)
    # 100 CPU-minutes at 2.0 s a clock: 285 on the slow scale
    assert ci_cost.main(["1800", log, *times]) == 1
    assert "285.0 CPU-minutes" in capsys.readouterr().out
    pending.write_text("ci_cost   285 CPU-minutes on the slow scale\n")
    assert ci_cost.main(["1800", log, *times]) == 0
    assert ci_cost.main(["1800", str(_log(tmp_path, "cpu_s_per_clock = 4.000\n")), *times]) == 0


def test_unreadable_run_fails(tmp_path):
    assert ci_cost.main(["1800", str(tmp_path / "none.log"), str(_time(tmp_path, "modulator", 60, 0))]) == 1
