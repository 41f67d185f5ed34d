class DacprimsError(Exception):
    """A request the library refuses. Nothing is written when one is raised."""


class KitError(DacprimsError):
    pass


class DeviceError(DacprimsError):
    pass


class PlacementError(DacprimsError):
    pass
