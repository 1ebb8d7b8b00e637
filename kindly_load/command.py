import os
import sys


class CommandBench:
    """Failure and environment handling shared by the command benches that signoff runs."""

    def __init__(self, name):
        self.name = name

    def fail(self, message):
        print(f"{self.name}: {message}", file=sys.stderr)
        sys.exit(1)

    def environment(self, variable):
        value = os.environ.get(variable)
        if not value:
            self.fail(f"{variable} is not set; run this through signoff")
        return value
