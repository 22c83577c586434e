"""The base of every refusal of ours."""


class Refusal(ValueError):
    """An input, a parameter or a result that the project will not take: the command line reports it as one
    line and exit status 2, where a bug of ours keeps its traceback."""
