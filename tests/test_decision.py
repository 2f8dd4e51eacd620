#------------------------------------------------------------------------------
# test_decision.py  Comparator decision time
#------------------------------------------------------------------------------
import numpy as np
import pytest

from gruvic import decision

VDD = 1.2


def waveforms(delay, sign=1, clock_at=2e-9, wrong_answer=False, never=False, latch=-0.05e-9):
    """A clock edge, then StrongARM outputs that split exponentially so that
    they are half a supply apart exactly 'delay' after the edge, and OUTP
    crossing half supply 'latch' after that."""
    time = np.linspace(0, 10e-9, 4001)
    clock = np.clip((time - clock_at) / 100e-12 + 0.5, 0, 1) * VDD
    tau = 100e-12
    start = clock_at + delay - tau * np.log(VDD / 2 / 1e-3)
    growth = np.where(time > start, 1e-3 * np.exp(np.minimum(time - start, 3e-9) / tau), 0.0)
    split = np.minimum(growth, VDD) * (0 if never else 1)
    low = VDD - split
    side = -sign if wrong_answer else sign
    strongarm_p, strongarm_n = (np.full_like(time, VDD), low) if side > 0 else (low, np.full_like(time, VDD))
    flip = clock_at + delay + latch
    outp = np.clip((time - flip) / 50e-12 + 0.5, 0, 1) * VDD
    outp = outp if side > 0 else VDD - outp
    return time, clock, strongarm_p, strongarm_n, outp


def write(path, *signals):
    time = signals[0]
    np.savetxt(path, np.column_stack([column for signal in signals[1:] for column in (time, signal)]))


def trial(tmp_path, name, *args, **options):
    write(tmp_path / f"trial_{name}.txt", *waveforms(*args, **options))


@pytest.mark.parametrize("delay", [0.4e-9, 1.5e-9, 2.9e-9])
def test_known_delay_is_measured(tmp_path, delay):
    write(tmp_path / "one.txt", *waveforms(delay))
    measured = decision.decision_time(decision.read(tmp_path / "one.txt"), VDD, 1)
    assert measured == pytest.approx(delay, abs=5e-12)


@pytest.mark.parametrize("slow", ["pos", "neg"])
def test_worst_trial_is_taken_in_either_order(tmp_path, slow):
    trial(tmp_path, "pos", 2.2e-9 if slow == "pos" else 1.1e-9, 1)
    trial(tmp_path, "neg", 2.2e-9 if slow == "neg" else 1.1e-9, -1)
    slowest, unresolved = decision.worst(tmp_path, VDD)
    assert slowest == pytest.approx(2.2, abs=0.01)
    assert unresolved == 0


def test_timed_from_the_trial_clock_edge(tmp_path):
    # Neither a falling edge nor the earlier preset pulse may start the timer.
    time, clock, *rest = waveforms(1.0e-9, clock_at=6e-9)
    clock = np.where(time < 1e-9, VDD, clock)
    clock = np.where((time > 2e-9) & (time < 4e-9), VDD, clock)
    write(tmp_path / "edge.txt", time, clock, *rest)
    assert decision.decision_time(decision.read(tmp_path / "edge.txt"), VDD, 1) == pytest.approx(1.0e-9, abs=5e-12)


def test_slow_latch_sets_the_time(tmp_path):
    write(tmp_path / "latch.txt", *waveforms(1.0e-9, latch=0.3e-9))
    assert decision.decision_time(decision.read(tmp_path / "latch.txt"), VDD, 1) == pytest.approx(1.3e-9, abs=5e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_each_sign_is_timed_on_its_own_output_edge(tmp_path, sign):
    write(tmp_path / "one.txt", *waveforms(1.7e-9, sign))
    assert decision.decision_time(decision.read(tmp_path / "one.txt"), VDD, sign) == pytest.approx(1.7e-9, abs=5e-12)


def test_wrong_answer_is_a_failure(tmp_path):
    trial(tmp_path, "pos", 1e-9, 1, wrong_answer=True)
    trial(tmp_path, "neg", 1e-9, -1)
    assert decision.worst(tmp_path, VDD)[1] == 1


def test_unresolved_trial_is_a_failure_not_a_time(tmp_path, capsys):
    trial(tmp_path, "pos", 1e-9, 1, never=True)
    trial(tmp_path, "neg", 1e-9, -1)
    assert decision.main([str(tmp_path), str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "decision_ns = unresolved" in printed
    assert "unresolved_trials = 1" in printed


def test_decision_after_the_evaluation_half_cycle_is_unresolved(tmp_path):
    trial(tmp_path, "pos", 5.5e-9, 1)
    trial(tmp_path, "neg", 1e-9, -1)
    assert decision.worst(tmp_path, VDD)[1] == 1


def test_garbled_and_missing_trials_fail(tmp_path):
    trial(tmp_path, "pos", 1e-9, 1)
    (tmp_path / "trial_neg.txt").write_text("0 1.2 0\n1e-9 x 1e-9\n")
    assert decision.main([str(tmp_path), str(VDD)]) == 1
    (tmp_path / "trial_neg.txt").unlink()
    assert decision.main([str(tmp_path), str(VDD)]) == 1
