# =====================================================================
#  gmid.py -- gm/ID tables of the SKY130 core devices
# =====================================================================
"""Sweep the kit's 1.8 V devices in ngspice and look the tables up.

The tables are written to build/gmid/DEVICE_CORNER.npz with the axes L, VSB,
VDS and VGS (magnitudes for PMOS) and the quantities id, gm, gds, cgg, vth and
vdsat of a 5 um wide single-finger device. Each table also holds the drawn
single fingers of other widths that the sizing sheet reads, because the
kit's bins carry their own thresholds. Lookups interpolate linearly with
scipy over the regular grid; width-dependent values are reported per um.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

# ---------------------------------------------------------------------
#  Sweep grid
# ---------------------------------------------------------------------

WIDTH = 5.0
DEVICES = {
    "nfet_01v8":     ("n", [0.15, 0.18, 0.25, 0.35, 0.4, 0.45, 0.5, 0.75, 1.0, 1.5, 2.0, 2.2]),
    "pfet_01v8":     ("p", [0.15, 0.18, 0.25, 0.35, 0.4, 0.45, 0.5, 0.75, 1.0, 1.5, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.18, 0.2, 0.25, 0.35, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.4, 0.45, 0.5, 0.75, 1.0, 1.5, 2.0]),
}

# drawn single fingers other than 5 um, as (width, length)
FINGERS = {
    "nfet_01v8":     [(0.52, 2.2), (1.05, 0.75), (1.5, 0.75), (2.1, 0.75), (9.1, 0.75), (3.2, 1.0), (4.0, 2.0), (4.54, 1.0), (1.58, 1.0)],
    "pfet_01v8":     [(1.5, 2.0), (4.5, 0.5), (9.0, 0.5), (39.0, 0.5), (10.0, 2.0), (34.0, 2.0)],
    "nfet_01v8_lvt": [(0.42, 0.15), (0.42, 0.2), (0.42, 0.4), (0.68, 0.4), (0.44, 0.5), (8.5, 0.5), (11.1, 0.5)],
    "pfet_01v8_lvt": [(0.42, 0.35), (1.4, 0.4), (1.25, 0.4), (1.92, 0.4), (2.0, 0.35)],
}
CORNERS = {
    "tt":      ("tt", 27),
    "ss_hot":  ("ss", 85),
    "ss_cold": ("ss", -40),
    "ff_cold": ("ff", -40),
}
VGS = np.round(np.arange(0.0, 1.8001, 0.025), 4)
VDS = np.array([0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.45, 0.6, 0.9, 1.2, 1.8])
VSB = np.array([0.0, 0.2, 0.4, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4])
QUANTITIES = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
LOGARITHMIC = ("id", "gm", "gds")

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
TABLE_DIR = Path(__file__).resolve().parent.parent / "build" / "gmid"


def junction(width):
    """Source and drain area and perimeter of a single finger."""
    return 0.29 * width, 2 * (width + 0.29)


# ---------------------------------------------------------------------
#  Deck
# ---------------------------------------------------------------------

def deck(device, corner, folder):
    polarity, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    sign = 1 if polarity == "n" else -1
    lines = [f"gm/ID sweep of {device} at {corner}",
             f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/{LIBRARY} {process}",
             f".temp {temp}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    shapes = [(WIDTH, length) for length in lengths] + FINGERS.get(device, [])
    for index, (width, length) in enumerate(shapes):
        area, perimeter = junction(width)
        lines.append(f"x{index} d g 0 b sky130_fd_pr__{device} w={width} l={length} nf=1 "
                     f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
    saves = " ".join(f"@m.x{index}.msky130_fd_pr__{device}[{name}]"
                     for index in range(len(shapes)) for name in QUANTITIES)
    lines += [".control", "set num_threads=1", f"save {saves}"]
    for vsb_index, vsb in enumerate(VSB):
        for vds_index, vds in enumerate(VDS):
            lines += [f"alter vb dc = {-sign * vsb}", f"alter vd dc = {sign * vds}",
                      f"dc vg 0 {sign * 1.8} {sign * 0.025}",
                      f"wrdata {folder}/sweep_{vsb_index}_{vds_index}.dat {saves}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", shapes


def sweep(device, corner):
    with tempfile.TemporaryDirectory() as folder:
        text, shapes = deck(device, corner, folder)
        path = Path(folder) / "sweep.cir"
        path.write_text(text)
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed on {device} {corner}:\n{run.stdout[-2000:]}")
        shape = (len(shapes), len(VSB), len(VDS), len(VGS))
        data = {name: np.zeros(shape) for name in QUANTITIES}
        columns = len(shapes) * len(QUANTITIES)
        for vsb_index in range(len(VSB)):
            for vds_index in range(len(VDS)):
                raw = np.loadtxt(Path(folder) / f"sweep_{vsb_index}_{vds_index}.dat")
                if raw.shape != (len(VGS), 2 * columns):
                    raise RuntimeError(f"unexpected sweep shape {raw.shape} for {device} {corner}")
                values = raw[:, 1::2]
                for column in range(columns):
                    length_index, quantity = divmod(column, len(QUANTITIES))
                    data[QUANTITIES[quantity]][length_index, vsb_index, vds_index] = values[:, column]
    # PMOS quantities as magnitudes
    data["id"] = np.abs(data["id"])
    data["vth"] = np.abs(data["vth"])
    data["vdsat"] = np.abs(data["vdsat"])
    return np.array(shapes), data


def generate(devices, corners, folder=TABLE_DIR):
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices:
        for corner in corners:
            shapes, data = sweep(device, corner)
            grid = len(DEVICES[device][1])
            fingers = {f"finger_{name}": values[grid:] for name, values in data.items()}
            grid_data = {name: values[:grid] for name, values in data.items()}
            np.savez(folder / f"{device}_{corner}.npz", L=shapes[:grid, 1], VSB=VSB, VDS=VDS, VGS=VGS,
                     width=WIDTH, fingers=shapes[grid:].reshape(-1, 2), **grid_data, **fingers)
            print(f"wrote {folder / f'{device}_{corner}.npz'}")


# ---------------------------------------------------------------------
#  Lookup
# ---------------------------------------------------------------------

class Table:
    """One device at one corner; width-dependent figures are per um.

    width=None reads the 5 um grid at any length; a width reads the single
    finger of that width and length, which must be in FINGERS.
    """

    def __init__(self, device, corner="tt", folder=TABLE_DIR):
        path = Path(folder) / f"{device}_{corner}.npz"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run make tables (python -m sahra.gmid) first")
        raw = np.load(path)
        self.device, self.corner = device, corner
        axes = (raw["L"], raw["VSB"], raw["VDS"], raw["VGS"])
        self.width = float(raw["width"])
        self.vgs_axis = raw["VGS"]
        self._grid = {name: RegularGridInterpolator(axes, self._scale(name, raw[name])) for name in QUANTITIES}
        self._fingers = {}
        for index, (width, length) in enumerate(raw["fingers"]):
            self._fingers[round(width, 4), round(length, 4)] = (
                width, {name: RegularGridInterpolator(axes[1:], self._scale(name, raw[f"finger_{name}"][index]))
                        for name in QUANTITIES})

    # Currents and conductances are interpolated as logarithms, because
    # they grow exponentially with VGS below threshold.
    @staticmethod
    def _scale(name, values):
        return np.log(values) if name in LOGARITHMIC else values

    def fingers(self, length):
        """Widths of the single fingers swept at this length."""
        return sorted(width for width, finger_length in self._fingers if abs(finger_length - length) < 1e-6)

    def _raw(self, name, length, vgs, vds, vsb, width):
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        bias = [np.full_like(vgs, vsb), np.full_like(vgs, vds), vgs]
        if width is None:
            value, drawn = self._grid[name](np.column_stack([np.full_like(vgs, length)] + bias)), self.width
        else:
            key = round(width, 4), round(length, 4)
            if key not in self._fingers:
                raise LookupError(f"no {width}/{length} um finger of {self.device} in the tables; "
                                  f"add it to FINGERS in sahra/gmid.py")
            drawn, grid = self._fingers[key]
            value = grid[name](np.column_stack(bias))
        return (np.exp(value) if name in LOGARITHMIC else value), drawn

    def lookup(self, name, length, vgs, vds=0.9, vsb=0.0, width=None):
        """id, gm, gds and cgg per um; gm_id and gm_gds as ratios."""
        if name == "gm_id":
            return self.lookup("gm", length, vgs, vds, vsb, width) / self.lookup("id", length, vgs, vds, vsb, width)
        if name == "gm_gds":
            return self.lookup("gm", length, vgs, vds, vsb, width) / self.lookup("gds", length, vgs, vds, vsb, width)
        value, drawn = self._raw(name, length, vgs, vds, vsb, width)
        return value / drawn if name in ("id", "gm", "gds", "cgg") else value

    def point(self, length, vgs, vds=0.9, vsb=0.0, width=None):
        """Figures of one bias point: vgs, vds, vsb, id/W, gm/ID, gm/gds, cgg/W, fT, vdsat."""
        figure = {name: float(self.lookup(name, length, vgs, vds, vsb, width)[0])
                  for name in ("id", "gm", "gm_id", "gm_gds", "cgg", "vdsat")}
        return {"vgs": float(vgs), "vds": vds, "vsb": vsb, "id_w": figure["id"], "gm_id": figure["gm_id"],
                "gm_gds": figure["gm_gds"], "cgg_w": figure["cgg"],
                "ft": figure["gm"] / (2 * np.pi * figure["cgg"]), "vdsat": figure["vdsat"]}

    def conductance(self, length, vgs, vsb=0.0, width=None):
        """Channel conductance per um at VDS -> 0, from ID/VDS at the two smallest VDS."""
        first, second = (self.lookup("id", length, vgs, vds, vsb, width)[0] / vds for vds in VDS[:2])
        return float((first * VDS[1] - second * VDS[0]) / (VDS[1] - VDS[0]))

    def at_gm_id(self, gm_id, length, vds=0.9, vsb=0.0, width=None):
        """Bias point of a given gm/ID; vds=None ties the drain to the gate."""
        vgs = self.vgs_axis[self.vgs_axis > 0.2]
        point = 0.9
        for _ in range(1 if vds is not None else 4):
            drain = vds if vds is not None else np.clip(point, VDS[0], VDS[-1])
            curve = self.lookup("gm_id", length, vgs, drain, vsb, width)
            order = np.argsort(curve)
            point = float(np.interp(gm_id, curve[order], vgs[order]))
        return self.point(length, point, drain, vsb, width)

    def at_density(self, id_w, length, vds=0.9, vsb=0.0, width=None):
        """Bias point of a given current per um; vds=None ties the drain to the gate."""
        vgs = self.vgs_axis[self.vgs_axis > 0.1]
        point = 0.9
        for _ in range(1 if vds is not None else 4):
            drain = vds if vds is not None else np.clip(point, VDS[0], VDS[-1])
            curve = self.lookup("id", length, vgs, drain, vsb, width)
            point = float(np.interp(np.log(id_w), np.log(np.maximum(curve, 1e-30)), vgs))
        return self.point(length, point, drain, vsb, width)


# ---------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 core devices")
    parser.add_argument("--devices", nargs="*", default=list(DEVICES))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=TABLE_DIR)
    args = parser.parse_args(argv)
    generate(args.devices, args.corners, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
