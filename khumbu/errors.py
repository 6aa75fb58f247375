class MeasurementError(Exception):
    """Base class for every failure of a measurement."""


class SpiceDataError(MeasurementError):
    """An ngspice output file or log is missing, truncated or garbled."""


class FigureError(MeasurementError):
    """A figure line cannot be read."""


class ToneError(MeasurementError):
    """A waveform window cannot give a tone or a mean."""


class CompressionError(MeasurementError):
    """A drive sweep gives no defined compression point."""


class StabilityError(MeasurementError):
    """S-parameters cannot give a stability figure."""


class OfdmError(MeasurementError):
    """An OFDM record cannot be built or demodulated."""


class CornerError(MeasurementError):
    """No worst corner can be picked."""


class MismatchError(MeasurementError):
    """Mismatch samples cannot be split into their causes."""


class LinearityError(MeasurementError):
    """A gain table cannot give a phase change or an EVM."""


class RunFolderError(MeasurementError):
    """A run folder lacks a file, or holds one that cannot be read."""


class TouchstoneError(MeasurementError):
    """A Touchstone file cannot be written or read back."""


class ModelError(MeasurementError):
    """The behavioural model cannot be fitted, run or read."""
