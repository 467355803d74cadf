import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
KINDS = {"time": "time", "frequency": "frequency"}


def raw_bytes(plots, binary=True, title="simmer test"):
    """An ngspice raw file of several plots, each a (plot name, {vector name: values}) pair.

    The first vector of each plot is its scale.
    """
    content = b""
    for plot_name, vectors in plots:
        names = list(vectors)
        columns = [np.asarray(vectors[name]) for name in names]
        points = len(columns[0])
        is_complex = any(np.iscomplexobj(column) for column in columns)
        header = [
            f"Title: {title}",
            "Date: Thu Jan  1 00:00:00  1970",
            "Command: ngspice-45",
            f"Plotname: {plot_name}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {len(names)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        header += [f"\t{index}\t{name}\t{KINDS.get(name, 'voltage')}" for index, name in enumerate(names)]
        header.append("Binary:" if binary else "Values:")
        content += ("\n".join(header) + "\n").encode()

        table = np.column_stack([column.astype(complex if is_complex else float) for column in columns])
        if binary:
            if is_complex:
                table = np.stack([table.real, table.imag], axis=-1)
            content += table.astype("<f8").tobytes()
        else:
            lines = []
            for point, row in enumerate(table):
                for index, value in enumerate(row):
                    text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                    lines.append(f"{point}\t{text}" if index == 0 else f"\t{text}")
            content += ("\n".join(lines) + "\n").encode()
    return content


def write_raw(path, plots, binary=True):
    path.write_bytes(raw_bytes(plots, binary))
    return path


def run_module(module, *arguments):
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=300,
    )


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"unexpected output line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def assert_no_figure(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr, result.stderr
