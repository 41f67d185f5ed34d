from dacprims.errors import DacprimsError


class AnalysisError(DacprimsError):
    """A table or waveform that cannot be measured."""
