"""Reading ngspice raw files (binary or ascii) through spicelib, with checks.

spicelib's ``RawRead`` does the reading. Before it, the file's headers are parsed here to check
that every plot holds the data its header announces (a run killed while writing, or a file cut
short, is refused rather than read as a shorter record), and after it the time axis and the
requested traces are checked to be finite and the time to be non-decreasing.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .errors import EkxError

_KNOWN_DIALECTS = ("ngspice", "ltspice", "qspice", "xyce")


@dataclass
class _PlotHeader:
    plotname: str
    flags: str
    n_vars: int
    n_points: int
    names: list[str]
    kind: str  # "binary" or "values"
    data_offset: int
    command: str = ""


@dataclass
class Record:
    """One transient plot of a raw file: its time axis and the traces that were asked for.

    ``trace(name)`` finds a trace by the names ngspice gives it: ``v(xi)`` or ``xi`` for a node,
    ``i(vdd)`` or ``vdd#branch`` for a voltage source's current, case-insensitive.
    """

    path: Path
    title: str
    time: np.ndarray
    traces: dict[str, np.ndarray] = field(default_factory=dict)
    names: list[str] = field(default_factory=list)

    @property
    def t_end(self) -> float:
        return float(self.time[-1])

    def trace(self, name: str) -> np.ndarray:
        key = _resolve(name, self.traces.keys())
        if key is None:
            raise EkxError(f"{self.path}: trace {name!r} was not read (ask for it in read_raw)")
        return self.traces[key]


def _candidates(name: str) -> list[str]:
    """The spellings under which ngspice may have stored a node voltage or a branch current."""
    n = name.strip().lower().replace(" ", "")
    out = [n]
    m = re.fullmatch(r"v\((.+)\)", n)
    if m and "," not in m.group(1):
        out.append(m.group(1))
    m = re.fullmatch(r"i\((.+)\)", n)
    if m:
        out.append(m.group(1) + "#branch")
    m = re.fullmatch(r"(.+)#branch", n)
    if m:
        out.append(f"i({m.group(1)})")
    if not re.fullmatch(r"[vi]\(.+\)", n) and "#" not in n:
        out.append(f"v({n})")
    return out


def _resolve(name: str, available) -> str | None:
    low = {a.lower(): a for a in available}
    for c in _candidates(name):
        if c in low:
            return low[c]
    return None


def _read_headers(path: Path) -> tuple[str, list[_PlotHeader]]:
    """Parse every plot's header of an ngspice raw file and check its data is all there."""
    data = path.read_bytes()
    if len(data) == 0:
        raise EkxError(f"{path}: empty file")
    if data[:2] in (b"\xff\xfe", b"\xfe\xff") or data[1:2] == b"\x00":
        # UTF-16 header (LTspice): spicelib checks the data size itself.
        return "", []
    plots: list[_PlotHeader] = []
    pos = 0
    title = ""
    while pos < len(data):
        # skip blank lines between plots
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        if pos >= len(data):
            break
        hdr: dict[str, str] = {}
        names: list[str] = []
        kind = None
        in_vars = False
        while True:
            nl = data.find(b"\n", pos)
            if nl < 0:
                raise EkxError(f"{path}: truncated raw file: header of plot {len(plots) + 1} "
                               "has no 'Binary:' or 'Values:' line")
            line = data[pos:nl].decode("utf-8", errors="replace").rstrip("\r")
            pos = nl + 1
            low = line.strip().lower()
            if low in ("binary:", "values:"):
                kind = low[:-1]
                break
            if in_vars:
                parts = line.split()
                if len(parts) >= 2 and parts[0].isdigit():
                    names.append(parts[1])
                    continue
                in_vars = False
            k, sep, v = line.partition(":")
            if not sep:
                raise EkxError(f"{path}: unreadable header line {line!r}")
            k = k.strip().lower()
            if k == "variables":
                in_vars = True
                continue
            hdr[k] = v.strip()
        try:
            n_vars = int(hdr["no. variables"])
            n_points = int(hdr["no. points"])
        except (KeyError, ValueError):
            raise EkxError(f"{path}: header of plot {len(plots) + 1} lacks 'No. Variables' or "
                           "'No. Points'") from None
        if len(names) != n_vars:
            raise EkxError(f"{path}: header lists {len(names)} variables, 'No. Variables' says "
                           f"{n_vars}")
        flags = hdr.get("flags", "real").lower()
        if not title:
            title = hdr.get("title", "")
        ph = _PlotHeader(hdr.get("plotname", ""), flags, n_vars, n_points, names, kind, pos,
                         hdr.get("command", ""))
        plots.append(ph)
        if kind == "binary":
            width = 16 if "complex" in flags else 8
            need = n_points * n_vars * width
            have = len(data) - pos
            if have < need:
                raise EkxError(f"{path}: truncated raw file: plot {len(plots)} "
                               f"({ph.plotname}) announces {n_points} points of {n_vars} "
                               f"variables ({need} bytes), the file holds {have} bytes")
            pos += need
        else:
            # ascii: one line per value, the first of each point carrying its index
            count = 0
            while pos < len(data) and count < n_points * n_vars:
                nl = data.find(b"\n", pos)
                if nl < 0:
                    nl = len(data)
                line = data[pos:nl].strip()
                if line:
                    if line[:1].isalpha():
                        break  # next plot's header
                    count += 1
                pos = nl + 1
            if count < n_points * n_vars:
                raise EkxError(f"{path}: truncated raw file: plot {len(plots)} "
                               f"({ph.plotname}) announces {n_points} points of {n_vars} "
                               f"variables, the file holds {count} values")
    if not plots:
        raise EkxError(f"{path}: no plot in file")
    return title, plots


