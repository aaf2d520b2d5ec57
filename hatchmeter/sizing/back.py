"""Sensor back end sizing: ring oscillator, counter, DONE latch and measurement control"""

from __future__ import annotations

from ..circuits import back as circuit
from ..circuits.front import start_delayed
from ..spec import OdometerSpec


def size(spec: OdometerSpec, reasoning: list) -> dict:
    return {"devices": circuit.devices(spec.back, start_delayed(spec.front))}
