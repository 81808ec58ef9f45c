"""The analog side as the logic sees it: fb from the cycle-by-cycle loop, slip, det from the detector."""

import math
import tomllib
from bisect import bisect_left

from dataclasses import dataclass, field
from pathlib import Path

from farq.model import cycles
from farq.model.detector import Clocks, Detector, ideal, trimmed
from farq.model.loop import LoopParams

REFERENCE_HZ = 250e6
REFERENCES_PER_CLK = 4
CLK_S = REFERENCES_PER_CLK / REFERENCE_HZ
# vctrl cannot leave the pump's output range, so the oscillator stops tuning there
HEADROOM_V = 0.2


def load_loop(path, oscillator):
    """(source, LoopParams) from a loop case file and the oscillator's figures.

    The oscillator's gain and vtune capacitance come from the band table's run, so
    the loop case must not give them; ValueError when anything is missing or garbled.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"loop case {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"loop case {path} is not valid TOML: {error}") from None
    source = data.get("source")
    if not isinstance(source, dict) or not source:
        raise ValueError(f"loop case {path} must name the runs its values come from in [source]")
    params = data.get("params")
    if not isinstance(params, dict):
        raise ValueError(f"loop case {path} has no [params]")
    twice = sorted(set(params) & set(oscillator))
    if twice:
        raise ValueError(f"loop case {path} gives {', '.join(twice)}, which come from the band table")
    return source, LoopParams.from_dict({**params, **oscillator})


class Tuning:
    """A band table's tuning with the pump's range, and shifts a case can apply.

    It interpolates as the model's table_tuning does, on plain floats, because the
    loop asks for the tuning several times a piece and numpy's scalar calls
    dominated the bench's run time.
    """

    def __init__(self, table, vdd_v, shift_hz=0.0, floor_hz=None, ceiling_hz=None):
        self.model = cycles.table_tuning(table)
        self.bands = list(self.model.bands)
        self.rows = {}
        for band in self.bands:
            points = sorted((float(v), float(f)) for v, f in table[band].items())
            self.rows[band] = ([p[0] for p in points], [p[1] for p in points])
        self.low = HEADROOM_V
        self.high = vdd_v - HEADROOM_V
        self.shift_hz = shift_hz
        self.floor_hz = dict(floor_hz or {})
        self.ceiling_hz = dict(ceiling_hz or {})

    def base(self, band, vtune_v):
        if band not in self.rows:
            raise ValueError(f"band {band} is not in the table (bands {self.bands})")
        vtunes, freqs = self.rows[band]
        k = min(max(bisect_left(vtunes, vtune_v) - 1, 0), len(vtunes) - 2)
        slope = (freqs[k + 1] - freqs[k]) / (vtunes[k + 1] - vtunes[k])
        return freqs[k] + slope * (vtune_v - vtunes[k])

    def __call__(self, band, vtune_v):
        frequency = self.base(band, min(max(float(vtune_v), self.low), self.high)) + self.shift_hz
        if band in self.floor_hz:
            frequency = max(frequency, self.floor_hz[band])
        if band in self.ceiling_hz:
            frequency = min(frequency, self.ceiling_hz[band])
        return frequency


def _phi(z):
    if abs(z) < 1e-4:
        return 1 + z / 2 + z * z / 6, 0.5 + z / 6 + z * z / 24
    growth = math.expm1(z)
    return growth / z, (growth - z) / (z * z)


class FloatLoop(cycles.PhaseLoop):
    """The model's PhaseLoop on Python floats.

    The plant steps the loop about a hundred thousand times a case, and numpy's calls on
    three-element arrays cost more than the arithmetic, so the state is a list and the
    filter's modes are unpacked once.
    """

    def __init__(self, *args, **options):
        super().__init__(*args, **options)
        self.state = [float(value) for value in self.state]
        self.modes = {}

    def _unpacked(self):
        held = self.held
        if held not in self.modes:
            p = self.params
            eigenvalues, vectors, inverse, gh = cycles._modes(
                p.r1_ohm, p.c1_f, p.c2_f, p.r3_ohm, p.c_tune_f, self.hold_ohm if held else 0.0)
            self.modes[held] = (tuple(float(value) for value in eigenvalues),
                                tuple(tuple(float(value) for value in row) for row in vectors),
                                tuple(float(row[0]) for row in inverse),
                                tuple(tuple(float(value) for value in row) for row in inverse),
                                gh)
        return self.modes[held]

    def _step(self, state, dt, slope, rate):
        p = self.params
        eigenvalues, vectors, drive_column, inverse, gh = self._unpacked()
        drive = (self._current() + gh * 0.5 * p.vdd_v) / p.c2_f
        v0, v1, v2 = state[0], state[1], state[2]
        modal_voltages = []
        modal_areas = []
        for eigenvalue, row, column in zip(eigenvalues, inverse, drive_column):
            modal_state = row[0] * v0 + row[1] * v1 + row[2] * v2
            modal_drive = column * drive
            z = eigenvalue * dt
            phi1, phi2 = _phi(z)
            modal_voltages.append(math.exp(z) * modal_state + dt * phi1 * modal_drive)
            modal_areas.append(dt * phi1 * modal_state + dt * dt * phi2 * modal_drive)
        voltages = [row[0] * modal_voltages[0] + row[1] * modal_voltages[1] + row[2] * modal_voltages[2]
                    for row in vectors]
        tune = vectors[2]
        area = tune[0] * modal_areas[0] + tune[1] * modal_areas[1] + tune[2] * modal_areas[2]
        return [*voltages, state[3] + rate * dt + slope * area]


@dataclass
class Chunk:
    fb_edges_s: list
    slip: int
    det: int
    vctrl_v: float = math.nan


@dataclass
class Plant:
    """One clk period at a time, from the logic's outputs to fb edges, slip and det.

    fb edge times are from the chunk's start; the logic's clk rises half a chunk in.
    A dead oscillator gives no fb edge at all.
    """

    params: LoopParams
    tuning: object
    clocks: Clocks = None
    detector: Detector = None
    dead: bool = False
    loop: cycles.PhaseLoop = None
    chunks: int = 0
    slip_flag: int = 0
    vctrl_v: float = math.nan
    det: int = 0
    history: list = field(default_factory=list)

    def __post_init__(self):
        if not isinstance(self.params, LoopParams):
            raise ValueError("params must be LoopParams")
        if self.params.f_ref_hz != REFERENCE_HZ:
            raise ValueError(f"the logic's clk is a quarter of 250 MHz, got f_ref_hz {self.params.f_ref_hz}")
        if self.clocks is None:
            self.clocks = ideal()
        if self.detector is None:
            self.detector = Detector(vdd_v=self.params.vdd_v)

    def chunk(self, en, hold, band, slip_clr, skew_codes, duty_codes, det_sel, det_chop):
        if slip_clr:
            self.slip_flag = 0
        edges = []
        if not en:
            self.loop = None
            self.vctrl_v = math.nan
        elif not self.dead:
            if self.loop is None:
                # the oscillator starts under hold, vctrl at vdd/2
                self.loop = FloatLoop(self.params, self.tuning, band, self.params.vdd_v / 2)
                self.chunks = 0
            record = self.loop.advance(REFERENCES_PER_CLK, hold=bool(hold), band=band)
            # the model's filter has no rails, so the pump's range is imposed here
            state = self.loop.state
            for node in range(3):
                state[node] = min(max(state[node], HEADROOM_V), self.params.vdd_v - HEADROOM_V)
            start = (self.chunks * REFERENCES_PER_CLK - 0.5) / REFERENCE_HZ
            edges = [edge - start for edge in record.fb_edges_s]
            if record.slip.any() and not hold:
                self.slip_flag = 1
            self.vctrl_v = float(state[0])
            self.chunks += 1

        if en:
            outputs = trimmed(self.clocks, skew_codes, duty_codes)
            self.det = self.detector.strobe(outputs, det_sel, det_chop, CLK_S)
        else:
            self.det = 0
        return Chunk(edges, self.slip_flag, self.det, self.vctrl_v)


# the fields of the testbench's observed bus, most significant first, and their widths
OUTPUTS = (("en", 1), ("hold", 1), ("band", 3), ("slip_clr", 1), ("lock", 1), ("det_sel", 3),
           ("det_chop", 1), ("skew0", 5), ("skew1", 5), ("skew2", 5), ("skew3", 5), ("duty0", 5),
           ("duty1", 5), ("duty2", 5), ("duty3", 5), ("icp", 2), ("p", 3), ("rdata", 8))
SLOTS = 8
SLOT_BITS = 16
HIGH_PS = round(0.5e12 / REFERENCE_HZ)


def unpack(bits):
    """{output: integer, or None when any of its bits is unknown} from the observed bus."""
    values = {}
    position = 0
    for name, width in OUTPUTS:
        field = bits[position:position + width]
        position += width
        values[name] = int(field, 2) if field.strip("01") == "" else None
    if position != len(bits):
        raise ValueError(f"the observed bus has {len(bits)} bits, the outputs {position}")
    return values


def plan(rises_ps, toggle):
    """The fb_plan word: a toggle bit, the count of fb rises and their offsets in ps."""
    if len(rises_ps) > SLOTS:
        raise ValueError(f"{len(rises_ps)} fb rises in one clk period, the testbench takes {SLOTS}")
    word = (toggle << 4 | len(rises_ps)) << (SLOTS * SLOT_BITS)
    for slot, offset in enumerate(rises_ps):
        if not 0 <= offset < (1 << SLOT_BITS) - HIGH_PS:
            raise ValueError(f"fb rise at {offset} ps is outside the testbench's range")
        word |= offset << (slot * SLOT_BITS)
    return word


async def drive(dut, plant, watch=None):
    """Run the plant against the testbench from now on, one clk period a chunk.

    Starts the clk half a chunk later. watch(outputs, chunk) is called after each
    chunk with the outputs read at its start.
    """
    from cocotb import start_soon
    from cocotb.clock import Clock
    from cocotb.triggers import Timer
    from cocotb.utils import get_sim_time

    chunk_ps = round(CLK_S * 1e12)
    start = round(get_sim_time("ps"))
    dut.slip.value = 0
    dut.det.value = 0

    async def clock():
        await Timer(chunk_ps // 2, "ps")
        Clock(dut.clk, chunk_ps, unit="ps").start()

    start_soon(clock())
    observed = dut.observed
    index = 0
    while True:
        outputs = unpack(str(observed.value))
        value = {name: (0 if level is None else level) for name, level in outputs.items()}
        result = plant.chunk(value["en"], value["hold"], value["band"], value["slip_clr"],
                             [value[f"skew{k}"] for k in range(4)],
                             [value[f"duty{k}"] for k in range(4)],
                             value["det_sel"], value["det_chop"])
        dut.slip.value = result.slip
        dut.det.value = result.det
        dut.fb_plan.value = plan([round(edge * 1e12) for edge in result.fb_edges_s], index & 1)

        end = start + (index + 1) * chunk_ps
        await Timer(end - round(get_sim_time("ps")), "ps")
        if watch is not None:
            watch(outputs, result)
        index += 1
