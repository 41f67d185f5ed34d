from dacprims.errors import DacprimsError, DeviceError, KitError, PlacementError

__all__ = ["DacprimsError", "DeviceError", "KitError", "PlacementError"]
