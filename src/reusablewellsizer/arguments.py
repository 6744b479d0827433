import argparse


class Parser(argparse.ArgumentParser):
    """Reports a bad option in one line, as every other bad input is reported."""

    def error(self, message):
        self.exit(2, f"error: {self.prog}: {message} (see {self.prog} --help)\n")
