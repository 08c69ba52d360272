import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from threshold_search import DecisionError, cycle_decisions, decision, refine, search, worst_error

IDEAL = np.array([-437.5, -312.5, -187.5, -62.5, 62.5, 187.5, 312.5, 437.5])
BENCH = Path(__file__).resolve().parents[1] / "benches" / "thresholds.py"


def comparator(thresholds):
    calls = []

    def decide(inputs):
        calls.append(inputs.copy())
        return inputs > thresholds

    return decide, calls


# KNOWN STEP

def test_finds_offset_thresholds_of_both_signs():
    # Offsets put every threshold at the centre of a final 0.5 mV bin, so ten
    # steps land on it exactly while nine or eleven steps miss by 0.25 or 0.125 mV.
    offsets = np.array([7.25, -11.75, 0.25, -0.25, 3.75, -23.75, 19.25, -4.75])
    truth = IDEAL + offsets
    decide, calls = comparator(truth)
    found = search(decide, IDEAL - 256, IDEAL + 256, 10)
    assert np.max(np.abs(found - truth)) < 0.01
    assert len(calls) == 10


def test_step_count_sets_resolution():
    truth = IDEAL + 7.25
    decide, _ = comparator(truth)
    nine = search(decide, IDEAL - 256, IDEAL + 256, 9)
    assert np.allclose(np.abs(nine - truth), 0.25)


def test_inverted_comparator_is_not_mistaken_for_a_normal_one():
    truth = IDEAL + 5.25

    def decide(inputs):
        return inputs < truth

    found = search(decide, IDEAL - 256, IDEAL + 256, 10)
    assert np.all(np.abs(found - truth) > 200)


def test_threshold_outside_window_ends_at_the_edge():
    decide, _ = comparator(np.array([500.0]))
    found = search(decide, [-100.0], [100.0], 10)
    assert found[0] == pytest.approx(100.0, abs=0.2)


# WORST ERROR

@pytest.mark.parametrize("measured, index, worst", [
    ([62.5 + 3.0, 187.5 - 5.0], 1, 5.0),
    ([62.5 - 5.0, 187.5 + 3.0], 0, 5.0),
    ([62.5 + 1.0, 187.5 - 4.0], 1, 4.0),
    ([62.5 - 1.0, 187.5 + 4.0], 1, 4.0),
])
def test_worst_error_takes_largest_magnitude(measured, index, worst):
    found_index, found_worst, errors = worst_error(measured, [62.5, 187.5])
    assert found_index == index
    assert found_worst == pytest.approx(worst)
    assert errors == pytest.approx(np.array(measured) - [62.5, 187.5])


def test_worst_error_refuses_missing_threshold():
    with pytest.raises(DecisionError):
        worst_error([62.5, float("nan")], [62.5, 187.5])
    with pytest.raises(DecisionError):
        worst_error([], [])


# BAD DECISIONS

@pytest.mark.parametrize("answer", [
    None,
    np.array([True] * 7),
    np.array([1.0] * 8),
    np.array(["high"] * 8),
])
def test_missing_or_garbled_decisions_raise(answer):
    with pytest.raises(DecisionError):
        search(lambda inputs: answer, IDEAL - 256, IDEAL + 256, 10)


def test_output_levels():
    assert decision(1.19, 1.2) is True
    assert decision(0.01, 1.2) is False
    with pytest.raises(DecisionError):
        decision(0.6, 1.2)
    with pytest.raises(DecisionError):
        decision(float("nan"), 1.2)


def test_bad_window_raises():
    with pytest.raises(ValueError):
        search(lambda inputs: inputs > 0, [1.0], [1.0], 10)


# SHARED-INPUT PASS

def test_refine_finds_shifts_of_both_signs():
    found = np.array([62.5, -187.5])
    truth = found + np.array([1.25, -2.75])
    decide, calls = comparator(truth)
    refined = refine(decide, found, 4.0, 4)
    assert refined == pytest.approx(truth, abs=1e-9)
    assert len(calls) == 4


def test_refine_refuses_shift_beyond_window():
    found = np.array([62.5, -187.5])
    decide, _ = comparator(found + np.array([0.25, 6.0]))
    with pytest.raises(DecisionError):
        refine(decide, found, 4.0, 4)


def test_refine_widens_the_window_when_a_threshold_reaches_its_edge():
    found = np.array([62.5, -187.5])
    truth = found + np.array([0.25, -6.25])
    decide, calls = comparator(truth)
    refined = refine(decide, found, 4.0, 4, tries=3)
    assert refined == pytest.approx(truth, abs=1e-9)
    assert len(calls) == 4 + 5


def test_refine_gives_up_after_its_last_try():
    found = np.array([62.5])
    decide, _ = comparator(found + 40.0)
    with pytest.raises(DecisionError):
        refine(decide, found, 4.0, 4, tries=3)


def record(levels, vdd=1.2):
    """Three comparators over three 10 ns cycles; levels[j][c] is the output of j in cycle c."""
    times = np.linspace(0, 30e-9, 301)
    cycle = np.minimum((times // 10e-9).astype(int), 2)
    return times, [np.array(row)[cycle] * vdd for row in levels]


@pytest.mark.parametrize("levels, answer", [
    ([[1, 0, 0], [0, 1, 0], [1, 1, 0]], [True, True, False]),
    ([[0, 1, 1], [1, 0, 1], [0, 0, 1]], [False, False, True]),
])
def test_cycle_decisions_read_each_comparator_in_its_own_cycle(levels, answer):
    times, outputs = record(levels)
    found = cycle_decisions(times, outputs, [5e-9, 15e-9, 25e-9], 1.2)
    assert found.tolist() == answer


def test_cycle_decisions_refuse_garbled_records():
    times, outputs = record([[0, 1, 1], [1, 0, 1], [1, 1, 0]])
    with pytest.raises(DecisionError):
        cycle_decisions(times, outputs, [15e-9, 25e-9, 35e-9], 1.2)
    with pytest.raises(DecisionError):
        cycle_decisions(times, outputs[:2], [15e-9, 25e-9, 28e-9], 1.2)
    with pytest.raises(DecisionError):
        cycle_decisions(times[::-1], outputs, [15e-9, 25e-9, 28e-9], 1.2)
    with pytest.raises(DecisionError):
        cycle_decisions(times, [outputs[0][:-1], *outputs[1:]], [15e-9, 25e-9, 28e-9], 1.2)
    middle = [output * 0 + 0.6 for output in outputs]
    with pytest.raises(DecisionError):
        cycle_decisions(times, middle, [15e-9, 25e-9, 28e-9], 1.2)


# FAILED SIMULATION

def test_bench_exits_non_zero_when_ngspice_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator a b\nr1 a b 1k\n.ends comparator\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_FAST_RANGE="1")
    done = subprocess.run([sys.executable, str(BENCH)], env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "error_mv" not in done.stdout
