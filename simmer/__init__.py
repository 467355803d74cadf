import resource
import sys


class MeasurementError(Exception):
    """A result that cannot give a figure: a bad input or a broken rule."""


def report(program, compute):
    """Print the figures that compute returns, or the reason there are none, and give the exit status."""
    try:
        figures = compute()
    except (MeasurementError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def simulation_cpu_minutes():
    """CPU time of every finished child process, which for a bench is its ngspice runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
