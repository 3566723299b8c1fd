from dataclasses import dataclass, field, replace

import numpy as np


@dataclass(kw_only=True)
class LoopParameters:
    """The loop at one corner, in SI units, as the benches measure it.

    pump_offset is the locked static offset of the PFD and pump (positive when the feedback
    edge lags), so the net pump charge of one comparison is icp (error - pump_offset)."""

    f_ref: float = 250e6
    ratio: float
    k_f: float
    icp: float
    r: float
    c1: float
    c2: float
    pump_offset: float
    dtc_lsb: float
    dtc_coarse_step: float
    mmd_delay: float
    pfd_reset: float = 0.0
    dtc_code0_delay: float = 0.0
    vctrl: float | None = None
    dtc_inl: np.ndarray | None = field(default=None, repr=False)

    def __post_init__(self):
        positive = ["f_ref", "ratio", "k_f", "icp", "r", "c1", "c2"]
        for name in positive:
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive and finite, not {value}")
        for name in ["pump_offset", "dtc_lsb", "dtc_coarse_step", "mmd_delay", "pfd_reset", "dtc_code0_delay"]:
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite")

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def f_out(self):
        return self.ratio * self.f_ref

    def with_changes(self, **changes):
        return replace(self, **changes)


def plan_values(**changes):
    """The loop as planned in the architecture's frequency plan, for checks and first sizing."""
    values = dict(
        f_ref=250e6,
        ratio=9.6,
        k_f=0.4,
        icp=27e-6,
        r=4e3,
        c1=90e-12,
        c2=4.5e-12,
        pump_offset=0.0,
        dtc_lsb=1.8e-12,
        dtc_coarse_step=64 * 1.8e-12,
        mmd_delay=50e-12,
    )
    values.update(changes)
    return LoopParameters(**values)
