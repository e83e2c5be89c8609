"""EKV-like hand model of the stack's sg13_hv_nmos devices, with parameters fitted to the kit's PSP models."""

import math
import os
from dataclasses import dataclass

from . import files

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "data", "nmos_fit.csv")
GENERATOR = "tools/sizing/op_table.py"
COLUMNS = ("device", "w_um", "l_um", "ng", "process", "temp_c", "vt0_v", "slope", "beta_a_per_v2",
           "current_rms_pct", "vdss_rms_mv", "points")
BOLTZMANN_OVER_Q = 8.617333262e-5
SATURATION_LIMIT = math.log(50)   # weak-inversion vdss in thermal voltages, as PSP sets it


class TableError(ValueError):
    """The fitted-parameter table is missing, garbled or lacks a device."""


@dataclass(frozen=True)
class Device:
    """Saturated forward current I = I_spec ln^2(1 + exp((VP - VS) / 2 U_T)), VP = (VG - VT0) / n,
    I_spec = 2 n beta U_T^2; voltages against the bulk (VSS)."""
    name: str
    w: float
    l: float
    ng: int
    process: str
    temp: float
    vt0: float
    slope: float
    beta: float

    @property
    def thermal(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)

    @property
    def i_spec(self):
        return 2 * self.slope * self.beta * self.thermal ** 2

    def current(self, gate, source):
        x = ((gate - self.vt0) / self.slope - source) / (2 * self.thermal)
        soft = x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))
        return self.i_spec * soft ** 2

    def _pinch(self, current):
        if current <= 0:
            raise ValueError("the current must be positive")
        root = math.sqrt(current / self.i_spec)
        return 2 * self.thermal * (root + math.log(-math.expm1(-root)))

    def source_voltage(self, gate, current):
        """VS at which the saturated device carries `current` with its gate at `gate`."""
        return (gate - self.vt0) / self.slope - self._pinch(current)

    def gate_voltage(self, source, current):
        return self.vt0 + self.slope * (source + self._pinch(current))

    def vdss(self, current):
        """Pinch-off 2 U_T q_s in strong inversion, ln(50) U_T in weak, joined in quadrature."""
        charge = (math.sqrt(1 + 4 * current / self.i_spec) - 1) / 2
        return self.thermal * math.hypot(2 * charge, SATURATION_LIMIT)


def _field(text, kind, where):
    return files.number(text, where, TableError, kind)


def load_table(path=TABLE):
    """{(device, process, temp): Device} from the generated table."""
    devices = {}
    for where, cells in files.table_rows(path, GENERATOR, COLUMNS, TableError):
        line = ",".join(cells)
        row = dict(zip(COLUMNS, cells))
        device = Device(row["device"], _field(row["w_um"], float, where), _field(row["l_um"], float, where),
                        _field(row["ng"], int, where), row["process"], _field(row["temp_c"], float, where),
                        _field(row["vt0_v"], float, where), _field(row["slope"], float, where),
                        _field(row["beta_a_per_v2"], float, where))
        for column, kind in (("current_rms_pct", float), ("vdss_rms_mv", float), ("points", int)):
            _field(row[column], kind, where)
        if not (0 < device.vt0 < 2 and 1 <= device.slope < 3 and device.beta > 0 and device.w > 0
                and device.l > 0 and device.ng >= 1 and -60 <= device.temp <= 200):
            raise TableError(f"{where}: a parameter is out of range: {line}")
        key = (device.name, device.process, device.temp)
        if key in devices:
            raise TableError(f"{where}: {key} appears twice")
        devices[key] = device
    return devices


def device(table, name, process, temp, geometry=None):
    """One fitted device; `geometry` (w, l, ng), when given, must be the one the table was fitted on."""
    key = (name, process, float(temp))
    if key not in table:
        raise TableError(f"no fitted parameters for {name} at {process}, {temp} C")
    found = table[key]
    if geometry is not None and (found.w, found.l, found.ng) != tuple(float(g) for g in geometry[:2]) + (geometry[2],):
        raise TableError(f"{name} was fitted at {found.w}/{found.l} um ng={found.ng}, not {geometry}")
    return found
