import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas
from scipy.optimize import brentq

from hodac.backend.characterise import CORNERS, FIGURES, WIDTH, DeviceError

GRID = ("length", "vsb", "vds", "vgs")
SIZES = {"length": 4, "vsb": 3, "vds": 4, "vgs": 2}  # interpolation points along each axis
CHUNK = 4096
UNITS = {"length": "um", "vsb": "V", "vds": "V", "vgs": "V"}
KEYS = ("device", "corner", "temperature")


@dataclass(frozen=True)
class OperatingPoint:
    device: str
    corner: str
    temperature: float  # C
    length: float  # um
    vds: float  # |VDS|, V
    vsb: float  # |VSB|, V
    width: float  # um, every current, conductance, capacitance and noise density is for this width
    vgs: float
    id: float
    id_w: float  # A/um
    gm: float
    gm_id: float
    gds: float
    gm_gds: float
    gmb: float
    cgg: float  # intrinsic, as PSP reports it
    cgd: float
    cdg: float
    cdd: float
    css: float
    cds: float  # drain charge per source volt, which puts a right-half-plane zero in a cascode
    cgsol: float
    cgdol: float
    cjs: float
    cjd: float
    cgg_total: float  # gate to every other terminal, overlaps included
    cdd_total: float  # drain, gate overlap and junction included
    css_total: float  # source, gate overlap and junction included
    cgd_total: float  # gate charge per drain volt, the Miller capacitance
    cdg_total: float  # drain charge per gate volt, the feed-through of the gate drive
    ft: float  # Hz, unity current gain with the drain held
    vth: float
    vdsat: float
    sid: float  # A^2/Hz
    sfl: float  # A^2/Hz at 1 Hz


def span(axis, name):
    return f"{axis[0]:g} to {axis[-1]:g} {UNITS[name]}"


class Block:
    """Figures of one device at one corner and temperature on a full grid of length, vsb, vds and vgs."""

    # Interpolation is a tensor product of local Lagrange polynomials: cubic in log(length)
    # and vds, quadratic in vsb (its three points) and linear in vgs. ID and gm bend too much
    # between the steps of the length grid for a straight line. Each figure is interpolated
    # in log(value) wherever it is positive at every grid point used, because ID in weak
    # inversion is exponential in VGS. Elsewhere (ID near VDS 0, gm under GIDL, the small
    # capacitances that change sign) it is interpolated in value. VGS stays linear so that
    # gm/ID is monotonic between grid points of VGS, which the gm/ID search relies on.
    def __init__(self, axes, values):
        self.axes = {name: np.asarray(axis, dtype=float) for name, axis in zip(GRID, axes)}
        self.nodes = {name: np.log(axis) if name == "length" else axis for name, axis in self.axes.items()}
        self.values = values
        with np.errstate(divide="ignore", invalid="ignore"):
            self.logarithm = np.where(values > 0, np.log(values), np.nan)

    def figures(self, length, vsb, vds, vgs):
        length, vsb, vds, vgs = np.broadcast_arrays(length, vsb, vds, vgs)
        point = dict(length=np.log(length), vsb=vsb, vds=vds, vgs=vgs)
        stencils = [lagrange(self.nodes[name], point[name].reshape(-1), SIZES[name]) for name in GRID]
        result = np.empty((length.size, len(FIGURES)))
        for first in range(0, length.size, CHUNK):
            part = slice(first, first + CHUNK)
            weights = [weight[part] for weight, _ in stencils]
            corners = tuple(np.expand_dims(index[part], [n + 1 for n in range(len(GRID)) if n != axis])
                            for axis, (_, index) in enumerate(stencils))
            logarithm = np.einsum("pa,pb,pc,pd,pabcdf->pf", *weights, self.logarithm[corners])
            linear = np.einsum("pa,pb,pc,pd,pabcdf->pf", *weights, self.values[corners])
            result[part] = np.where(np.isfinite(logarithm), np.exp(logarithm), linear)
        result = result.reshape(length.shape + (len(FIGURES),))
        return {figure: result[..., column] for column, figure in enumerate(FIGURES)}


