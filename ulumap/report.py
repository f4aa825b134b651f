"""Printing of bench figures as the sign-off reads them."""

import argparse
import sys

from . import rawfile, waveforms


def figures(measure, *arguments):
    """Run a measurement and print its figures as 'name = value'. Returns the exit code, 2 when it can't measure."""
    try:
        found = measure(*arguments)
    except (rawfile.RawError, waveforms.WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def command(measure, description, argv=None):
    """A command whose one argument is the raw file of a bench."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("raw", help="raw file written by the bench")
    return figures(measure, parser.parse_args(argv).raw)
