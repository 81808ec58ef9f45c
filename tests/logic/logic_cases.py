import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, Timer

from farq import bandtables, plant
from farq.model import cycles, detector

ROOT = Path(os.environ.get("FARQ_ROOT", Path(__file__).resolve().parents[2]))
CASES = ROOT / "tests" / "cases" / "logic"

TARGET_HZ = 4.0e9
COUNT_HZ = TARGET_HZ / 512
WINDOW = 136
START = 64
RELEASE = 80
REHOLD = 64
# first lock: start, four search windows, release, at most eight acquisition windows
COLD_START_BOUND = START + 4 * WINDOW + RELEASE + 8 * WINDOW
# failure: the above, the other neighbour's eight windows, and the way back to the nearer band
FAIL_BOUND = COLD_START_BOUND + REHOLD + RELEASE + 8 * WINDOW + REHOLD + 16
# totals of the quadrature and duty budgets after trim
QUADRATURE_BUDGET_DEG = 1.1
DUTY_BUDGET_PCT = 0.75

CONTROL, RATIO, BAND, ICP, STATUS, COUNT_LOW, COUNT_HIGH = range(7)
SKEW0, DUTY0, DETECTOR = 7, 11, 15
RUN, AUTO_RECAL, TRIM_EN, FORCE_BAND, FORCE_TRIM, FORCE_DET = (1 << k for k in range(6))
FAIL_STATE = 7


class Watch:
    """Checks that hold for every case, and a record of what the logic did."""

    def __init__(self, dut, plant_model):
        self.dut = dut
        self.plant = plant_model
        self.chunk = 0
        self.released = None
        self.problems = []
        self.windows = []
        self.locks = []
        self.drops = []
        self.holds = []
        self.last = None
        self.allow_band_change = False

    def problem(self, text):
        if text not in self.problems:
            self.problems.append(text)

    def __call__(self, outputs, result):
        dut = self.dut
        self.chunk += 1
        if int(dut.rst_n.value) == 0:
            self.released = None
            self.last = None
            return
        if self.released is None:
            self.released = self.chunk
        if self.chunk - self.released >= 3:
            unknown = [name for name, value in outputs.items() if value is None]
            if unknown:
                self.problem(f"unknown outputs after reset: {', '.join(unknown)}")
        last = self.last
        self.last = outputs
        if last is None or None in (outputs["band"], outputs["hold"], last["band"], last["hold"]):
            return

        # a band change lands while hold is high (the search's windows and every retry)
        if outputs["band"] != last["band"] and not (outputs["hold"] and last["hold"]) \
                and not self.allow_band_change:
            self.problem(f"band moved {last['band']} to {outputs['band']} without hold")
        if outputs["hold"] and not last["hold"]:
            self.holds.append(self.chunk)
        if outputs["lock"] and not last["lock"]:
            self.locks.append((self.chunk, outputs["band"], result.vctrl_v))
        if last["lock"] and not outputs["lock"]:
            self.drops.append(self.chunk)
        if int(dut.core.u_window.done.value):
            self.windows.append({"chunk": self.chunk, "count": int(dut.core.u_window.count.value),
                                 "band": outputs["band"], "hold": outputs["hold"],
                                 "slip": int(dut.core.u_sequencer.slip.value)})

    def count_windows(self, hold):
        return [window for window in self.windows if window["hold"] == hold]


class Outcome:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.notes = []

    def check(self, condition, text):
        if not condition:
            self.failures.append(text)
        return condition

    def note(self, text):
        self.notes.append(text)

    def finish(self, watch=None):
        if watch is not None:
            self.failures += watch.problems
        for text in self.notes:
            cocotb.log.info(f"{self.name}: {text}")
        if self.failures:
            print(f"case {self.name}: fail: {'; '.join(self.failures)}", flush=True)
            raise AssertionError(f"{self.name}: {'; '.join(self.failures)}")
        print(f"case {self.name}: pass", flush=True)


def corner_case(corner):
    run, table, oscillator = bandtables.load(CASES / f"bands_{corner}.toml")
    source, params = plant.load_loop(CASES / f"loop_{corner}.toml", oscillator)
    if abs(run["vdd_v"] - params.vdd_v) > 1e-9:
        raise ValueError(f"{corner}: the band table's supply differs from the loop case's")
    return run, table, params


