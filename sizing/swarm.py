import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np

# constriction-equivalent weights, which converge without a shrinking inertia
INERTIA = 0.7298
COGNITIVE = 1.49618
SOCIAL = 1.49618

# largest step in one iteration, as a fraction of each bound's span
VELOCITY_FRACTION = 0.2

_worker_index = 0


def worker_index():
    """Index of the pool worker that runs the caller, 0 outside a pool."""
    return _worker_index


def _start_worker(indices):
    global _worker_index
    _worker_index = indices.get()


def cost_of(outcome):
    cost = outcome if isinstance(outcome, (int, float, np.floating)) else outcome.cost
    cost = float(cost)
    if not np.isfinite(cost):
        raise ValueError(f"the objective gave a cost of {cost}; give failures a finite penalty")
    return cost


@dataclass
class Result:
    point: np.ndarray
    cost: float
    outcome: object
    best_by_iteration: list = field(default_factory=list)
    history: list = field(default_factory=list)


def evaluated(position, integer):
    point = np.array(position, dtype=float)
    point[integer] = np.floor(point[integer] + 0.5)
    return point


def minimize(objective, lower, upper, *, particles, iterations, seed, integer=None, workers=1, start=None,
             inertia=INERTIA, cognitive=COGNITIVE, social=SOCIAL, velocity_fraction=VELOCITY_FRACTION,
             progress=None):
    """Particle swarm minimum of objective over the box [lower, upper].

    objective takes a point and gives a float or an object with a float cost.
    The first iteration evaluates the initial swarm, so the run makes particles x iterations evaluations.
    """
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    dimensions = len(lower)
    integer = np.zeros(dimensions, bool) if integer is None else np.asarray(integer, bool)
    if particles < 1 or iterations < 1 or workers < 1:
        raise ValueError("particles, iterations and workers must be at least 1")
    if np.any(upper <= lower):
        raise ValueError("every upper bound must lie above its lower bound")

    # initial swarm
    rng = np.random.default_rng(seed)
    span = upper - lower
    velocity_limit = velocity_fraction * span
    position = rng.uniform(lower, upper, (particles, dimensions))
    velocity = rng.uniform(-velocity_limit, velocity_limit, (particles, dimensions))
    if start is not None:
        position[0] = np.clip(start, lower, upper)

    own_best = position.copy()
    own_cost = np.full(particles, np.inf)
    best = Result(point=None, cost=np.inf, outcome=None)
    best_position = None

    pool = None
    if workers > 1:
        context = multiprocessing.get_context("fork")
        indices = context.Queue()
        for index in range(workers):
            indices.put(index)
        pool = ProcessPoolExecutor(workers, mp_context=context, initializer=_start_worker, initargs=(indices,))
    try:
        for iteration in range(iterations):
            if iteration:
                # velocity and position update
                pull_own = rng.random((particles, dimensions))
                pull_swarm = rng.random((particles, dimensions))
                velocity = (inertia * velocity
                            + cognitive * pull_own * (own_best - position)
                            + social * pull_swarm * (best_position - position))
                velocity = np.clip(velocity, -velocity_limit, velocity_limit)
                position = position + velocity

                # bounds absorb the particle
                outside = (position < lower) | (position > upper)
                position = np.clip(position, lower, upper)
                velocity[outside] = 0.0

            points = [evaluated(row, integer) for row in position]
            outcomes = list(pool.map(objective, points)) if pool else [objective(point) for point in points]

            for particle, (point, outcome) in enumerate(zip(points, outcomes)):
                cost = cost_of(outcome)
                best.history.append({"iteration": iteration, "particle": particle, "point": point,
                                     "cost": cost, "outcome": outcome})
                if cost < own_cost[particle]:
                    own_cost[particle] = cost
                    own_best[particle] = position[particle]
                if cost < best.cost:
                    best.cost, best.point, best.outcome = cost, point, outcome
                    best_position = position[particle].copy()
            best.best_by_iteration.append(best.cost)
            if progress:
                progress(iteration, best, outcomes)
    finally:
        if pool:
            pool.shutdown()
    return best
