"""Bitline development of one read.

The model holds the read column's two bitlines and the data lines behind them, and
the two bitlines of the other column of the mux:

    bl_read       the bitline that the selected cell pulls down
    dl_read       the data line that the mux joins to it
    bl_ref        the other bitline, leaked by the 15 unselected cells of opposite data
    dl_ref        the data line behind it
    bl_other      the line of the other column that its own cell on the read row
                  pulls down (the cell holds the opposite data)
    bl_other_ref  the other line of that column, leaked by its 15 unselected cells

With C the capacitance matrix of the six nodes and g the mux's on-conductance,

    C(v) dv/dt = i(t, v)

    i_bl_read      = -I_cell(v_bl_read, v_wl) - g (v_bl_read - v_dl_read) + c_wl,read(v_wl) dv_wl/dt
    i_dl_read      =  g (v_bl_read - v_dl_read)
    i_bl_ref       = -15 I_leak(v_bl_ref) - g (v_bl_ref - v_dl_ref) + c_wl,ref(v_wl) dv_wl/dt
    i_dl_ref       =  g (v_bl_ref - v_dl_ref)
    i_bl_other     = -I_cell(v_bl_other, v_wl) + c_wl,read(v_wl) dv_wl/dt
    i_bl_other_ref = -15 I_leak(v_bl_other_ref) + c_wl,ref(v_wl) dv_wl/dt

from the wordline's rise until sae crosses VDD/2, every node starting at VDD. The
off-diagonal terms of C carry the coupling between the lines (the bitline wires,
the data-line pair, the equalizer and the off half of the mux), which pulls the
reference side down with the read side and the other column. The differential is
v_dl_ref - v_dl_read, positive for a correct read of either value.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator, RectBivariateSpline

UNSELECTED_CELLS = 15
NODES = ("bl_read", "dl_read", "bl_ref", "dl_ref", "bl_other", "bl_other_ref")
FALLING = (0, 1, 4)
SIZE = len(NODES)


class ModelInputError(ValueError):
    pass


def checked(name, values, least=2):
    values = np.asarray(values, dtype=float)
    if values.size < least:
        raise ModelInputError(f"{name}: {values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise ModelInputError(f"{name}: values that are not finite")
    return values


@dataclass
class CellTable:
    """Cell current into the bitline against bitline and wordline voltage, in A."""
    bitline: np.ndarray
    wordline: np.ndarray
    current: np.ndarray          # [wordline, bitline]
    spline: object = field(init=False, repr=False)

    def __post_init__(self):
        self.bitline = checked("cell bitline levels", self.bitline, 4)
        self.wordline = checked("cell wordline levels", self.wordline, 4)
        self.current = checked("cell current", self.current, 16)
        if self.current.shape != (self.wordline.size, self.bitline.size):
            raise ModelInputError(f"cell current is {self.current.shape}, "
                                  f"expected {(self.wordline.size, self.bitline.size)}")
        if np.any(np.diff(self.bitline) <= 0) or np.any(np.diff(self.wordline) <= 0):
            raise ModelInputError("cell table levels must rise")
        self.spline = RectBivariateSpline(self.wordline, self.bitline, self.current, kx=3, ky=3)

    def __call__(self, v_bl, v_wl):
        v_bl = np.clip(v_bl, self.bitline[0], self.bitline[-1])
        v_wl = np.clip(v_wl, self.wordline[0], self.wordline[-1])
        return float(self.spline(v_wl, v_bl, grid=False))


@dataclass
class Leakage:
    """Leakage of one unselected cell into its low node, against bitline voltage, in A."""
    bitline: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.bitline = checked("leakage bitline levels", self.bitline, 2)
        self.current = checked("leakage current", self.current, 2)
        if self.current.shape != self.bitline.shape:
            raise ModelInputError("leakage current and levels differ in length")

    def __call__(self, v_bl):
        return float(np.interp(v_bl, self.bitline, self.current))


@dataclass
class Loads:
    """Capacitance matrices (F) and mux conductances (S) against the falling nodes' level.

    capacitance[k] is the matrix of NODES with the falling nodes (bl_read, dl_read,
    bl_other) at level[k] and the others at VDD. An entry between two nodes is taken
    at the mean level of the falling nodes among them, so the matrix stays symmetric.
    """
    level: np.ndarray
    capacitance: np.ndarray
    g_read: np.ndarray
    g_ref: float

    def __post_init__(self):
        self.level = checked("load levels", self.level, 1)
        self.capacitance = checked("capacitance", self.capacitance, SIZE * SIZE)
        self.g_read = checked("mux conductance", self.g_read, 1)
        if self.capacitance.shape != (self.level.size, SIZE, SIZE) or self.g_read.shape != self.level.shape:
            raise ModelInputError("loads do not match their levels")
        if not np.isfinite(self.g_ref) or self.g_ref <= 0 or np.any(self.g_read <= 0):
            raise ModelInputError("mux conductance must be positive")
        if np.any(np.diagonal(self.capacitance, axis1=1, axis2=2) <= 0):
            raise ModelInputError("node capacitance must be positive")
        order = np.argsort(self.level)
        self.level, self.capacitance, self.g_read = self.level[order], self.capacitance[order], self.g_read[order]
        self.top = self.capacitance[-1]

    def matrix(self, v):
        if self.level.size == 1:
            return self.capacitance[0].copy()
        falling = np.zeros(SIZE)
        falling[list(FALLING)] = 1
        count = falling[:, None] + falling[None, :]
        total = (falling * v)[:, None] + (falling * v)[None, :]
        level = np.clip(np.divide(total, count, out=np.zeros((SIZE, SIZE)), where=count > 0),
                        self.level[0], self.level[-1])
        upper = np.clip(np.searchsorted(self.level, level), 1, self.level.size - 1)
        low, high = self.level[upper - 1], self.level[upper]
        weight = (level - low) / (high - low)
        rows, columns = np.indices((SIZE, SIZE))
        between = ((1 - weight) * self.capacitance[upper - 1, rows, columns]
                   + weight * self.capacitance[upper, rows, columns])
        return np.where(count > 0, between, self.top)

    def conductance(self, level):
        return float(np.interp(level, self.level, self.g_read))


@dataclass
class Wordline:
    """Wordline waveform of one read, and the coupling of the selected cell into its bitlines."""
    time: np.ndarray
    voltage: np.ndarray
    coupling_level: np.ndarray
    coupling_read: np.ndarray    # F, wordline to the bitline that the cell pulls down, positive
    coupling_ref: np.ndarray     # F, wordline to the other bitline, positive

    def __post_init__(self):
        self.time = checked("wordline time", self.time, 4)
        self.voltage = checked("wordline voltage", self.voltage, 4)
        if self.time.shape != self.voltage.shape:
            raise ModelInputError("wordline time and voltage differ in length")
        keep = np.concatenate(([True], np.diff(self.time) > 0))
        self.time = checked("wordline time", self.time[keep], 4)
        self.voltage = self.voltage[keep]
        self.coupling_level = checked("coupling levels", self.coupling_level, 2)
        self.coupling_read = checked("read-side coupling", self.coupling_read, 2)
        self.coupling_ref = checked("reference-side coupling", self.coupling_ref, 2)
        self.wave = PchipInterpolator(self.time, self.voltage, extrapolate=False)
        self.slope = self.wave.derivative()

    def at(self, t):
        return float(self.wave(t)), float(self.slope(t))

    def coupling(self, v_wl):
        return (float(np.interp(v_wl, self.coupling_level, self.coupling_read)),
                float(np.interp(v_wl, self.coupling_level, self.coupling_ref)))


@dataclass
class Read:
    """Everything the model needs for one read."""
    vdd: float
    cell: CellTable
    leakage: Leakage
    loads: Loads
    wordline: Wordline
    t_start: float
    t_sae: float

    def __post_init__(self):
        if not (np.isfinite(self.t_start) and np.isfinite(self.t_sae) and self.t_sae > self.t_start):
            raise ModelInputError(f"read window {self.t_start} to {self.t_sae} is empty")
        if not (self.wordline.time[0] <= self.t_start and self.t_sae <= self.wordline.time[-1]):
            raise ModelInputError("read window lies outside the wordline waveform")


def develop(read, cell_current=None, wordline_shift=0.0, max_step=2e-12):
    """Node voltages at sae. cell_current(v_bl, v_wl) stands in for the selected cell's table."""
    current = cell_current or read.cell
    g_ref = read.loads.g_ref

    def rates(t, v):
        bl_read, dl_read, bl_ref, dl_ref, bl_other, bl_other_ref = v
        v_wl, slope = read.wordline.at(t)
        coupling_read, coupling_ref = read.wordline.coupling(v_wl)
        g_read = read.loads.conductance(0.5 * (bl_read + dl_read))
        mux_read = g_read * (bl_read - dl_read)
        mux_ref = g_ref * (bl_ref - dl_ref)
        i = np.array([
            -current(bl_read, v_wl + wordline_shift) - mux_read + coupling_read * slope,
            mux_read,
            -UNSELECTED_CELLS * read.leakage(bl_ref) - mux_ref + coupling_ref * slope,
            mux_ref,
            -read.cell(bl_other, v_wl) + coupling_read * slope,
            -UNSELECTED_CELLS * read.leakage(bl_other_ref) + coupling_ref * slope,
        ])
        return np.linalg.solve(read.loads.matrix(v), i)

    start = np.full(SIZE, read.vdd)
    result = solve_ivp(rates, (read.t_start, read.t_sae), start, method="LSODA",
                       rtol=1e-7, atol=1e-9, max_step=max_step)
    if not result.success:
        raise ModelInputError(f"integration failed: {result.message}")
    return result.y[:, -1]


def differential(read, **options):
    """v(dl_ref) - v(dl_read) at sae, V."""
    v = develop(read, **options)
    return float(v[3] - v[1])
