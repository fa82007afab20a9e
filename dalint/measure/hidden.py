"""Hidden power: what an input pin draws in each of its holding states, by slew."""

from __future__ import annotations

import numpy as np

from ..arcs import State
from ..cell import Setup
from .energy import PowerGroup, toggle_energy


def hidden_groups(setup: Setup, outcome, leakage: dict[State, float]) -> list[PowerGroup]:
    """Hidden energy of each holding state on its input pin, by slew; the second pair is written."""
    groups = []
    for s, state in enumerate(outcome.states):
        group = PowerGroup(outcome.pin, None, state, {})
        for edge, k in (("rise", 2), ("fall", 3)):
            index_1 = outcome.index[0]
            values = np.array([toggle_energy(setup, outcome.grid[(s, float(x), None)], k, outcome.pin, state, leakage)
                               for x in index_1])
            group.tables[edge] = (index_1, None, values)
            group.unseen[edge] = [dict(slew=x, energy=toggle_energy(setup, outcome.unseen[(s, x, None)], k,
                                                                    outcome.pin, state, leakage))
                                  for x, _ in outcome.energy_draws]
            first = [toggle_energy(setup, outcome.grid[(s, float(x), None)], k - 2, outcome.pin, state, leakage)
                     for x in index_1]
            group.excess[edge] = float(max(np.subtract(first, values), key=abs))
        groups.append(group)
    return groups
