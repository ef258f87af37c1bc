from .device_array import Device, DeviceArray
from .guard_ring import GuardRing
from .mirror import Mirror

__all__ = ["Device", "DeviceArray", "GuardRing", "Mirror"]
