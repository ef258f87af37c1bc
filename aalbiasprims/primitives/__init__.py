from .device_array import Device, DeviceArray
from .guard_ring import GuardRing
from .mirror import Mirror
from .resistor_array import ResistorArray

__all__ = ["Device", "DeviceArray", "GuardRing", "Mirror", "ResistorArray"]
