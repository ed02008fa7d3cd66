"""Input file errors"""

from pathlib import Path


class SourceError(Exception):
    """An error at a line of a hand-written input file"""

    def __init__(self, path, line, reason):
        self.path = Path(path)
        self.line = line
        self.reason = reason
        if line is None:
            super().__init__(f"{path}: {reason}")
        else:
            super().__init__(f"{path}:{line}: {reason}")