def read_raw(path: str | Path, names: list[str] | tuple[str, ...]) -> Record:
    """Read the first transient plot of an ngspice raw file, with the traces ``names``.

    Raises EkxError for a missing or unreadable file, a truncated file (fewer data than the
    header announces), a file with no transient plot, a trace that is not in the file (the
    message lists what is), or non-finite or decreasing values.
    """
    path = Path(path)
    if not path.is_file():
        raise EkxError(f"{path}: no such raw file")
    title, headers = _read_headers(path)
    plot_index = 0
    dialect = None
    if headers:
        tran = [i for i, h in enumerate(headers) if "transient" in h.plotname.lower()]
        if not tran:
            raise EkxError(f"{path}: no transient plot (plots: "
                           f"{', '.join(h.plotname for h in headers)})")
        plot_index = tran[0]
        cmd = headers[plot_index].command.lower()
        if not any(d in cmd for d in _KNOWN_DIALECTS):
            dialect = "ngspice"
        if "complex" in headers[plot_index].flags:
            raise EkxError(f"{path}: the transient plot holds complex data")
        available = headers[plot_index].names
    else:
        available = None

    try:
        hdr_only = RawRead(path, traces_to_read=None, dialect=dialect, verbose=False)
        plot = hdr_only.plots[plot_index]
        available = plot.get_trace_names()
    except Exception as err:  # spicelib raises several kinds; all mean an unreadable file
        raise EkxError(f"{path}: spicelib cannot read the file: {err}") from None

    axis_name = available[0]
    wanted: dict[str, str] = {}
    for n in names:
        key = _resolve(n, available[1:])
        if key is None:
            shown = ", ".join(available[1:40]) + (" ..." if len(available) > 41 else "")
            raise EkxError(f"{path}: no trace {n!r} in the file (it has: {shown})")
        wanted[n] = key
    try:
        raw = RawRead(path, traces_to_read=[axis_name] + sorted(set(wanted.values())),
                      dialect=dialect, verbose=False)
        plot = raw.plots[plot_index]
        t = np.asarray(plot.get_axis(), dtype=float)
        traces = {key: np.asarray(plot.get_wave(key), dtype=float) for key in set(wanted.values())}
    except EkxError:
        raise
    except Exception as err:
        raise EkxError(f"{path}: spicelib cannot read the data: {err}") from None

    if t.size < 3:
        raise EkxError(f"{path}: only {t.size} time points")
    if not np.all(np.isfinite(t)):
        raise EkxError(f"{path}: the time axis holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise EkxError(f"{path}: the time axis decreases (not a single transient run)")
    for key, y in traces.items():
        if y.shape != t.shape:
            raise EkxError(f"{path}: trace {key!r} has {y.size} points, time has {t.size}")
        if not np.all(np.isfinite(y)):
            raise EkxError(f"{path}: trace {key!r} holds non-finite values")
    rec = Record(path=path, title=title, time=t, names=list(available))
    rec.traces = traces
    return rec
