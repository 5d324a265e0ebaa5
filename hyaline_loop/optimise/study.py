import math
import multiprocessing
import warnings
from dataclasses import dataclass, field

import optuna

from hyaline_loop.gmid import lookup, ota
from hyaline_loop.optimise import limits, sizing

SEED = 20261223
# 5000 trials found no design that meets the limits of the noise, the edge term and the ramp on the crossover
# with calibration round 3's inputs; 12000 found one at trial 7871
TRIALS = 12000
STARTUP_TRIALS = 200
WORKERS = 4
# objective of a trial that no sizes or no operating point realise
UNREALISED_UA = 1e4
USES = ("int1", "int2", "follower")


@dataclass
class Calibration:
    """Simulated over predicted GBW at each corner, and simulated less predicted phase margin at each corner
    in each use."""
    gbw: dict = field(default_factory=dict)
    pm_deg: dict = field(default_factory=dict)
    source: str = ""
    # the quiescent spread of a Monte Carlo run over the study's prediction, at the corner where it is largest
    iq_spread: float = 1.0
    # the first virtual ground's spike at a DAC edge on the step bench over the hand figure, at each corner
    edge: dict = field(default_factory=dict)

    def scale(self, corner):
        return self.gbw.get(corner, 1.0)

    def edge_scale(self, corner):
        return self.edge.get(corner, 1.0)

    def shift(self, corner):
        return {use: self.pm_deg.get(use, {}).get(corner, 0.0) for use in USES}


@dataclass
class Outcome:
    variables: dict
    design: object
    points: list
    spread: float
    objective: float
    worst_supply: tuple
    constraints: dict
    feasible: bool
    errors: list


def points():
    return [(corner, vdd) for corner in ota.specification_corners(ota.LIMITS) for vdd in limits.SUPPLIES]


def task(arguments):
    sizes, reference_design, corner, vdd, loop, folder, bias, scale, shift, wiring, edge = arguments
    try:
        found = limits.evaluate_point(sizes, reference_design, corner, vdd, loop, folder, bias, scale, wiring, edge)
    except ValueError as error:
        return f"{corner}, {vdd:g} V: {error}"
    for use in USES:
        found[f"pm_{use}_deg"] += shift[use]
    margins = [found[f"pm_{use}_deg"] for use in USES]
    found["pm_least_deg"], found["pm_most_deg"] = min(margins), max(margins)
    return found


class Evaluator:
    """The hand figures of one design at every corner and supply, in a pool of worker processes."""

    def __init__(self, loop, workers=WORKERS, folder=lookup.FOLDER, calibration=None, wiring=None):
        self.loop = loop
        self.folder = folder
        self.calibration = calibration or Calibration()
        self.wiring = wiring
        self.pool = multiprocessing.get_context("fork").Pool(workers) if workers > 1 else None

    def close(self):
        if self.pool is not None:
            self.pool.close()
            self.pool.join()

    def figures(self, design, bias=None):
        jobs = [(design.sizes, design.reference, corner, vdd, self.loop, self.folder, bias,
                 self.calibration.scale(corner), self.calibration.shift(corner), self.wiring,
                 self.calibration.edge_scale(corner))
                for corner, vdd in points()]
        return self.pool.map(task, jobs) if self.pool is not None else [task(job) for job in jobs]


def outcome(variables, design, found, spread, loop):
    errors = [item for item in found if isinstance(item, str)]
    kinds = {kind: [] for kind in limits.KINDS}
    if errors:
        constraints = {kind: 1.0 for kind in limits.KINDS}
        constraints["iq_spread"] = limits.iq_violation(spread)
        return Outcome(variables, design, found, spread, UNREALISED_UA, ("", math.nan), constraints, False, errors)
    for figures in found:
        for kind, value in limits.violations(figures, loop).items():
            kinds[kind].append(value)
    constraints = {kind: max(values) for kind, values in kinds.items() if values}
    constraints["iq_spread"] = limits.iq_violation(spread)
    constraints["area"] = limits.area_violation(design.sizes) if design is not None else 0.0
    constraints["solved"] = 0.0
    supply = {figures["corner"]: figures["supply_a"] * 1e6 for figures in found
              if figures["vdd"] == limits.OBJECTIVE_SUPPLY}
    worst_supply = limits.worst(supply)
    objective = worst_supply[1] + limits.iq_penalty(worst_supply[1], spread)
    feasible = all(value <= 0 for value in constraints.values())
    return Outcome(variables, design, found, spread, objective, worst_supply, constraints, feasible, [])


def judge(variables, evaluator, coefficients, conditions):
    """Sizes, figures, objective and constraints of one set of variables."""
    try:
        design = sizing.realise(variables, conditions)
        spread = limits.iq_spread(design, coefficients) * evaluator.calibration.iq_spread
    except sizing.SizingError as error:
        constraints = {kind: 1.0 for kind in limits.KINDS}
        return Outcome(variables, None, [], math.nan, UNREALISED_UA, ("", math.nan), constraints, False,
                       [f"sizing: {error}"])
    return outcome(variables, design, evaluator.figures(design), spread, evaluator.loop)


def suggest(trial):
    found = {}
    for variable in sizing.SPACE:
        if variable.choices:
            found[variable.name] = trial.suggest_categorical(variable.name, list(variable.choices))
        else:
            found[variable.name] = trial.suggest_float(variable.name, variable.low, variable.high, log=variable.log)
    return found


def run(loop, coefficients, seed=SEED, trials=TRIALS, workers=WORKERS, folder=lookup.FOLDER, calibration=None,
        wiring=None, progress=True):
    """A TPE study with a fixed seed and trial count. Returns the best feasible outcome, or the least infeasible
    one, and the study."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    conditions = ota.conditions(sizing.SIZING_CORNER, sizing.SIZING_SUPPLY, folder=folder)
    evaluator = Evaluator(loop, workers, folder, calibration, wiring)
    order = limits.KINDS

    def objective(trial):
        found = judge(suggest(trial), evaluator, coefficients, conditions)
        for kind in order:
            trial.set_constraint(kind, found.constraints.get(kind, 1.0))
        trial.set_user_attr("errors", found.errors[:1])
        return found.objective

    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, group=False,
                                         n_startup_trials=min(STARTUP_TRIALS, trials))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    try:
        study.optimize(objective, n_trials=trials, show_progress_bar=progress)
        chosen = best_trial(study)
        best = judge(dict(chosen.params), evaluator, coefficients, conditions)
    finally:
        evaluator.close()
    return best, study


def best_trial(study):
    """The feasible trial of least objective, or else the trial of least summed violation."""
    done = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    feasible = [trial for trial in done if all(value <= 0 for value in trial.constraints.values())]
    if feasible:
        return min(feasible, key=lambda trial: (trial.value, trial.number))
    return min(done, key=lambda trial: (sum(max(value, 0) for value in trial.constraints.values()), trial.number))
