"""The error that every reader of an input raises: its message names the offending key."""


class KeyedError(Exception):
    def __init__(self, key, problem):
        super().__init__(f"{key}: {problem}")
        self.key = key
        self.problem = problem

    # keeps the key and the problem when the error crosses a process boundary
    def __reduce__(self):
        return self.__class__, (self.key, self.problem)
