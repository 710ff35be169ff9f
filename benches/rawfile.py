"""Reader for ngspice raw files (binary or ASCII, real or complex, one or more plots).

A raw file that is cut short, names no variables, or holds fewer points than its header says is an
error (RawError), never a shorter result: the benches' figures must not come from half a run.
"""
import sys

import numpy as np


class RawError(Exception):
    pass


def _header(f):
    """Read header lines up to 'Binary:' or 'Values:'; return (fields, variables, kind)."""
    fields, names = {}, []
    while True:
        line = f.readline()
        if not line:
            if fields:
                raise RawError("raw file ends inside a header")
            return None
        text = line.decode("latin-1").strip()
        if not text:
            continue
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            n = int(fields["no. variables"])
            for _ in range(n):
                parts = f.readline().decode("latin-1").split()
                if len(parts) < 3:
                    raise RawError("raw file ends inside its variable list")
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            return fields, names, key
        else:
            fields[key] = value.strip()


def read(path):
    """Return a list of plots; each plot is a dict: name -> numpy array, plus '_plot' and '_flags'."""
    plots = []
    with open(path, "rb") as f:
        while True:
            head = _header(f)
            if head is None:
                break
            fields, names, kind = head
            if not names:
                raise RawError(f"{path}: a plot with no variables")
            npts = int(fields.get("no. points", "-1"))
            cplx = "complex" in fields.get("flags", "").lower()
            nvar = len(names)
            if kind == "binary":
                width = 2 if cplx else 1
                count = npts * nvar * width
                data = np.frombuffer(f.read(8 * count), dtype="<f8")
                if data.size != count:
                    raise RawError(f"{path}: {data.size} of {count} values: file cut short")
                data = data.reshape(npts, nvar, width)
                arr = data[..., 0] + 1j * data[..., 1] if cplx else data[..., 0]
            else:
                arr = np.empty((npts, nvar), dtype=complex if cplx else float)
                for p in range(npts):
                    for v in range(nvar):
                        line = f.readline().decode("latin-1").split()
                        if not line:
                            raise RawError(f"{path}: point {p} of {npts}: file cut short")
                        tok = line[-1] if v else line[1]
                        if cplx:
                            re, im = tok.split(",")
                            arr[p, v] = complex(float(re), float(im))
                        else:
                            arr[p, v] = float(tok)
            if npts < 1:
                raise RawError(f"{path}: a plot with no points")
            plot = {n: arr[:, i] for i, n in enumerate(names)}
            plot["_plot"] = fields.get("plotname", "")
            plot["_flags"] = fields.get("flags", "")
            plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def vector(plot, name):
    """A vector by name, accepting v(x) or x for node voltages; a missing one is an error."""
    name = name.lower()
    for key in (name, name[2:-1] if name.startswith("v(") else f"v({name})"):
        if key in plot:
            return plot[key]
    raise RawError(f"no vector {name} in plot {plot['_plot']!r}")


def check_log(path, phrases=("transient op",)):
    """An ngspice log that shows any of the phrases (by default: an operating point that fell back
    to a transient one) is an error."""
    with open(path, errors="replace") as f:
        text = f.read().lower()
    for msg in phrases:
        if msg in text:
            raise RawError(f"{path}: the log shows '{msg}'")


def cli(main, name):
    """Run a script's main; a bad or missing raw file is an error message and exit status 1."""
    try:
        main()
    except (RawError, OSError, ValueError) as e:
        print(f"{name}: {e}", file=sys.stderr)
        sys.exit(1)
