from .primitives import CascodeMirror, Device, DeviceArray, GuardRing, Mirror, ResistorArray

__all__ = ["CascodeMirror", "Device", "DeviceArray", "GuardRing", "Mirror", "ResistorArray"]
