#------------------------------------------------------------------------------
# test_decision.py  Comparator decision time
#------------------------------------------------------------------------------
import numpy as np
import pytest

from gruvic import decision

VDD = 1.2
TAU = 100e-12
# preset edge, then the trial above the offset, then the one below
PRESET_EDGE = 5e-9
EDGES = {1: 15e-9, -1: 25e-9}
CYCLES = {1: (10e-9, 20e-9), -1: (20e-9, 30e-9)}


def run(delays, answers=None, latches=None, never=()):
    """Waveforms of a deck run: a preset pulse, then one trial of each sign.
    In each trial the StrongARM outputs split exponentially so that they are
    half a supply apart exactly 'delay' after the clock edge, and OUTP
    crosses half supply 'latch' after that towards 'answer'."""
    answers = answers or {1: 1, -1: -1}
    latches = latches or {1: -0.05e-9, -1: -0.05e-9}
    time = np.linspace(0, 32e-9, 12801)
    clock = np.zeros_like(time)
    strongarm_p = np.full_like(time, VDD)
    strongarm_n = np.full_like(time, VDD)
    outp = np.zeros_like(time)
    marker = np.zeros_like(time)
    for edge in (PRESET_EDGE, *EDGES.values()):
        clock += np.clip((time - edge) / 100e-12 + 0.5, 0, 1) * np.clip((edge + 5e-9 - time) / 100e-12 + 0.5, 0, 1) * VDD
    for sign, edge in EDGES.items():
        start, stop = CYCLES[sign]
        marker[(time >= start) & (time < stop)] = sign
        window = (time > edge) & (time < edge + 5.05e-9)
        begin = edge + delays[sign] - TAU * np.log(VDD / 2 / 1e-3)
        growth = np.where(time > begin, 1e-3 * np.exp(np.minimum(time - begin, 3e-9) / TAU), 0.0)
        split = np.minimum(growth, VDD) * (0 if sign in never else 1)
        falling = strongarm_n if answers[sign] > 0 else strongarm_p
        falling[window] = VDD - split[window]
        # OUTP starts from the preset, the opposite answer, and holds after
        flip = np.clip((time - (edge + delays[sign] + latches[sign])) / 50e-12 + 0.5, 0, 1)
        held = flip if answers[sign] > 0 else 1 - flip
        before = 0 if sign > 0 else 1
        after_answer = 1 if answers[sign] > 0 else 0
        level = np.where(time < edge, before, np.where(window, held, after_answer))
        cycle = (time >= start) & (time < stop)
        outp[cycle] = level[cycle] * VDD
    return time, clock, strongarm_p, strongarm_n, outp, marker


def write(folder, signals, name=decision.FILE):
    time = signals[0]
    np.savetxt(folder / name, np.column_stack([column for signal in signals[1:] for column in (time, signal)]))


def measured(folder, signals, sign):
    write(folder, signals)
    return decision.decision_time(decision.read(folder / decision.FILE), VDD, sign)


@pytest.mark.parametrize("delay", [0.4e-9, 1.5e-9, 2.9e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_known_delay_is_measured(tmp_path, delay, sign):
    assert measured(tmp_path, run({1: delay, -1: delay}), sign) == pytest.approx(delay, abs=5e-12)


@pytest.mark.parametrize("slow", [1, -1])
def test_worst_trial_is_taken_in_either_order(tmp_path, slow):
    write(tmp_path, run({1: 2.2e-9 if slow > 0 else 1.1e-9, -1: 2.2e-9 if slow < 0 else 1.1e-9}))
    slowest, unresolved = decision.worst(tmp_path, VDD)
    assert slowest == pytest.approx(2.2, abs=0.01)
    assert unresolved == 0


def test_each_trial_is_timed_from_its_own_edge(tmp_path):
    # The preset pulse and the other trial's edge must not start the timer.
    signals = run({1: 0.7e-9, -1: 1.9e-9})
    assert measured(tmp_path, signals, 1) == pytest.approx(0.7e-9, abs=5e-12)
    assert measured(tmp_path, signals, -1) == pytest.approx(1.9e-9, abs=5e-12)


def test_slow_latch_sets_the_time(tmp_path):
    signals = run({1: 1.0e-9, -1: 1.0e-9}, latches={1: 0.3e-9, -1: -0.05e-9})
    assert measured(tmp_path, signals, 1) == pytest.approx(1.3e-9, abs=5e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_wrong_answer_is_a_failure(tmp_path, sign):
    write(tmp_path, run({1: 1e-9, -1: 1e-9}, answers={1: 1, -1: -1, sign: -sign}))
    assert decision.worst(tmp_path, VDD)[1] == 1


def test_unresolved_trial_is_a_failure_not_a_time(tmp_path, capsys):
    write(tmp_path, run({1: 1e-9, -1: 1e-9}, never=(1,)))
    assert decision.main([str(tmp_path), str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "decision_ns = unresolved" in printed
    assert "unresolved_trials = 1" in printed


def test_decision_after_the_evaluation_half_cycle_is_unresolved(tmp_path):
    write(tmp_path, run({1: 5.5e-9, -1: 1e-9}))
    assert decision.worst(tmp_path, VDD)[1] == 1


def test_missing_marker_fails(tmp_path):
    time, clock, strongarm_p, strongarm_n, outp, marker = run({1: 1e-9, -1: 1e-9})
    write(tmp_path, (time, clock, strongarm_p, strongarm_n, outp, np.maximum(marker, 0)))
    assert decision.main([str(tmp_path), str(VDD)]) == 1


def test_garbled_and_missing_trials_fail(tmp_path):
    (tmp_path / decision.FILE).write_text("0 1.2 0\n1e-9 x 1e-9\n")
    assert decision.main([str(tmp_path), str(VDD)]) == 1
    write(tmp_path, run({1: 1e-9, -1: 1e-9})[:5])
    assert decision.main([str(tmp_path), str(VDD)]) == 1
    (tmp_path / decision.FILE).unlink()
    assert decision.main([str(tmp_path), str(VDD)]) == 1
