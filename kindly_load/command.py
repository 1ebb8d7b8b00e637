import os
import subprocess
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

    def run(self, command, log, timeout, cwd, env=None):
        """Run a tool with its output in log, and fail the bench unless it ends well; returns the log."""
        try:
            with open(log, "w") as stream:
                result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                        timeout=timeout)
        except subprocess.TimeoutExpired:
            self.fail(f"{command[0]} ran past {timeout} s, see {log}")
        except OSError as error:
            self.fail(f"{command[0]} can't run: {error}")
        if result.returncode != 0:
            self.fail(f"{command[0]} failed, see {log}")
        return open(log, errors="replace").read()
