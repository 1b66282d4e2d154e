"""gm/ID tables of the kit's transistors"""

import math
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit, runner
from .render import render
from .sim import SimError
from .spec import read_section

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
SIGNS = {"nfet": 1, "pfet": -1}
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "capbd", "vth", "vdsat")
DONE = "TABLES DONE"
NOISE_DONE = "NOISE TABLE DONE"
TABLE_FILE = "table.npz"
NOISE_FILE = "noise.npz"
# A lookup this close to a grid end is rounding, and is read at the end
SLACK = 1e-9
# Drain noise is read in a band this narrow about this frequency
NOISE_HZ = 1e4
NOISE_BAND_HZ = 20.0


class TableError(ValueError):
    pass


def _axis(values, name, where):
    if not isinstance(values, list) or len(values) < 2:
        raise TableError(f"{where}: '{name}' must be a list of at least two numbers")
    for value in values:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise TableError(f"{where}: '{name}' holds {value!r}, which is not a number")
    values = [float(value) for value in values]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TableError(f"{where}: '{name}' must rise")
    return tuple(values)


def _range(values, name, where):
    if not isinstance(values, list) or len(values) != 3:
        raise TableError(f"{where}: '{name}' must be [start, stop, step]")
    start, stop, step = _axis([values[0], values[1]], name, where) + (values[2],)
    if not isinstance(step, (int, float)) or isinstance(step, bool) or not 0 < step <= stop - start:
        raise TableError(f"{where}: '{name}' step must be positive and within the range")
    count = round((stop - start) / step)
    if abs(start + count * step - stop) > 1e-9:
        raise TableError(f"{where}: '{name}' range {start} to {stop} is not a whole number of {step} steps")
    return tuple(round(start + i * step, 9) for i in range(count + 1)), float(step)


@dataclass(frozen=True)
class Grid:
    vgs: tuple
    vgs_step: float
    vds: tuple
    vds_step: float
    vsb: tuple
    widths: dict
    lengths: dict
    noise_vgs: tuple = ()
    noise_vds: tuple = ()

    def devices(self, kind):
        return [Device(f"w{i}l{j}", w, l) for i, w in enumerate(self.widths[kind])
                for j, l in enumerate(self.lengths[kind])]


@dataclass(frozen=True)
class Device:
    name: str
    w: float
    l: float


def load_grid(path):
    path = Path(path)
    data = read_section(path, "tables", TableError)
    where = f"{path} [tables]"
    known = {"vgs", "vds", "vsb", "noise_vgs", "noise_vds"} | {f"{kind}_{axis}" for kind in MODELS
                                                              for axis in ("w", "l")}
    unknown = sorted(set(data) - known)
    if unknown:
        raise TableError(f"{where}: unknown key {', '.join(unknown)}")
    missing = sorted(known - set(data))
    if missing:
        raise TableError(f"{where}: missing {', '.join(missing)}")
    vgs, vgs_step = _range(data["vgs"], "vgs", where)
    vds, vds_step = _range(data["vds"], "vds", where)
    if vgs[0] != 0 or vds[0] <= 0:
        raise TableError(f"{where}: vgs must start at 0 and vds above 0")
    widths = {kind: _axis(data[f"{kind}_w"], f"{kind}_w", where) for kind in MODELS}
    lengths = {kind: _axis(data[f"{kind}_l"], f"{kind}_l", where) for kind in MODELS}
    for kind, model in MODELS.items():
        try:
            kit.check_device(model, min(widths[kind]), min(lengths[kind]))
        except kit.KitError as error:
            raise TableError(f"{where}: {error}") from error
    noise_vgs = _range(data["noise_vgs"], "noise_vgs", where)[0]
    noise_vds = _axis(data["noise_vds"], "noise_vds", where)
    for name, values, axis in (("noise_vgs", noise_vgs, vgs), ("noise_vds", noise_vds, vds)):
        if any(min(abs(np.array(axis) - value)) > 1e-9 for value in values):
            raise TableError(f"{where}: every {name} point must be a point of the {name[6:]} grid")
    return Grid(vgs, vgs_step, vds, vds_step, _axis(data["vsb"], "vsb", where), widths, lengths,
                noise_vgs, noise_vds)


