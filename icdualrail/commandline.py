"""Command-line parser"""

import argparse
import sys


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors are one line after the command's prefix, with exit code 2.

    The prefix defaults to the first word of prog, which is what a sub-command's parser inherits.
    """

    def __init__(self, *args, prefix=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.prefix = prefix or self.prog.split()[0]

    def error(self, message):
        print(f"{self.prefix}: {message}", file=sys.stderr)
        sys.exit(2)