def synthetic_table(hold_hz, gain_hz_per_v=220e6, hold_v=0.9):
    """Bands with the given frequencies at the hold voltage and a straight tuning line."""
    return {band: {vtune: frequency + gain_hz_per_v * (vtune - hold_v) for vtune in (0.5, 0.9, 1.3)}
            for band, frequency in enumerate(hold_hz)}


def nearest_bands(table, hold_v):
    """Bands whose frequency at hold lies within one count of the nearest to the target."""
    tuning = cycles.table_tuning(table)
    distance = {band: abs(tuning(band, hold_v) - TARGET_HZ) for band in table}
    best = min(distance.values())
    return {band for band, value in distance.items() if value <= best + COUNT_HZ}


async def begin(dut, plant_model, control=None):
    """Reset, start the plant and the clk, release reset; returns the watch."""
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = STATUS
    dut.wdata.value = 0
    watch = Watch(dut, plant_model)
    cocotb.start_soon(plant.drive(dut, plant_model, watch))
    await Timer(40, "ns")
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    if control is not None:
        await write(dut, CONTROL, control)
    return watch


async def write(dut, address, value):
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await ClockCycles(dut.clk, 1)
    dut.we.value = 0
    dut.addr.value = STATUS


async def read(dut, address):
    dut.addr.value = address
    await ClockCycles(dut.clk, 2)
    await Timer(1, "ns")
    value = int(dut.rdata.value)
    dut.addr.value = STATUS
    return value


def status(dut):
    return {"lock": int(dut.lock.value), "cal_fail": int(dut.core.u_sequencer.cal_fail.value),
            "state": int(dut.core.u_sequencer.state.value), "band": int(dut.band.value),
            "hold": int(dut.hold.value), "trim_done": int(dut.core.u_trim.done.value)}


async def wait_for(dut, condition, bound, step=8):
    """Clk cycles until condition(status) holds, or None past the bound."""
    waited = 0
    while waited <= bound:
        if condition(status(dut)):
            return waited
        await ClockCycles(dut.clk, step)
        waited += step
    return None


async def cold_start(dut, name, table, params, expect=None):
    outcome = Outcome(name)
    tuning = plant.Tuning(table, params.vdd_v)
    model = plant.Plant(params, tuning)
    watch = await begin(dut, model, control=RUN | AUTO_RECAL)
    expect = expect if expect is not None else nearest_bands(table, params.vdd_v / 2)

    waited = await wait_for(dut, lambda s: s["lock"] or s["cal_fail"], COLD_START_BOUND)
    final = status(dut)
    if outcome.check(waited is not None, f"no lock and no cal_fail within {COLD_START_BOUND} clk"):
        outcome.check(final["lock"] == 1 and final["cal_fail"] == 0, f"ended in {final}, not in lock")
        outcome.check(final["band"] in expect, f"locked on band {final['band']}, expected {sorted(expect)}")
        outcome.note(f"lock after {waited} clk ({waited * plant.CLK_S * 1e6:.1f} us) on band "
                     f"{final['band']}")
    search = watch.count_windows(hold=1)
    outcome.check(len(search) in (3, 4), f"{len(search)} search windows under hold, expected 3 or 4")
    outcome.note("search windows " + ", ".join(f"band {w['band']} count {w['count']}" for w in search))
    if len(search) == 4:
        last, neighbour = search[2], search[3]
        kept = final["band"]
        distance = {w["band"]: abs(w["count"] - 512) for w in (last, neighbour)}
        outcome.check(distance[kept] <= min(distance.values()),
                      f"kept band {kept} although counts were {distance}")
    if watch.locks:
        vctrl = watch.locks[0][2]
        outcome.check(0.5 <= vctrl <= 1.3, f"vctrl at lock {vctrl:.3f} V, outside 0.5 to 1.3 V")
        outcome.note(f"vctrl at lock {vctrl:.3f} V")

    # lock holds through two more windows
    await ClockCycles(dut.clk, 2 * WINDOW + 8)
    outcome.check(status(dut)["lock"] == 1 and not watch.drops, "lock dropped in a clean loop")
    return outcome, watch


async def corner_cold_start(dut, corner):
    run, table, params = corner_case(corner)
    outcome, watch = await cold_start(dut, f"cold_start_{corner}", table, params)
    outcome.note(f"band table from the {run['bench']} bench at {run['corner']}, commit {run['commit'][:12]}")
    outcome.finish(watch)


@cocotb.test()
async def cold_start_tt(dut):
    await corner_cold_start(dut, "tt_27c_1v80")


