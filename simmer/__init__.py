import resource
import sys


class MeasurementError(Exception):
    """No figure, from a bad input or a broken rule."""


def report(program, compute):
    """Print the figures, or why there are none, and return the exit status."""
    try:
        figures = compute()
    except (MeasurementError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def simulation_cpu_minutes():
    """CPU minutes of the finished child processes, for a bench its ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
