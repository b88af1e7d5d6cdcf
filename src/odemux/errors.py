"""Error types. Every message names the field (or tool) and the limit it broke."""


class OdemuxError(Exception):
    """Base of every error this library raises on purpose."""


class ParameterError(OdemuxError, ValueError):
    """A cell or bench parameter outside the kit's or the layout's limits."""


class UnknownKitError(OdemuxError, LookupError):
    """A kit name we do not support: reported as `nokit`."""


class UnknownCornerError(OdemuxError, LookupError):
    """A corner name outside the kit's corner sets."""


class InputFileError(OdemuxError, FileNotFoundError):
    """An input file (GDS, netlist) that does not exist; tools like Magic would read it as empty."""


class ToolMissingError(OdemuxError, RuntimeError):
    """An external tool (ngspice, klayout, magic) is not on this machine."""


class ToolFailedError(OdemuxError, RuntimeError):
    """An external tool ran but did not produce what it must."""


class SpecError(OdemuxError, ValueError):
    """spec/odemux.yaml or the unmet list is broken: names the file, the row and the field."""


class SetupError(OdemuxError, RuntimeError):
    """The machine is not ready for a run (a variable, the kit, a tool, a folder): says what to do."""


class RunBusyError(OdemuxError, RuntimeError):
    """Another run is working on the same cell in the same build folder."""
