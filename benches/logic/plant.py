"""Stand-in DCO, MMD and detector for the logic bench while the loop model is not merged."""

from dataclasses import dataclass, replace

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

REF_PERIOD_PS = 4000


@dataclass(frozen=True)
class PlantParameters:
    fastest_ghz: float = 6.3
    band_step: float = 2.0e-3
    fine_lsb: float = 1.2e-4
    prop_unit: float = 1.5e-5
    prop_rest: int = 8
    fb_high_fraction: float = 0.45
    restart_ps: float = 150.0
    sigma_ps: float = 1.0
    seed: int = 1


def units(value: int) -> int:
    return bin(value).count("1")


class Plant:
    """DCO, MMD and detector around nc_ctrl: fb edges in time, one decision a reference edge."""

    def __init__(self, dut, params: PlantParameters):
        self.dut = dut
        self.params = params
        self.rng = np.random.default_rng(params.seed)
        self.shift = 0.0
        self.ramp = 0.0
        self.rises = [-1e18, -1e18]
        self.periods = []
        self.task = cocotb.start_soon(self._fb_source())

    def dco_period_ps(self) -> float:
        p = self.params
        dut = self.dut
        band = dut.band.value.to_unsigned()
        fine = 32 * units(dut.fine_t.value.to_unsigned()) + dut.fine_b.value.to_unsigned()
        prop = units(dut.prop.value.to_unsigned())
        slow = (1 + p.band_step) ** band * (1 + p.fine_lsb * fine) * (1 + p.prop_unit * (prop - p.prop_rest))
        return 1e3 / p.fastest_ghz * slow / (1 + self.shift)

    def running(self) -> bool:
        return self.dut.ring_run.value == 1 and self.dut.realign.value == 0

    async def _fb_source(self):
        dut = self.dut
        high = self.params.fb_high_fraction * REF_PERIOD_PS
        while True:
            while not self.running():
                dut.fb.value = 0
                await RisingEdge(dut.ref_clk)
            next_edge = get_sim_time("ps") + self.params.restart_ps
            while True:
                wait = round(next_edge - get_sim_time("ps"))
                if wait > 0:
                    await Timer(wait, unit="ps")
                if not self.running():
                    break
                dut.fb.value = 1
                self.rises = [self.rises[1], next_edge]
                ratio = 16 + dut.ratio.value.to_unsigned()
                period = self.dco_period_ps()
                self.periods.append(period)
                next_edge += ratio * period
                await Timer(round(min(high, ratio * period / 2)), unit="ps")
                dut.fb.value = 0

    def decide(self, edge_ps: float) -> int:
        """Detector at the reference edge edge_ps: 1 when fb is high there, through timing noise."""
        if not self.running():
            return 0
        sample = edge_ps + self.params.sigma_ps * self.rng.standard_normal()
        last = self.rises[1] if self.rises[1] <= sample else self.rises[0]
        return int(0 <= sample - last < self.params.fb_high_fraction * REF_PERIOD_PS)

    def phase_ps(self, edge_ps: float) -> float:
        """fb rise nearest the reference edge, less the edge."""
        return min((rise - edge_ps for rise in self.rises), key=abs)

    def cycle_end(self) -> None:
        self.shift += self.ramp


def matched_codes(params: PlantParameters, ratio: int) -> tuple[int, int]:
    """Band and fine code nearest N x 250 MHz with the fine code nearest mid-range."""
    target = REF_PERIOD_PS / ratio / (1e3 / params.fastest_ghz)
    best = None
    for band in range(256):
        fine = round(((target / (1 + params.band_step) ** band) - 1) / params.fine_lsb)
        if 0 <= fine <= 511 and (best is None or abs(fine - 256) < abs(best[1] - 256)):
            best = (band, fine)
    if best is None:
        raise ValueError(f"no codes reach N = {ratio}")
    return best


def nominal() -> PlantParameters:
    return PlantParameters()


def narrowed(params: PlantParameters, fastest_ghz: float) -> PlantParameters:
    return replace(params, fastest_ghz=fastest_ghz)
