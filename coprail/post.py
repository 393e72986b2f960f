"""Shared parts of the post scripts."""
import math
import os
import sys
from pathlib import Path

from coprail.measure import MeasureError
from coprail.waveform import WaveformError

SETTLED_SPAN = 100e-9


def once(method):
    """A property computed on first use, keeping its value or its error."""
    key = "_" + method.__name__

    def get(self):
        if key not in self.__dict__:
            try:
                self.__dict__[key] = (method(self), None)
            except ValueError as error:
                self.__dict__[key] = (None, error)
        value, error = self.__dict__[key]
        if error is not None:
            raise error
        return value

    return property(get)


def tail(start, stop, span=SETTLED_SPAN):
    """The last span of the phase from start to stop."""
    if stop - start < span:
        raise MeasureError(f"phase from {start:.4g} to {stop:.4g} s is shorter than {span * 1e9:.0f} ns")
    return stop - span, stop


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(figures):
    """Print each figure as 'name = number' and each failure on stderr; return the exit status.

    A figure whose event is missing is left out with a 'not measured' line, so that signoff fails
    its row as not measured while the other rows keep their figures (signoff voids every figure
    of a run whose post prints an error). A table that can't be read fails the whole run.
    """
    status = 0
    for name, figure in figures.items():
        try:
            value = figure()
            if not math.isfinite(value):
                raise MeasureError(f"result is {value}")
        except WaveformError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        except ValueError as error:
            # not an error of the run: signoff fails this figure's rows as not measured
            print(f"not measured: {name}: {error}", file=sys.stderr)
            continue
        except Exception as error:
            print(f"error: {name}: {type(error).__name__}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value:.6g}")
    return status


def main(build):
    """Run a post script: build(folder) gives its figures by name."""
    try:
        folder = run_folder()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(build(folder))
