"""hatchmeter: sizes the odometer LDO and writes its views"""

from .spec import OdometerSpec, SpecError
from .sizing import size

__all__ = ["OdometerSpec", "SpecError", "size"]