@cocotb.test()
async def cold_start_ss(dut):
    await corner_cold_start(dut, "ss_125c_1v71")


@cocotb.test()
async def cold_start_ff(dut):
    await corner_cold_start(dut, "ff_m40c_1v89")


@cocotb.test()
async def between_bands_upper(dut):
    # the target lies 75 MHz above band 3 and 15 MHz below band 4: keep band 4
    _, _, params = corner_case("tt_27c_1v80")
    table = synthetic_table([3.925e9 + 90e6 * (band - 3) for band in range(8)])
    outcome, watch = await cold_start(dut, "between_bands_upper", table, params, expect={4})
    outcome.finish(watch)


@cocotb.test()
async def between_bands_lower(dut):
    # the same in the other order: 15 MHz above band 3 and 75 MHz below band 4
    _, _, params = corner_case("tt_27c_1v80")
    table = synthetic_table([3.985e9 + 90e6 * (band - 3) for band in range(8)])
    outcome, watch = await cold_start(dut, "between_bands_lower", table, params, expect={3})
    outcome.finish(watch)


async def failing_calibration(dut, name, model, nearer):
    outcome = Outcome(name)
    watch = await begin(dut, model, control=RUN | AUTO_RECAL)
    waited = await wait_for(dut, lambda s: s["cal_fail"] or s["lock"], FAIL_BOUND)
    if outcome.check(waited is not None, f"no cal_fail within {FAIL_BOUND} clk"):
        outcome.note(f"cal_fail after {waited} clk ({waited * plant.CLK_S * 1e6:.1f} us)")
    await ClockCycles(dut.clk, REHOLD + 16)
    final = status(dut)
    outcome.check(final["cal_fail"] == 1 and final["lock"] == 0, f"ended in {final}")
    outcome.check(final["state"] == FAIL_STATE, f"state {final['state']}, not the failed state")
    outcome.check(final["band"] == nearer, f"stays at band {final['band']}, expected band {nearer}")
    outcome.check(final["hold"] == 0, "hold still asserted after cal_fail")
    acquisition = watch.count_windows(hold=0)
    outcome.note(f"{len(acquisition)} acquisition windows, counts "
                 + " ".join(str(w["count"]) for w in acquisition))
    return outcome, watch


@cocotb.test()
async def no_band_reaches(dut):
    # every band 15 % slow, so even band 7 at the pump's limit stays under 3.92 GHz
    _, table, params = corner_case("tt_27c_1v80")
    slow = {band: {vtune: 0.85 * value for vtune, value in row.items()} for band, row in table.items()}
    model = plant.Plant(params, plant.Tuning(slow, params.vdd_v))
    outcome, watch = await failing_calibration(dut, "no_band_reaches", model, nearer=7)
    outcome.finish(watch)


@cocotb.test()
async def dead_oscillator(dut):
    _, table, params = corner_case("tt_27c_1v80")
    model = plant.Plant(params, plant.Tuning(table, params.vdd_v), dead=True)
    outcome, watch = await failing_calibration(dut, "dead_oscillator", model, nearer=7)
    outcome.check(all(w["count"] == 0 for w in watch.windows), "a dead oscillator gave a count")
    outcome.finish(watch)


@cocotb.test()
async def stalled_high(dut):
    # band 4 reads 517 at hold but cannot come below 4.02 GHz; band 3 reads 506 and
    # cannot pass 3.97 GHz, so neither locks and band 4 stays as the nearer
    _, _, params = corner_case("tt_27c_1v80")
    table = synthetic_table([3.95e9 + 90e6 * (band - 3) for band in range(8)])
    tuning = plant.Tuning(table, params.vdd_v,
                          floor_hz={4: 4.02e9}, ceiling_hz={3: 3.97e9})
    model = plant.Plant(params, tuning)
    outcome, watch = await failing_calibration(dut, "stalled_high", model, nearer=4)
    high = [w["count"] for w in watch.count_windows(hold=0) if w["band"] == 4]
    outcome.check(any(count in (514, 515) for count in high),
                  f"band 4 counted {high} in acquisition, expected 514 or 515")
    tried = {w["band"] for w in watch.count_windows(hold=0)}
    outcome.check(tried == {3, 4}, f"acquisition tried bands {sorted(tried)}, expected 3 and 4")
    outcome.finish(watch)


