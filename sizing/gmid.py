import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = [
    "l_um", "w_um", "ng", "vgs_v", "vds_v", "vsb_v",
    "id_per_um_a", "gm_per_um_s", "gmb_per_um_s", "gds_per_um_s",
    "gm_id_per_v", "gm_gds", "cgg_per_um_f", "ft_hz", "vth_v", "vdsat_v",
]

ALIASES = {
    "l": "l_um", "w": "w_um", "vgs": "vgs_v", "vds": "vds_v", "vsb": "vsb_v",
    "id_per_um": "id_per_um_a", "gm_per_um": "gm_per_um_s", "gmb_per_um": "gmb_per_um_s",
    "gds_per_um": "gds_per_um_s", "gm_id": "gm_id_per_v", "cgg_per_um": "cgg_per_um_f",
    "ft": "ft_hz", "vth": "vth_v", "vdsat": "vdsat_v",
}

# These span decades along the sweep, so they are interpolated on a log scale.
LOGARITHMIC = {"id_per_um_a", "gm_per_um_s", "gmb_per_um_s", "gds_per_um_s", "ft_hz"}

BIAS_TOLERANCE = 1e-6


class TableError(ValueError):
    pass


@dataclass
class Table:
    path: Path
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def table_path(folder, device, process, temp):
    return Path(folder) / f"{device}_{process}_{temp}.csv"


def load(folder, device, process, temp):
    path = table_path(folder, device, process, temp)
    if not path.is_file():
        raise FileNotFoundError(f"gm/id table not found: {path} (make gmid writes it)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise TableError(f"{path}: empty file")

    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")

    rows = [(number, line) for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if not rows:
        raise TableError(f"{path}: no data rows")
    data = np.empty((len(rows), len(header)))
    for index, (number, line) in enumerate(rows):
        cells = line.split(",")
        if len(cells) != len(header):
            raise TableError(f"{path} line {number}: {len(cells)} cells for {len(header)} columns")
        try:
            data[index] = [float(cell) for cell in cells]
        except ValueError as error:
            raise TableError(f"{path} line {number}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite value")
    return Table(path, {name: data[:, index] for index, name in enumerate(header)})


def column(table, quantity):
    name = ALIASES.get(quantity, quantity)
    if name not in table.columns:
        raise KeyError(f"unknown quantity {quantity!r}; columns are {', '.join(table.columns)}")
    return name


def curve(table, l_um, vds_v, vsb_v):
    selected = np.ones(len(table["vgs_v"]), dtype=bool)
    for name, value in [("l_um", l_um), ("vds_v", vds_v), ("vsb_v", vsb_v)]:
        swept = np.unique(table[name])
        if not np.any(np.abs(swept - value) < BIAS_TOLERANCE):
            values = ", ".join(f"{v:g}" for v in swept)
            raise ValueError(f"{name} = {value:g} is not swept in {table.path} (swept: {values})")
        selected &= np.abs(table[name] - value) < BIAS_TOLERANCE
    order = np.argsort(table["vgs_v"][selected])
    return {name: values[selected][order] for name, values in table.columns.items()}


def branch(points):
    # Longest run of falling gm/id along vgs, from weak towards strong inversion.
    # Deep below threshold the model's current sinks into numerical noise, so the run
    # is what separates the usable curve from that tail.
    falling = np.diff(points["gm_id_per_v"]) < 0
    best_start, best_length, start = 0, 0, None
    for index, down in enumerate(np.append(falling, False)):
        if down and start is None:
            start = index
        elif not down and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    if best_length < 1:
        raise ValueError("gm/id never falls along the vgs sweep")
    return slice(best_start, best_start + best_length + 1)


def lookup(table, quantity, l_um, vds_v, vsb_v, *, gm_id=None, id_per_um=None):
    if (gm_id is None) == (id_per_um is None):
        raise TypeError("give exactly one of gm_id or id_per_um")
    name = column(table, quantity)
    points = curve(table, l_um, vds_v, vsb_v)
    part = branch(points)

    if gm_id is not None:
        # gm/id falls along the branch, so both axes are reversed for np.interp.
        axis = points["gm_id_per_v"][part][::-1]
        values = points[name][part][::-1]
        target, label = gm_id, "gm/id"
    else:
        current = points["id_per_um_a"][part]
        if np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise ValueError(f"drain current is not rising along the branch in {table.path}")
        axis = np.log(current)
        values = points[name][part]
        if id_per_um <= 0:
            raise ValueError("id_per_um must be positive")
        target, label = math.log(id_per_um), "log current density"

    if not axis[0] <= target <= axis[-1]:
        low, high = axis[0], axis[-1]
        if id_per_um is not None:
            low, high, shown = math.exp(low), math.exp(high), id_per_um
        else:
            shown = gm_id
        raise ValueError(f"{label} {shown:g} outside the swept range {low:g} to {high:g} "
                         f"at l = {l_um:g} um, vds = {vds_v:g} V, vsb = {vsb_v:g} V")

    if name in LOGARITHMIC and np.all(values > 0):
        return float(np.exp(np.interp(target, axis, np.log(values))))
    return float(np.interp(target, axis, values))


def width_for(table, current_a, gm_id, l_um, vds_v, vsb_v):
    if current_a <= 0:
        raise ValueError("current_a must be positive")
    return current_a / lookup(table, "id_per_um_a", l_um, vds_v, vsb_v, gm_id=gm_id)


def gm_id_at(table, l_um, vds_v, vsb_v, *, id_per_um):
    return lookup(table, "gm_id_per_v", l_um, vds_v, vsb_v, id_per_um=id_per_um)
