"""Vote split of the offset bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import offsetlib as ol  # noqa: E402


def majority(votes):
    return sum(votes) > len(votes) / 2


@pytest.mark.parametrize("counts", [*ol.SEARCH_VOTES.values(), {"a": 17, "b": 29}, {"a": 3, "b": 1}])
def test_first_part_holds_each_majority(counts):
    first, rest = ol.split_votes(counts)
    for comp, n in counts.items():
        assert first[comp] + rest[comp] == n
        assert first[comp] >= min(n, n // 2 + 1)


@pytest.mark.parametrize("counts", list(ol.SEARCH_VOTES.values()))
def test_decided_first_part_gives_the_whole_majority(counts):
    rng = np.random.default_rng(7)
    first, _ = ol.split_votes(counts)
    decided = 0
    for _ in range(2000):
        for comp, n in counts.items():
            votes = list(rng.random(n) < rng.uniform(0.2, 0.8))
            head = votes[:first[comp]]
            if max(sum(head), len(head) - sum(head)) >= n // 2 + 1:
                decided += 1
                assert majority(head) == majority(votes)
    assert decided > 100


def test_noise_parts_keep_each_votes_value():
    counts = {"a": 29, "b": 19}
    slots = ol.DISCARD + 29
    values = [(float(k), -float(k)) for k in range(slots)]
    head, tail = ol.noise_parts(values, counts)
    reach = ol.split_votes(counts)[0]["a"]
    assert head == values[:ol.DISCARD + reach]
    assert tail[ol.DISCARD:] == values[ol.DISCARD + reach:]
    assert len(head) + len(tail) - ol.DISCARD == slots


def test_noise_values_are_seeded():
    draw = [ol.noise_values(300e-6, 5, np.random.default_rng([1, 2])) for _ in range(2)]
    assert draw[0] == draw[1]
    assert len(draw[0]) == 5 and all(len(pair) == 2 for pair in draw[0])