async def slip_after_lock(dut, name, recalibrate):
    """Lock, then cap the band 7 MHz under the target: about one slip a window, counts near 511."""
    outcome = Outcome(name)
    _, table, params = corner_case("tt_27c_1v80")
    tuning = plant.Tuning(table, params.vdd_v)
    model = plant.Plant(params, tuning)
    control = RUN | (AUTO_RECAL if recalibrate else 0)
    watch = await begin(dut, model, control=control)
    waited = await wait_for(dut, lambda s: s["lock"] or s["cal_fail"], COLD_START_BOUND)
    if not outcome.check(waited is not None and status(dut)["lock"], "no first lock"):
        outcome.finish(watch)
        return
    band = status(dut)["band"]
    tuning.ceiling_hz[band] = TARGET_HZ - 7e6
    holds_before = len(watch.holds)
    lock_windows = len(watch.windows)

    waited = await wait_for(dut, lambda s: not s["lock"], 4 * WINDOW)
    if not outcome.check(waited is not None, "lock held through four slipping windows"):
        outcome.finish(watch)
        return
    slipping = watch.windows[lock_windows:]
    outcome.note("windows after the cap: " + ", ".join(f"count {w['count']} slip {w['slip']}"
                                                      for w in slipping))
    outcome.check(all(abs(w["count"] - 512) <= 2 for w in slipping),
                  "a count beyond 2 dropped lock, so the slip rule went untested")
    outcome.check(sum(w["slip"] for w in slipping) >= 2, "lock dropped with fewer than two slips")

    if recalibrate:
        # the search runs again; the cap goes once hold is back, so the search can lock
        searched = await wait_for(dut, lambda s: s["hold"], 2 * WINDOW, step=1)
        outcome.check(searched is not None and len(watch.holds) > holds_before,
                      "no new search after losing lock")
        tuning.ceiling_hz.clear()
        waited = await wait_for(dut, lambda s: s["lock"] or s["cal_fail"], COLD_START_BOUND)
        final = status(dut)
        outcome.check(waited is not None and final["lock"] == 1, f"no lock after the new search: {final}")
        outcome.check(len(watch.count_windows(hold=1)) >= 6, "the new search took no windows under hold")
    else:
        waited = await wait_for(dut, lambda s: s["cal_fail"], 9 * WINDOW + REHOLD + 16)
        final = status(dut)
        outcome.check(waited is not None and final["cal_fail"] == 1, f"no cal_fail at the capped band: {final}")
        outcome.check(len(watch.holds) == holds_before + 1,
                      "hold came back more than once, so a search ran without auto-recalibration")
        outcome.check(final["band"] == band, f"moved to band {final['band']} from {band}")
    outcome.finish(watch)


@cocotb.test()
async def slip_recalibrates(dut):
    await slip_after_lock(dut, "slip_recalibrates", recalibrate=True)


@cocotb.test()
async def slip_without_recalibration(dut):
    await slip_after_lock(dut, "slip_without_recalibration", recalibrate=False)


async def trim(dut, name, base, offset_v, path_offset_v):
    outcome = Outcome(name)
    _, table, params = corner_case("tt_27c_1v80")
    model = plant.Plant(params, plant.Tuning(table, params.vdd_v), clocks=base,
                        detector=detector.Detector(params.vdd_v, offset_v=offset_v,
                                                   path_offset_v=path_offset_v))
    watch = await begin(dut, model, control=RUN | AUTO_RECAL | TRIM_EN)
    locked = await wait_for(dut, lambda s: s["lock"] or s["cal_fail"], COLD_START_BOUND)
    if not outcome.check(locked is not None and status(dut)["lock"], "no lock before the trim"):
        outcome.finish(watch)
        return

    # four duties and at most six passes over three skews, ten decisions each
    bound = (4 + 3 * 6) * 2 * (64 + 4 * 32 + 2) + 64
    waited = await wait_for(dut, lambda s: s["trim_done"] or not s["lock"], bound, step=16)
    final = status(dut)
    outcome.check(waited is not None and final["trim_done"] == 1, f"trim not done within {bound} clk: {final}")
    outcome.check(final["lock"] == 1 and not watch.drops, "lock dropped during the trim")
    skews = [int(getattr(dut, f"skew{k}").value) for k in range(4)]
    duties = [int(getattr(dut, f"duty{k}").value) for k in range(4)]
    after = detector.trimmed(base, skews, duties)
    before_deg, after_deg = detector.spacing_error_deg(base), detector.spacing_error_deg(after)
    before_pct, after_pct = detector.duty_error_pct(base), detector.duty_error_pct(after)
    outcome.note(f"skew codes {skews}, duty codes {duties}, trim took {waited} clk")
    outcome.note(f"spacing error {before_deg:.2f} deg before, {after_deg:.2f} after; "
                 f"duty error {before_pct:.2f} % before, {after_pct:.2f} after")
    outcome.note("spacings after " + ", ".join(f"{value:.2f}" for value in detector.spacings_deg(after)))
    outcome.check(after_deg <= QUADRATURE_BUDGET_DEG, f"spacing error {after_deg:.2f} deg after trim")
    outcome.check(after_pct <= DUTY_BUDGET_PCT, f"duty error {after_pct:.2f} % after trim")
    outcome.check(skews[0] == 16, f"ck0's skew moved to {skews[0]}; it is the reference")
    outcome.finish(watch)