def read_raw(path, names, points):
    """Vectors of an ngspice binary raw file with exactly the expected names and points"""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SimError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.M))
    try:
        count = int(fields["No. Variables"])
        rows = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimError(f"{path}: header lacks the variable or point count") from error
    if "real" not in fields.get("Flags", ""):
        raise SimError(f"{path}: expected real data, flags are '{fields.get('Flags')}'")
    if "\nVariables:\n" not in header:
        raise SimError(f"{path}: no list of variables")
    variables = [line for line in header.split("\nVariables:\n", 1)[1].split("\n") if line.strip()]
    if len(variables) != count:
        raise SimError(f"{path}: the header counts {count} variables and lists {len(variables)}")
    # ngspice wraps device probes as i(@m...) or v(@m...) by their unit
    found = [re.sub(r"^[iv]\((@.*)\)$", r"\1", line.split()[1].lower()) if len(line.split()) >= 2 else ""
             for line in variables]
    if len(set(found)) != len(found):
        raise SimError(f"{path}: a variable is listed twice")
    if rows != points or rows < 1:
        raise SimError(f"{path}: {rows} points, expected {points}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * rows * 8:
        raise SimError(f"{path}: {len(body)} bytes of data, expected {count * rows * 8}; the file is cut short or padded")
    values = np.frombuffer(body, dtype="<f8").reshape(rows, count)
    if not np.all(np.isfinite(values)):
        raise SimError(f"{path}: holds values that are not finite")
    if points < 1:
        raise SimError(f"{path}: holds no points")
    columns = {}
    for name in names:
        if name.lower() not in found:
            raise SimError(f"{path}: no vector {name}")
        columns[name] = values[:, found.index(name.lower())]
    return columns


def vector(model, device, quantity):
    return f"@m.x{device.name}.m{model}[{quantity}]"


def job(kind, corner, grid, folder):
    model = MODELS[kind]
    devices = grid.devices(kind)
    models = corner.models()
    deck = render(
        "tables.sp.j2", model=model, corner=corner, models=models, grid=grid, devices=devices,
        quantities=QUANTITIES, sign=SIGNS[kind])

    def parse(path):
        return parse_run(path, kind, grid)

    def store(data, path):
        Table(kind, corner.name, grid.widths[kind], grid.lengths[kind], grid.vsb, grid.vds, grid.vgs,
              data).save(path / TABLE_FILE)
        for raw in path.glob("vsb*.raw"):
            raw.unlink()

    def load(path):
        data = Table.load(path / TABLE_FILE).data
        shape = (len(grid.widths[kind]), len(grid.lengths[kind]), len(grid.vsb), len(grid.vds), len(grid.vgs))
        check_stored(path / TABLE_FILE, data, shape)
        return data

    return runner.Job(f"{model} {corner.name}", folder, deck, parse, tuple(kit.model_files(models)),
                      store=store, load=load)


def noise_job(kind, corner, grid, folder):
    model = MODELS[kind]
    devices = grid.devices(kind)
    models = corner.models()
    deck = render(
        "noise_table.sp.j2", model=model, corner=corner, models=models, devices=devices, gates=grid.noise_vgs,
        vds=grid.noise_vds, sign=SIGNS[kind], low=NOISE_HZ - NOISE_BAND_HZ / 2, high=NOISE_HZ + NOISE_BAND_HZ / 2)

    def parse(path):
        return parse_noise(path, kind, grid)

    def store(data, path):
        np.savez(path / NOISE_FILE, **data)
        for raw in path.glob("noise*.raw"):
            raw.unlink()

    def load(path):
        data = read_npz(path / NOISE_FILE, ("thermal", "flicker"))
        shape = (len(grid.widths[kind]), len(grid.lengths[kind]), len(grid.noise_vds), len(grid.noise_vgs))
        check_stored(path / NOISE_FILE, data, shape)
        return data

    return runner.Job(f"{model} noise {corner.name}", folder, deck, parse, tuple(kit.model_files(models)),
                      store=store, load=load)


def read_npz(path, names):
    """Named arrays of a stored result; a missing, cut-short or incomplete file raises TableError"""
    try:
        with np.load(path) as stored:
            return {name: stored[name] for name in names}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise TableError(f"cannot read {path}: {error}") from error


def check_stored(path, data, shape):
    for name, values in data.items():
        if values.shape != shape:
            raise TableError(f"{path}: {name} has shape {values.shape}, the grid needs {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {name} holds values that are not finite")


def parse_noise(path, kind, grid):
    """Drain noise current densities [w, l, vds, vgs] in A^2/Hz: channel thermal and flicker at NOISE_HZ"""
    path = Path(path)
    output = path / runner.OUTPUT_FILE
    if not output.is_file() or NOISE_DONE not in output.read_text(errors="replace"):
        raise SimError(f"{path}: the run did not reach '{NOISE_DONE}'")
    model = MODELS[kind]
    devices = grid.devices(kind)
    nl = len(grid.lengths[kind])
    shape = (len(grid.widths[kind]), nl, len(grid.noise_vds), len(grid.noise_vgs))
    data = {"thermal": np.empty(shape), "flicker": np.empty(shape)}

    def name(device, k, part):
        return f"v(onoise_total.m.x{device.name}g{k}.m{model}.{part})"

    parts = {"thermal": "id", "flicker": "1overf"}
    for j in range(len(grid.noise_vds)):
        names = [name(d, k, part) for d in devices for k in range(len(grid.noise_vgs)) for part in parts.values()]
        columns = read_raw(path / f"noise{j}.raw", names, 1)
        for index, device in enumerate(devices):
            w, l = divmod(index, nl)
            for k in range(len(grid.noise_vgs)):
                for key, part in parts.items():
                    data[key][w, l, j, k] = columns[name(device, k, part)][0] ** 2 / NOISE_BAND_HZ
    return data


def parse_run(path, kind, grid):
    """Arrays [w, l, vsb, vds, vgs] of every quantity, as magnitudes"""
    path = Path(path)
    output = path / runner.OUTPUT_FILE
    if not output.is_file() or DONE not in output.read_text(errors="replace"):
        raise SimError(f"{path}: the run did not reach '{DONE}'")
    model, sign = MODELS[kind], SIGNS[kind]
    devices = grid.devices(kind)
    nw, nl = len(grid.widths[kind]), len(grid.lengths[kind])
    shape = (len(grid.vds), len(grid.vgs))
    expect_g = np.tile(np.array(grid.vgs) * sign, len(grid.vds))
    expect_d = np.repeat(np.array(grid.vds) * sign, len(grid.vgs))
    names = ["v(g)", "v(d)"] + [vector(model, d, q) for d in devices for q in QUANTITIES]
    data = {q: np.empty((nw, nl, len(grid.vsb)) + shape) for q in QUANTITIES}
    for k in range(len(grid.vsb)):
        columns = read_raw(path / f"vsb{k}.raw", names, shape[0] * shape[1])
        if (np.max(np.abs(columns["v(g)"] - expect_g)) > 1e-6
                or np.max(np.abs(columns["v(d)"] - expect_d)) > 1e-6):
            raise SimError(f"{path / f'vsb{k}.raw'}: the sweep points are not the grid's")
        for index, device in enumerate(devices):
            i, j = divmod(index, nl)
            for q in QUANTITIES:
                data[q][i, j, k] = np.abs(columns[vector(model, device, q)].reshape(shape))
    return data


class Table:
    """Measured curves of one device at one corner, with a linear lookup"""

    AXES = ("l", "vsb", "vds", "vgs")

    def __init__(self, kind, corner, widths, lengths, vsb, vds, vgs, data):
        self.kind, self.corner = kind, corner
        self.widths = np.asarray(widths, float)
        self.axes = {"l": np.asarray(lengths, float), "vsb": np.asarray(vsb, float),
                     "vds": np.asarray(vds, float), "vgs": np.asarray(vgs, float)}
        self.data = data
        self._interpolators = {}
        self.noise = None

    @classmethod
    def load(cls, path):
        try:
            with np.load(path) as stored:
                values = {name: stored[name] for name in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"cannot read table {path}: {error}") from error
        try:
            data = {q: values[q].astype(float) for q in QUANTITIES}
            return cls(str(values["kind"]), str(values["corner"]), values["w"], values["l"], values["vsb"],
                       values["vds"], values["vgs"], data)
        except KeyError as error:
            raise TableError(f"table {path} lacks {error}") from error

    def save(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        data = {q: np.asarray(values, np.float32) for q, values in self.data.items()}
        np.savez(path, kind=self.kind, corner=self.corner, w=self.widths, **self.axes, **data)

    def width_index(self, w):
        found = np.flatnonzero(np.abs(self.widths - w) < 1e-6)
        if not len(found):
            listed = ", ".join(f"{x:g}" for x in self.widths)
            raise TableError(f"{self.kind} w = {w:g} um is not a table width; the tables hold {listed} um")
        return int(found[0])

    def _check(self, **point):
        """The point with values within rounding of a grid end moved onto it; a value outside fails"""
        inside = {}
        for name, value in point.items():
            low, high = self.axes[name][0], self.axes[name][-1]
            if not np.all((np.asarray(value) >= low - SLACK) & (np.asarray(value) <= high + SLACK)):
                raise TableError(f"{self.kind} at {self.corner}: {name} = {value} is outside the table's "
                                 f"{low:g} to {high:g}")
            inside[name] = np.clip(value, low, high)
        return inside

    def raw(self, quantity, w, l, vgs, vds, vsb):
        """A measured quantity (magnitude) by linear interpolation in l, vsb, vds and vgs"""
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity '{quantity}'")
        inside = self._check(l=l, vsb=vsb, vds=vds, vgs=vgs)
        l, vsb, vds, vgs = (inside[name] for name in self.AXES)
        key = (quantity, self.width_index(w))
        if key not in self._interpolators:
            grid = tuple(self.axes[name] for name in self.AXES)
            self._interpolators[key] = RegularGridInterpolator(grid, self.data[quantity][key[1]])
        point = np.broadcast_arrays(l, vsb, vds, vgs)
        result = self._interpolators[key](np.stack(point, axis=-1))
        return float(result.reshape(-1)[0]) if point[0].ndim == 0 else result

    def at(self, quantity, w, l, vgs, vds, vsb=0.0):
        """gm_id, id_w, gds_id, cgg_w, gmb_gm or any measured quantity at a bias point"""
        derived = {"gm_id": ("gm", "id"), "gds_id": ("gds", "id"), "gmb_gm": ("gmbs", "gm")}
        if quantity in derived:
            top, bottom = derived[quantity]
            return self.raw(top, w, l, vgs, vds, vsb) / self.raw(bottom, w, l, vgs, vds, vsb)
        if quantity in ("id_w", "cgg_w"):
            return self.raw(quantity[:-2], w, l, vgs, vds, vsb) / w
        return self.raw(quantity, w, l, vgs, vds, vsb)

    def vgs_for(self, gm_id, w, l, vds, vsb=0.0):
        """The VGS at which the device runs at a gm/ID, on the branch above the gm/ID peak"""
        vgs = self.axes["vgs"][1:]
        curve = np.asarray(self.at("gm_id", w, l, vgs, vds, vsb))
        peak = int(np.argmax(curve))
        branch, volts = curve[peak:][::-1], vgs[peak:][::-1]
        if not branch[0] <= gm_id <= branch[-1]:
            raise TableError(f"{self.kind} w {w:g} l {l:g} at {self.corner}: gm/ID {gm_id:g} is outside the "
                             f"table's {branch[0]:.2f} to {branch[-1]:.2f} /V")
        return float(np.interp(gm_id, branch, volts))

    def vgs_where(self, quantity, target, w, l, vds, vsb=0.0):
        """The VGS at which a quantity that rises with VGS (id, gm) reaches a target, below its peak"""
        vgs = self.axes["vgs"]
        curve = np.asarray(self.at(quantity, w, l, vgs, vds, vsb))
        top = int(np.argmax(curve))
        branch = curve[:top + 1]
        if not branch[0] <= target <= branch[-1]:
            raise TableError(f"{self.kind} w {w:g} l {l:g} at {self.corner}: {quantity} = {target:g} is outside "
                             f"the table's {branch[0]:.3g} to {branch[-1]:.3g}")
        if np.any(np.diff(branch) <= 0):
            raise TableError(f"{self.kind} w {w:g} l {l:g} at {self.corner}: {quantity} does not rise with VGS")
        return float(np.interp(target, branch, vgs[:top + 1]))

    def attach_noise(self, vgs, vds, data):
        self.noise = {"vgs": np.asarray(vgs, float), "vds": np.asarray(vds, float), **data}

    def drain_noise(self, w, l, vgs, vds, frequency=None):
        """Drain current noise in A^2/Hz: channel thermal noise, plus flicker where a frequency is given

        Measured at VSB = 0 on the noise grid, linear in vgs and vds between its points.
        """
        if self.noise is None:
            raise TableError(f"{self.kind} at {self.corner}: no noise table")
        j = np.flatnonzero(np.abs(self.axes["l"] - l) < 1e-6)
        if not len(j):
            raise TableError(f"{self.kind} l = {l:g} um is not a table length")
        if np.ndim(vgs) or np.ndim(vds):
            raise TableError("the noise lookup takes one point at a time")
        for name, value in (("vgs", vgs), ("vds", vds)):
            axis = self.noise[name]
            if not axis[0] - SLACK <= value <= axis[-1] + SLACK:
                raise TableError(f"{self.kind} at {self.corner}: {name} = {value:g} is outside the noise table's "
                                 f"{axis[0]:g} to {axis[-1]:g}")
        vgs = float(np.clip(vgs, self.noise["vgs"][0], self.noise["vgs"][-1]))
        vds = float(np.clip(vds, self.noise["vds"][0], self.noise["vds"][-1]))
        grid = (self.noise["vds"], self.noise["vgs"])
        i = self.width_index(w)
        thermal = RegularGridInterpolator(grid, self.noise["thermal"][i, int(j[0])])([[vds, vgs]])[0]
        if frequency is None:
            return float(thermal)
        flicker = RegularGridInterpolator(grid, self.noise["flicker"][i, int(j[0])])([[vds, vgs]])[0]
        return float(thermal + flicker * NOISE_HZ / frequency)

    def smooth_id(self, w, l):
        """ID as a smooth function of vgs, vds and vsb at a table length, for large-signal solves

        A cubic fit of log ID in three axes keeps the kinks of linear interpolation out of the
        transfer curve, where they would read as distortion.
        """
        j = np.flatnonzero(np.abs(self.axes["l"] - l) < 1e-6)
        if not len(j):
            raise TableError(f"{self.kind} l = {l:g} um is not a table length")
        values = np.log(np.maximum(self.data["id"][self.width_index(w), int(j[0])], 1e-30))
        grid = (self.axes["vsb"], self.axes["vds"], self.axes["vgs"])
        method = "cubic" if min(map(len, grid)) >= 4 else "linear"
        interpolator = RegularGridInterpolator(grid, values, method=method)

        def current(vgs, vds, vsb):
            inside = self._check(vsb=vsb, vds=vds, vgs=vgs)
            return float(np.exp(interpolator([[inside["vsb"], inside["vds"], inside["vgs"]]])[0]))

        return current


def table_path(out, kind, corner):
    return Path(out) / f"{kind}_{corner.name}" / TABLE_FILE


def build(corners, grid, out, workers=None, say=print):
    """Run every device and corner that is not cached; each run folder keeps its table"""
    out = Path(out)
    jobs, keys = [], {}
    for kind in MODELS:
        for corner in corners:
            item = job(kind, corner, grid, f"{kind}_{corner.name}")
            jobs.append(item)
            keys[item.name] = (kind, corner)
            item = noise_job(kind, corner, grid, f"{kind}_{corner.name}_noise")
            jobs.append(item)
            keys[item.name] = (kind, corner)
    results = runner.run_all(jobs, out, workers=workers, say=say)
    tables = {}
    for kind in MODELS:
        for corner in corners:
            table = Table(kind, corner.name, grid.widths[kind], grid.lengths[kind], grid.vsb, grid.vds, grid.vgs,
                          results[f"{MODELS[kind]} {corner.name}"])
            table.attach_noise(grid.noise_vgs, grid.noise_vds, results[f"{MODELS[kind]} noise {corner.name}"])
            tables[(kind, corner.name)] = table
    return tables


def load_all(corners, grid, out):
    """Tables of an earlier run of the stage; a table of another grid or missing fails"""
    tables = {}
    for kind in MODELS:
        for corner in corners:
            path = table_path(out, kind, corner)
            noise = Path(out) / f"{kind}_{corner.name}_noise" / NOISE_FILE
            for needed in (path, noise):
                if not needed.is_file():
                    raise TableError(f"no table at {needed}; run the tables stage first")
            table = Table.load(path)
            same = (np.array_equal(table.widths, grid.widths[kind]) and np.array_equal(table.axes["l"], grid.lengths[kind])
                    and np.array_equal(table.axes["vgs"], grid.vgs) and np.array_equal(table.axes["vds"], grid.vds)
                    and np.array_equal(table.axes["vsb"], grid.vsb))
            if not same:
                raise TableError(f"{path} was made on another grid; run the tables stage again")
            with np.load(noise) as stored:
                table.attach_noise(grid.noise_vgs, grid.noise_vds, {"thermal": stored["thermal"], "flicker": stored["flicker"]})
            tables[(kind, corner.name)] = table
    return tables
