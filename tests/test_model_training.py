"""Wander over seeds"""
import pytest

from support import training
from test_model_parameters import linear_parameters


@pytest.mark.parametrize("wanders, worst", [({1: 0.052, 2: 0.071, 3: 0.060, 4: 0.049}, 2),
                                            ({1: 0.071, 2: 0.052, 3: 0.060, 4: 0.049}, 1),
                                            ({4: 0.049, 3: 0.060, 2: 0.052, 1: 0.048}, 3)])
def test_worst_seed_takes_the_largest_wander(wanders, worst):
    assert training.worst_seed(wanders) == worst


def test_worst_seed_takes_the_lowest_seed_on_a_tie():
    assert training.worst_seed({3: 0.06, 2: 0.06, 4: 0.05}) == 2


@pytest.mark.parametrize("wanders", [{}, {1: 0.05, 2: float("nan")}, {1: None}, {1: -0.01}, {1: True}])
def test_worst_seed_refuses_a_missing_or_garbled_wander(wanders):
    with pytest.raises(training.TrainingError):
        training.worst_seed(wanders)


def test_training_refuses_parameters_without_a_step_response(tmp_path):
    table = linear_parameters()
    del table["ring"]["step"]
    with pytest.raises(training.TrainingError, match="ring.step"):
        training.train(table, tmp_path)
