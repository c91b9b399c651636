# Refused inputs

from __future__ import annotations


class InputError(ValueError):
    """An input that thaw refuses before any step runs: the file (or the command line), the key and the problem."""

    def __init__(self, file: str, key: str, problem: str):
        self.file = str(file)
        self.key = key
        self.problem = problem
        super().__init__(f"{self.file}: {key}: {problem}")