def lagrange(nodes, points, size):
    """Lagrange weights of up to size nodes around each point, and the indices of those nodes."""
    size = min(size, len(nodes))
    cell = np.clip(np.searchsorted(nodes, points) - 1, 0, len(nodes) - 2)
    index = np.clip(cell - (size // 2 - 1), 0, len(nodes) - size)[:, None] + np.arange(size)
    chosen = nodes[index]
    weights = np.ones(index.shape)
    for j in range(size):
        for k in range(size):
            if k != j:
                weights[:, j] *= (points - chosen[:, k]) / (chosen[:, j] - chosen[:, k])
    return weights, index


def derived(figures, width):
    with np.errstate(divide="ignore", invalid="ignore"):
        figures["id_w"] = figures["id"] / width
        figures["gm_id"] = figures["gm"] / figures["id"]
        figures["gm_gds"] = figures["gm"] / figures["gds"]
        figures["cgg_total"] = figures["cgg"] + figures["cgsol"] + figures["cgdol"]
        figures["cdd_total"] = figures["cdd"] + figures["cgdol"] + figures["cjd"]
        figures["css_total"] = figures["css"] + figures["cgsol"] + figures["cjs"]
        figures["cgd_total"] = figures["cgd"] + figures["cgdol"]
        figures["cdg_total"] = figures["cdg"] + figures["cgdol"]
        # The gate drive reaches the drain through cdg_total as well as through gm, which
        # moves the unity current gain 7 to 12 % above gm / (2 pi cgg_total).
        figures["ft"] = figures["gm"] / (2 * math.pi * np.sqrt(figures["cgg_total"] ** 2
                                                               - figures["cdg_total"] ** 2))
    return figures


class DeviceTables:
    def __init__(self, frame, width=WIDTH):
        self.width = width
        missing = [name for name in KEYS + GRID + tuple(FIGURES) if name not in frame.columns]
        if missing:
            raise DeviceError(f"the table has no column {', '.join(missing)}")
        if frame.empty:
            raise DeviceError("the table is empty")
        numbers = {}
        for name in ("temperature",) + GRID + tuple(FIGURES):
            try:
                numbers[name] = np.asarray(frame[name], dtype=float)
            except (TypeError, ValueError):
                raise DeviceError(f"the table's column {name} is not all numbers") from None
            if not np.all(np.isfinite(numbers[name])):
                raise DeviceError(f"the table's column {name} has a value that is not finite")
        if np.any(numbers["length"] <= 0):
            raise DeviceError("the table has a length of 0 um or less")

        self.blocks = {}
        frame = frame.assign(**numbers)
        for key, block in frame.groupby(list(KEYS), sort=True):
            self.blocks[key] = self.build(key, block)

    @staticmethod
    def build(key, block):
        label = f"{key[0]} {key[1]} {key[2]:g} C"
        axes = [np.unique(block[name].to_numpy()) for name in GRID]
        for name, axis in zip(GRID, axes):
            if len(axis) < 2:
                raise DeviceError(f"{label}: the table has one {name} only, {axis[0]:g} {UNITS[name]}")
        if block.duplicated(list(GRID)).any():
            raise DeviceError(f"{label}: the table has a grid point twice")
        full = math.prod(len(axis) for axis in axes)
        if len(block) != full:
            holes = pandas.MultiIndex.from_product(axes, names=GRID).difference(
                pandas.MultiIndex.from_frame(block[list(GRID)]))
            hole = ", ".join(f"{name} {value:g} {UNITS[name]}" for name, value in zip(GRID, holes[0]))
            raise DeviceError(f"{label}: the grid has {len(block)} of {full} points, the first hole is at {hole}")
        block = block.sort_values(list(GRID))
        values = block[list(FIGURES)].to_numpy(dtype=float).reshape([len(axis) for axis in axes] + [len(FIGURES)])
        return Block(axes, values)

    # LOOKUP
    def find(self, device, corner, temperature):
        devices = sorted({key[0] for key in self.blocks})
        if device not in devices:
            raise DeviceError(f"device {device!r} is not in the tables, which hold {', '.join(devices)}")
        corners = sorted({key[1] for key in self.blocks if key[0] == device})
        if corner not in corners:
            raise DeviceError(f"corner {corner!r} is not in the tables of {device}, which hold {', '.join(corners)}")
        temperatures = sorted(key[2] for key in self.blocks if key[:2] == (device, corner))
        matches = [value for value in temperatures if math.isclose(value, temperature, rel_tol=0, abs_tol=1e-9)]
        if not matches:
            known = ", ".join(f"{value:g}" for value in temperatures)
            raise DeviceError(f"temperature {temperature:g} C is not in the tables of {device} at {corner}, "
                              f"which hold {known} C")
        return self.blocks[(device, corner, matches[0])]

    @staticmethod
    def check(block, **point):
        for name, value in point.items():
            axis = block.axes[name]
            if not axis[0] <= value <= axis[-1]:
                raise DeviceError(f"{name} {value:g} {UNITS[name]} is outside the table, {span(axis, name)}")

    def curve(self, device, corner, temperature, length, vds, vsb):
        """Every figure over the table's VGS grid at one length, VDS and VSB, as a DataFrame."""
        block = self.find(device, corner, temperature)
        self.check(block, length=length, vsb=vsb, vds=vds)
        vgs = block.axes["vgs"]
        figures = derived(block.figures(length, vsb, vds, vgs), self.width)
        return pandas.DataFrame({"vgs": vgs, **figures})

    def lookup(self, device, corner, temperature, length, vds, vsb, *, gm_id=None, vgs=None, id_w=None):
        """Every figure at one operating point, for one finger of the table's width.

        The point is set by exactly one of vgs, gm_id or id_w. gm/ID against VGS
        peaks in weak inversion and falls in strong inversion, and at low VGS and
        high VDS leakage can pull it down again, so one gm/ID can be met at two
        VGS. The lookup returns the VGS on the branch above the peak (the
        operating branch). ID/W is solved the same way above the least ID of the
        curve. A gm/ID above the peak or below its value at the top of the VGS
        grid, and an ID/W outside the curve, fail with the reachable range.
        """
        given = {name: value for name, value in (("gm_id", gm_id), ("vgs", vgs), ("id_w", id_w)) if value is not None}
        if len(given) != 1:
            raise DeviceError("a lookup needs exactly one of gm_id, vgs and id_w")
        block = self.find(device, corner, temperature)
        self.check(block, length=length, vsb=vsb, vds=vds)
        if vgs is not None:
            self.check(block, vgs=vgs)
        else:
            vgs = self.solve(block, length, vsb, vds, gm_id, id_w)
        figures = derived(block.figures(length, vsb, vds, vgs), self.width)
        figures = {name: float(value) for name, value in figures.items()}
        return OperatingPoint(device=device, corner=corner, temperature=float(temperature), length=float(length),
                              vds=float(vds), vsb=float(vsb), width=self.width, vgs=float(vgs), **figures)

    def solve(self, block, length, vsb, vds, gm_id, id_w):
        grid = block.axes["vgs"]

        def measure(vgs):
            figures = derived(block.figures(length, vsb, vds, vgs), self.width)
            return figures["gm_id"] if gm_id is not None else figures["id_w"]

        curve = measure(grid)
        if gm_id is not None:
            name, target, unit, rising = "gm/ID", gm_id, "/V", False
        else:
            name, target, unit, rising = "ID/W", id_w, "A/um", True
        where = f"length {length:g} um, vds {vds:g} V, vsb {vsb:g} V"
        if not np.all(np.isfinite(curve)):
            raise DeviceError(f"{name} is not defined over the whole VGS grid at {where}")
        start = int(np.argmin(curve) if rising else np.argmax(curve))
        low, high = sorted((curve[start], curve[-1]))
        if not low <= target <= high:
            raise DeviceError(f"{name} {target:g} {unit} is outside the reachable range at {where}, "
                              f"{low:.4g} to {high:.4g} {unit}")

        # Between grid points the curve is monotonic, so the root is bracketed by the first crossing.
        branch = curve[start:] >= target if rising else curve[start:] <= target
        index = start + int(np.argmax(branch))
        if curve[index] == target:
            return grid[index]
        return brentq(lambda vgs: float(measure(vgs)) - target, grid[index - 1], grid[index], xtol=1e-12)


def load(corners=CORNERS, folder="build/devices", width=WIDTH):
    frames = []
    for corner in corners:
        path = Path(folder) / f"{corner}.pkl"
        if not path.is_file():
            raise DeviceError(f"{path}: no such file, run `hodac characterise` to write the device tables")
        try:
            frame = pandas.read_pickle(path)
        except Exception as error:
            raise DeviceError(f"{path}: cannot read the table, {error}") from None
        if not isinstance(frame, pandas.DataFrame):
            raise DeviceError(f"{path}: holds a {type(frame).__name__}, not a table")
        if "corner" not in frame.columns or set(frame["corner"]) != {corner}:
            raise DeviceError(f"{path}: the table is not of corner {corner} alone")
        frames.append(frame)
    try:
        return DeviceTables(pandas.concat(frames, ignore_index=True), width)
    except DeviceError as error:
        raise DeviceError(f"{folder}: {error}") from None
