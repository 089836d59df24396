class GistwireError(Exception):
    """An error that the command reports as one line, naming the file and the problem."""


class ReportError(GistwireError):
    pass
