"""Corner names and sets: a process section, a supply and a temperature."""

from __future__ import annotations

import re
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff")
_NAME = re.compile(r"^(tt|ss|ff)_(\d+)p(\d+)V_(m?)(\d+)C$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CornerError(f"process {self.process!r} is not one of {', '.join(PROCESSES)}")
        if not 0.5 <= self.vdd <= 2.0:
            raise CornerError(f"supply {self.vdd} V is outside 0.5 to 2.0 V")

    @property
    def name(self) -> str:
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{volts}V_{temp}C"

    @property
    def section(self) -> str:
        return f"mos_{self.process}"


def parse(name: str) -> Corner:
    """A corner from its name, such as tt_1p20V_25C or ss_0p90V_m40C."""
    found = _NAME.match(name)
    if not found:
        raise CornerError(f"corner name {name!r} is not like tt_1p20V_25C")
    process, whole, fraction, minus, degrees = found.groups()
    temp = -float(degrees) if minus else float(degrees)
    corner = Corner(process, float(f"{whole}.{fraction}"), temp)
    if corner.name != name:
        raise CornerError(f"corner name {name!r} should be written {corner.name!r}")
    return corner


KIT_CORNERS = tuple(parse(name) for name in ("tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"))
