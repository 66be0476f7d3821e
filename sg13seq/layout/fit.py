"""Search for the smallest routing room between stages with which a cell routes.

Routing is a negotiation whose outcome depends on the whole cell, so the room is
found by trial. Starting from room that routes, every boundary is narrowed by one
step in parallel trials, the successful steps are applied together, and a
combination that fails is halved until it routes again."""

from concurrent.futures import ProcessPoolExecutor

from .. import circuits, rules
from .build import build
from .route import RoutingError

TRIAL_ROUNDS = 40


def _routes(name, spacing):
    table = rules.load()
    cell = circuits.cell(name, table)
    try:
        layout = build(table, cell, spacing=spacing, rounds=TRIAL_ROUNDS)
    except RoutingError:
        return None
    return layout.width


def fit(name, start, workers):
    spacing = list(start)
    if _routes(name, spacing) is None:
        raise RoutingError(f"{name} does not route with the starting room {spacing}")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        while True:
            trials = []
            for index, units in enumerate(spacing):
                if units:
                    trial = list(spacing)
                    trial[index] -= 1
                    trials.append((index, trial))
            results = list(pool.map(_routes, [name] * len(trials), [trial for _, trial in trials]))
            steps = [index for (index, _), width in zip(trials, results) if width is not None]
            if not steps:
                return spacing
            while steps:
                trial = [units - (index in steps) for index, units in enumerate(spacing)]
                if _routes(name, trial) is not None:
                    spacing = trial
                    break
                steps = steps[:len(steps) // 2]
            print(f"{name}: room {spacing}", flush=True)
