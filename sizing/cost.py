from dataclasses import dataclass

import numpy as np

from simmer import MeasurementError

# any evaluation that gives no cost, far above what the shortfalls of a working circuit add up to
FAILURE_COST = 1000.0

# design margins, each tightening the specification's limit
# only tt is run; ss_hot read 0.7 dB below tt, and mismatch and the extracted core's wiring up to 1 dB more
S21_MARGIN_DB = 3.0
# the extracted core's gate and pad capacitance can move S11 by several dB
S11_MARGIN_DB = 3.0
# the specification's stretch row, 3 dB at typical
NF_MARGIN_DB = 1.5
# ff_hot read k 0.2 below tt, and the extracted core adds feedback capacitance
ROLLETT_K_MARGIN = 0.3
# |delta| moved by 0.01 across the corners, so a small margin covers it
DELTA_MARGIN = 0.05
# a duty-cycled receiver pays for every milliwatt while it listens, so half the limit
POWER_MARGIN_MW = 4.0
# the sequencer's release and the envelope's own settling follow the bias within the 250 ns interval
SETTLE_MARGIN_NS = 50.0
# ss_hot and ff_hot, outside the loop, take the PMOS copies and M3 nearest triode
HEADROOM_MARGIN_MV = 20.0

# fast-charge interval, 8 cycles of 32 MHz
FAST_CHARGE_NS = 250.0
HEADROOM_LIMIT_MV = 50.0


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str
    limit: float
    margin: float
    weight: float

    def __post_init__(self):
        if self.sense not in ("min", "max"):
            raise ValueError(f"row {self.name}: sense is min or max, not {self.sense}")
        if self.margin < 0:
            raise ValueError(f"row {self.name}: a margin tightens the limit and can't be negative")
        if self.weight <= 0:
            raise ValueError(f"row {self.name}: weight must be positive")

    @property
    def target(self):
        return self.limit + self.margin if self.sense == "min" else self.limit - self.margin

    def shortfall(self, value):
        """Weighted shortfall of value against the target, relative to the target's size."""
        target = self.target
        missing = target - value if self.sense == "min" else value - target
        return self.weight * max(0.0, missing / abs(target))


def _headroom(corner):
    return [Row(f"headroom_{device}_{corner}", f"margin_{device}_mv@{corner}", "min",
                HEADROOM_LIMIT_MV, HEADROOM_MARGIN_MV, 1.0)
            for device in ("m1", "m2", "m3", "m4", "copy", "feed")]


ROWS = (
    Row("s21", "s21_min_db@tt", "min", 10.0, S21_MARGIN_DB, 2.0),
    Row("s11", "s11_max_db@tt", "max", -8.0, S11_MARGIN_DB, 2.0),
    Row("nf", "nf_db@tt", "max", 4.5, NF_MARGIN_DB, 1.0),
    Row("rollett_k", "k_min@tt", "min", 1.0, ROLLETT_K_MARGIN, 1.0),
    Row("rollett_delta", "delta_max@tt", "max", 1.0, DELTA_MARGIN, 1.0),
    Row("power", "power_mw@tt", "max", 8.0, POWER_MARGIN_MW, 1.0),
    Row("gate_settle", "gate_settle_ns@ss_cold", "max", FAST_CHARGE_NS, SETTLE_MARGIN_NS, 2.0),
    Row("casc_settle", "casc_settle_ns@ss_cold", "max", FAST_CHARGE_NS, SETTLE_MARGIN_NS, 2.0),
    *_headroom("tt"),
    *_headroom("ss_cold"),
)


def total(figures, rows=ROWS, pending=()):
    """Cost of a set of figures and each row's share; rows whose figure is pending are left out."""
    terms = {}
    for row in rows:
        if row.figure in pending:
            continue
        value = figures.get(row.figure)
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"row {row.name} has no figure {row.figure}")
        terms[row.name] = row.shortfall(value)
    return float(sum(terms.values())), terms
