from .primitives import Device, DeviceArray, GuardRing, Mirror

__all__ = ["Device", "DeviceArray", "GuardRing", "Mirror"]
