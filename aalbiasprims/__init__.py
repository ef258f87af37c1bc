from .primitives import Device, DeviceArray, GuardRing, Mirror, ResistorArray

__all__ = ["Device", "DeviceArray", "GuardRing", "Mirror", "ResistorArray"]