@cocotb.test()
async def drift_after_lock(dut):
    # after lock the oscillator drifts down 20 MHz a microsecond until lock drops, as a
    # fast stand-in for temperature; the loop tracks it to the pump's limit and the
    # search then finds a higher band
    outcome = Outcome("drift_after_lock")
    _, table, params = corner_case("tt_27c_1v80")
    tuning = plant.Tuning(table, params.vdd_v)
    model = plant.Plant(params, tuning)
    watch = await begin(dut, model, control=RUN | AUTO_RECAL)
    waited = await wait_for(dut, lambda s: s["lock"] or s["cal_fail"], COLD_START_BOUND)
    if not outcome.check(waited is not None and status(dut)["lock"], "no first lock"):
        outcome.finish(watch)
        return
    first = status(dut)["band"]
    step_hz = 20e6 * plant.CLK_S / 1e-6
    drifted = 0
    vctrl = model.vctrl_v
    while status(dut)["lock"] and drifted < 4000:
        vctrl = model.vctrl_v
        tuning.shift_hz -= step_hz
        await ClockCycles(dut.clk, 1)
        drifted += 1
    outcome.check(not status(dut)["lock"], f"still locked after {drifted} clk of drift")
    outcome.note(f"lock dropped after {-tuning.shift_hz / 1e6:.0f} MHz of drift, "
                 f"vctrl {vctrl:.3f} V in the last clk of lock")
    outcome.check(vctrl > 1.3, f"lock dropped at vctrl {vctrl:.3f} V, inside the range")

    waited = await wait_for(dut, lambda s: s["lock"] or s["cal_fail"], COLD_START_BOUND + 2 * WINDOW)
    final = status(dut)
    shifted = {band: {v: f + tuning.shift_hz for v, f in row.items()} for band, row in table.items()}
    expect = nearest_bands(shifted, params.vdd_v / 2)
    outcome.check(waited is not None and final["lock"] == 1, f"no lock after the drift: {final}")
    outcome.check(final["band"] in expect and final["band"] > first,
                  f"locked again on band {final['band']} from band {first}, expected {sorted(expect)}")
    outcome.note(f"locked on band {first}, then on band {final['band']}")
    outcome.finish(watch)


@cocotb.test()
async def trim_with_offset(dut):
    # adjacent spacings 1.2 degrees apart, duties up to 1.2 % off, a 15 mV comparator
    # offset (3 degrees of spacing difference) and 4 mV between the two paths
    base = detector.skewed(500e-12, [0.0, 0.6, 0.0, 0.6], [51.2, 48.9, 50.8, 49.3])
    await trim(dut, "trim_with_offset", base, offset_v=0.015, path_offset_v=0.004)


@cocotb.test()
async def trim_wide(dut):
    # spacings up to 6 degrees and duties up to 3.5 % off, near the ends of the trim range
    base = detector.skewed(500e-12, [0.0, 3.5, -2.0, 4.0], [53.5, 47.0, 52.0, 48.5])
    await trim(dut, "trim_wide", base, offset_v=-0.010, path_offset_v=0.006)


@cocotb.test()
async def registers(dut):
    outcome = Outcome("registers")
    _, table, params = corner_case("tt_27c_1v80")
    model = plant.Plant(params, plant.Tuning(table, params.vdd_v))
    watch = await begin(dut, model)
    watch.allow_band_change = True

    resets = {CONTROL: 0x07, RATIO: 0, BAND: 4, ICP: 1, **{SKEW0 + k: 16 for k in range(4)},
              **{DUTY0 + k: 16 for k in range(4)}}
    for address, value in resets.items():
        got = await read(dut, address)
        outcome.check(got == value, f"register {address} reads {got:#x} after reset, expected {value:#x}")

    # stop, force band and codes, and read every one back from the ports and the register
    await write(dut, CONTROL, FORCE_BAND | FORCE_TRIM | FORCE_DET)
    writes = {RATIO: 5, BAND: 6, ICP: 2, SKEW0: 3, SKEW0 + 1: 29, SKEW0 + 2: 0, SKEW0 + 3: 31,
              DUTY0: 1, DUTY0 + 1: 30, DUTY0 + 2: 17, DUTY0 + 3: 15, DETECTOR: 0x0d}
    for address, value in writes.items():
        await write(dut, address, value)
    for address, value in writes.items():
        got = await read(dut, address)
        if address == DETECTOR:
            got &= 0x0f
        outcome.check(got == value, f"register {address} reads {got:#x}, wrote {value:#x}")
    ports = {"p": 5, "band": 6, "icp": 2, "skew0": 3, "skew1": 29, "skew2": 0, "skew3": 31,
             "duty0": 1, "duty1": 30, "duty2": 17, "duty3": 15, "det_sel": 5, "det_chop": 1,
             "en": 0, "hold": 1, "lock": 0}
    for name, value in ports.items():
        got = int(getattr(dut, name).value)
        outcome.check(got == value, f"port {name} is {got}, expected {value}")
    state = await read(dut, STATUS)
    outcome.check(state >> 4 == 0, f"status reads state {state >> 4} while stopped")

    # run with the band forced: no search, the band stays, the count shows in two registers
    await write(dut, BAND, 4)
    await write(dut, CONTROL, RUN | FORCE_BAND | FORCE_TRIM)
    waited = await wait_for(dut, lambda s: s["lock"] or s["cal_fail"], START + RELEASE + 8 * WINDOW)
    outcome.check(waited is not None and status(dut)["lock"] == 1, f"no lock at the forced band: {status(dut)}")
    outcome.check(not watch.count_windows(hold=1), "a search ran with the band forced")
    outcome.check(int(dut.band.value) == 4, "forced band moved")
    count = await read(dut, COUNT_LOW) | (await read(dut, COUNT_HIGH)) << 8
    outcome.check(abs(count - 512) <= 1, f"count registers read {count} in lock")
    state = await read(dut, STATUS)
    outcome.check(state & 1 == 1 and state >> 4 == 5, f"status reads {state:#x} in lock")
    skews = [int(getattr(dut, f"skew{k}").value) for k in range(4)]
    outcome.check(skews == [3, 29, 0, 31], f"forced skew codes moved to {skews}")

    # the detector's own decision reads back through bit 4
    await ClockCycles(dut.clk, 200)
    high = (await read(dut, DETECTOR)) >> 4 & 1
    outcome.check(high == model.det, f"detector register shows det {high}, the detector gave {model.det}")
    outcome.finish(watch)


@cocotb.test()
async def reset_during_search(dut):
    outcome = Outcome("reset_during_search")
    _, table, params = corner_case("tt_27c_1v80")
    model = plant.Plant(params, plant.Tuning(table, params.vdd_v))
    watch = await begin(dut, model, control=RUN | AUTO_RECAL)
    await ClockCycles(dut.clk, START + 2 * WINDOW + 30)
    outcome.check(status(dut)["hold"] == 1 and int(dut.core.u_sequencer.state.value) == 2,
                  f"not searching when reset comes: {status(dut)}")

    # reset acts at once, between clk edges
    await Timer(3, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    expected = {"en": 0, "hold": 1, "band": 4, "lock": 0, "rdata": 0, "det_sel": 0, "det_chop": 0,
                **{f"skew{k}": 16 for k in range(4)}, **{f"duty{k}": 16 for k in range(4)},
                "p": 0, "icp": 1}
    for name, value in expected.items():
        got = getattr(dut, name).value
        outcome.check(got.is_resolvable and int(got) == value, f"{name} is {got} in reset, expected {value}")
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1

    waited = await wait_for(dut, lambda s: s["lock"] or s["cal_fail"], COLD_START_BOUND + 8)
    final = status(dut)
    expect = nearest_bands(table, params.vdd_v / 2)
    outcome.check(waited is not None and final["lock"] == 1, f"no lock after reset: {final}")
    outcome.check(final["band"] in expect, f"locked on band {final['band']}, expected {sorted(expect)}")
    outcome.finish(watch)
