"""Cases of the logic bench, run by cocotb in Icarus around the behavioural loop."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

import logic
from rovphase import band_step
from rovphase.behaviour import TAP_HIGH, TAP_LOW, TARGET, LoopModel, read_table, tap_voltage
from rovphase.relock import BandSettling

CASES = Path(os.environ["LOGIC_TABLES"])
RESULTS = Path(os.environ["LOGIC_RESULTS"])

REFERENCE_PS = 6400
CYCLE_PS = 2 * REFERENCE_PS

BIAS_WAIT = 156
TRIAL_WAIT = 39
SETTLE = 78
LOCK_CYCLES = 32
LOCK_TIMEOUT = 1563
# from the fall of standby to the changeover: synchroniser, step out of standby, ring start, release
WAKE = 13
# cmp_out follows vctrl and the tap 16 reference cycles (102 ns) late, to cover the swing of the tap between the
# end taps as well as the comparator's own delay
COMPARATOR_DELAY = 16

ADDR_CONTROL, ADDR_STATUS, ADDR_BAND, ADDR_PRESET, ADDR_FINE_LOW, ADDR_COUNT = 0, 1, 2, 3, 4, 6

FIELDS = ("bias_en", "ring_en", "div_rst", "band", "preset", "hold", "cp_en", "locked", "cal_fail")
STATUS = ("searching", "calibrated", "lost")


class Bench:
    """Reference, clk_ctrl and the loop model around the logic, with a record of every clk_ctrl cycle."""

    def __init__(self, dut, table, fb_cnt_reset=None, settling=None):
        self.dut = dut
        self.model = LoopModel(table, fb_cnt_reset=fb_cnt_reset, settling=settling or band_settling("tt"))
        self.trace = []
        self.fb_rises = []
        self.handles = [getattr(dut, name) for name in FIELDS]
        self.status = [getattr(dut, name) for name in STATUS]
        self.start = 0

    async def begin(self, standby=0):
        dut = self.dut
        dut.clk_ctrl.value = 0
        dut.fb_cnt.value = 0
        dut.cmp_out.value = 0
        dut.standby.value = standby
        dut.reg_addr.value = ADDR_STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.rst_n.value = 0
        await Timer(3 * CYCLE_PS, "ps")
        dut.rst_n.value = 1
        self.start = cocotb.utils.get_sim_time("ps")
        cocotb.start_soon(self.drive())

    def now_cycle(self):
        return len(self.trace)

    async def cycles(self, count):
        """Wait count clk_ctrl cycles, ending at a falling edge of clk_ctrl."""
        await Timer(count * CYCLE_PS, "ps")

    async def until(self, cycle):
        """Wait until the record holds cycle entries, ending at a falling edge of clk_ctrl."""
        if cycle > len(self.trace):
            await Timer((cycle - len(self.trace)) * CYCLE_PS, "ps")

    async def drive(self):
        # clk_ctrl toggles on every reference edge, rising first, and the cases act on its falling edges
        dut, model = self.dut, self.model
        clock, level, compare = 0, 0, 0
        answers = [0] * COMPARATOR_DELAY
        await Timer(REFERENCE_PS, "ps")
        while True:
            values = [int(handle.value) for handle in self.handles]
            clock ^= 1
            if clock:
                self.trace.append(values + [int(handle.value) for handle in self.status])
            dut.clk_ctrl.value = clock

            _, ring_en, div_rst, band, preset, hold, cp_en, _, _ = values
            toggles, above = model.step(ring_en, div_rst, band, preset, hold, cp_en)
            if model.fb_cnt_start != level:
                level = model.fb_cnt_start
                dut.fb_cnt.value = level
                if level:
                    self.fb_rises.append(cocotb.utils.get_sim_time("ps") - self.start)
            answers.append(int(above))
            if answers.pop(0) != compare:
                compare ^= 1
                dut.cmp_out.value = compare

            elapsed = 0
            for toggle in toggles:
                moment = round(toggle * 1e12)
                level ^= 1
                if moment >= REFERENCE_PS:
                    # at the next reference edge, where the cycle's level is written
                    level ^= 1
                    break
                if moment > elapsed:
                    await Timer(moment - elapsed, "ps")
                    elapsed = moment
                dut.fb_cnt.value = level
                if level:
                    self.fb_rises.append(cocotb.utils.get_sim_time("ps") - self.start)
            await Timer(REFERENCE_PS - elapsed, "ps")

    def column(self, name):
        index = (FIELDS + STATUS).index(name)
        return [entry[index] for entry in self.trace]

    async def write(self, address, data):
        """A write held for exactly one clk_ctrl cycle."""
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await Timer(CYCLE_PS, "ps")
        dut.reg_we.value = 0
        dut.reg_addr.value = ADDR_STATUS

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        value = int(self.dut.reg_rdata.value)
        self.dut.reg_addr.value = ADDR_STATUS
        return value


class Record:
    def __init__(self, name):
        self.name = name
        self.checks = []

    def check(self, what, passed):
        self.checks.append((what, bool(passed)))

    def save(self):
        with RESULTS.open("a") as stream:
            stream.write(json.dumps({"case": self.name, "checks": self.checks}) + "\n")


def rises(values):
    return [index for index in range(1, len(values)) if values[index] and not values[index - 1]]


def falls(values):
    return [index for index in range(1, len(values)) if values[index - 1] and not values[index]]


def show(codes):
    return " or ".join(str(code) for code in sorted(codes))


def covers(source, code):
    return 0 <= code <= 15 and source.frequency(code, 0.4) <= 2.5e9 <= source.frequency(code, 0.8)


def table(name):
    return read_table(CASES / f"tuning_{name}.txt")


def band_settling(name):
    """The ring's band settling at a corner, from the band-step bench's record."""
    return BandSettling.read(CASES / f"band_step_{name}.txt", band_step.SEARCH_STEPS, band_step.POWERUP_CODE,
                             TRIAL_WAIT * CYCLE_PS * 1e-12)


async def cold_start(dut, name, source, cycles=2400, settling=None):
    bench = Bench(dut, source, settling=settling)
    await bench.begin()
    await bench.until(cycles)
    record = Record(name)
    locked, cal_fail = bench.column("locked"), bench.column("cal_fail")
    expected = logic.expected_bands(source)
    record.check(f"locked at the end, band {bench.column('band')[-1]}", locked[-1])
    record.check(f"band {bench.column('band')[-1]} is the nearest to 2.5 GHz ({show(expected)})",
                 bench.column("band")[-1] in expected)
    record.check("no cal_fail", not any(cal_fail))
    record.check("locked rose once", len(rises(locked)) == 1)
    return bench, record


async def control_write_searches(bench, record, what):
    """Write 1 to the control register and check that a search starts and cal_fail clears."""
    again = bench.now_cycle()
    await bench.write(ADDR_CONTROL, 1)
    await bench.cycles(4)
    record.check(what, any(bench.column("searching")[again:]) and not bench.column("cal_fail")[-1])


@cocotb.test()
async def cold_start_tt(dut):
    bench, record = await cold_start(dut, "cold start, tt", table("tt"))
    ring_en, bias_en, div_rst = bench.column("ring_en"), bench.column("bias_en"), bench.column("div_rst")
    hold, cp_en, locked = bench.column("hold"), bench.column("cp_en"), bench.column("locked")
    ring_start = ring_en.index(1)
    record.check(f"bias_en from the first cycles, ring_en after the 2 us wait (cycle {ring_start})",
                 all(bias_en[4:]) and BIAS_WAIT <= ring_start <= BIAS_WAIT + 4)
    changeover = falls(hold)[0]
    pulse = rises(div_rst)
    record.check("div_rst pulsed for one cycle, hold and cp_en change over on the cycle after its release",
                 len(pulse) == 1 and div_rst[pulse[0] + 1] == 0 and changeover == pulse[0] + 2
                 and cp_en[changeover] == 1 and cp_en[changeover - 1] == 0)
    lock = rises(locked)[0] - changeover if rises(locked) else None
    record.check(f"locked {lock} cycles after the changeover, after the settling timer",
                 lock is not None and lock >= SETTLE + LOCK_CYCLES)
    kept = await bench.read(ADDR_COUNT)
    band = bench.column("band")[-1]
    expected = logic.counts(bench.model.table)[band]
    record.check(f"count register {kept} for code {band} ({expected:.1f} expected)", abs(kept - expected) < 1.5)
    record.save()


@cocotb.test()
async def cold_start_ss(dut):
    _, record = await cold_start(dut, "cold start, ss", table("ss"), settling=band_settling("ss"))
    record.save()


@cocotb.test()
async def cold_start_ff(dut):
    _, record = await cold_start(dut, "cold start, ff", table("ff"), settling=band_settling("ff"))
    record.save()


@cocotb.test()
async def band_beyond_top(dut):
    source = logic.beyond_top(table("tt"), 0.88)
    bench = Bench(dut, source)
    await bench.begin()
    await bench.until(1400)
    failed_at = next((index for index, value in enumerate(bench.column("cal_fail")) if value), None)
    await bench.until(1400 + 2 * LOCK_TIMEOUT)
    record = Record("band 12% beyond code 15")
    cal_fail, searching, band = bench.column("cal_fail"), bench.column("searching"), bench.column("band")
    record.check("cal_fail raised", failed_at is not None)
    if failed_at is not None:
        record.check("cal_fail raised once and held", len(rises(cal_fail)) == 1 and all(cal_fail[failed_at:]))
        record.check("no further search after cal_fail", not any(searching[failed_at:]))
        record.check("loop left at code 15", all(code == 15 for code in band[failed_at:]))
    record.check("never locked", not any(bench.column("locked")))
    await control_write_searches(bench, record, "a control write starts the search again and clears cal_fail")
    record.save()


@cocotb.test()
async def nearer_code_r2_1(dut):
    source = logic.two_codes(table("tt"), 2.407e9, 2.520e9)
    bench = Bench(dut, source)
    await bench.begin()
    await bench.until(2400)
    record = Record("R2-1, code 7 at 2.407 GHz and code 8 at 2.520 GHz")
    record.check(f"ends on code 8 (band {bench.column('band')[-1]})", bench.column("band")[-1] == 8)
    record.check("locked at the end", bench.column("locked")[-1])
    record.check("no cal_fail", not any(bench.column("cal_fail")))
    record.save()


@cocotb.test()
async def below_top_dr_8(dut):
    source = logic.beyond_top(table("tt"), 0.97)
    bench = Bench(dut, source)
    await bench.begin()
    await bench.until(2400)
    record = Record("DR-8, 3% below code 15")
    record.check(f"ends on code 15 (band {bench.column('band')[-1]})", bench.column("band")[-1] == 15)
    record.check("locked at the end", bench.column("locked")[-1])
    record.check("no cal_fail", not any(bench.column("cal_fail")))
    record.save()


@cocotb.test()
async def bottom_code_dr_8(dut):
    source = logic.at_bottom(table("tt"), 1.02)
    bench = Bench(dut, source)
    await bench.begin()
    await bench.until(2400)
    record = Record("DR-8, right band at code 0")
    record.check(f"ends on code 0 (band {bench.column('band')[-1]})", bench.column("band")[-1] == 0)
    record.check("locked at the end", bench.column("locked")[-1])
    record.check("no cal_fail", not any(bench.column("cal_fail")))
    record.save()


def never_locked(bench):
    locked = bench.column("locked")
    if 1 in locked:
        return f"never locked (locked {locked.index(1) * 12.8e-3:.1f} us after reset)"
    return f"never locked in {len(locked) * 12.8e-3:.1f} us"


async def railed_low(dut, shortfall, name=None):
    source = logic.railed_top(table("tt"), shortfall)
    bench = Bench(dut, source)
    await bench.begin()
    await bench.until(1400 + LOCK_TIMEOUT + 400)
    record = Record(name or f"DR-5, loop railed {100 * shortfall:.1f}% low")
    record.check(f"search ends on code 15 (band {bench.column('band')[-1]})", bench.column("band")[-1] == 15)
    record.check("vctrl railed", bench.model.v2 >= 0.899)
    record.check(never_locked(bench), not any(bench.column("locked")))
    record.check("cal_fail after the lock time-out", bench.column("cal_fail")[-1])
    record.save()


@cocotb.test()
async def railed_low_16_dr_5(dut):
    await railed_low(dut, 0.016)


@cocotb.test()
async def railed_low_24_dr_5(dut):
    await railed_low(dut, 0.024)


@cocotb.test()
async def railed_low_04(dut):
    await railed_low(dut, 0.004, "loop railed 0.4% low")


@cocotb.test()
async def railed_high_04(dut):
    source = logic.railed_bottom(table("tt"), 0.004)
    bench = Bench(dut, source)
    await bench.begin()
    await bench.until(1400 + LOCK_TIMEOUT + 400)
    record = Record("loop railed 0.4% high")
    record.check(f"search ends on code 0 (band {bench.column('band')[-1]})", bench.column("band")[-1] == 0)
    record.check("vctrl railed", bench.model.v2 <= 0.301)
    record.check(never_locked(bench), not any(bench.column("locked")))
    record.check("cal_fail after the lock time-out", bench.column("cal_fail")[-1])
    record.save()


@cocotb.test()
async def exact_lock_dr_5(dut):
    bench = Bench(dut, table("tt"))
    await bench.begin()
    await bench.until(1500)
    locked = bench.column("locked")
    start = locked.index(1) if 1 in locked else None
    record = Record("DR-5, exact lock held for 10,000 cycles")
    record.check("locked", start is not None)
    if start is not None:
        await bench.until(start + 10000)
        locked = bench.column("locked")
        record.check(f"locked for the {len(locked) - start} cycles that followed", all(locked[start:]))
        record.check("no loss of lock", not any(bench.column("lost")))
        record.check("no search", not any(bench.column("searching")[start:]))
        record.check(f"phase error {1e12 * bench.model.error():.2f} ps at the end", abs(bench.model.error()) < 20e-12)
    record.save()


@cocotb.test()
async def loss_of_lock(dut):
    bench = Bench(dut, table("tt"))
    await bench.begin()
    await bench.until(1500)
    record = Record("loss of lock after a 15% frequency step")
    locked = bench.column("locked")
    record.check("locked before the step", locked[-1])
    first_band = bench.column("band")[-1]
    step = bench.now_cycle()
    bench.model.table = table("tt").scaled(0.85)
    await bench.until(step + 2400)
    locked, lost, searching = bench.column("locked"), bench.column("lost"), bench.column("searching")
    dropped = next((index for index in range(step, len(locked)) if not locked[index]), None)
    record.check("locked dropped", dropped is not None)
    if dropped is not None:
        record.check(f"loss of lock {dropped - step} cycles after the step, sticky bit set with it",
                     lost[dropped] and all(lost[dropped:]))
        record.check("new search", any(searching[dropped:]))
    expected = logic.expected_bands(bench.model.table)
    record.check(f"relocked at band {bench.column('band')[-1]} ({show(expected)}, before the step {first_band})",
                 locked[-1] and bench.column("band")[-1] in expected)
    record.check("no cal_fail", not any(bench.column("cal_fail")))
    record.save()


@cocotb.test()
async def standby_wake(dut):
    bench = Bench(dut, table("tt"))
    await bench.begin()
    await bench.until(1900)
    record = Record("standby and wake, relock without search (DR-10, R2-2)")
    record.check("locked before standby", bench.column("locked")[-1])
    band, preset = bench.column("band")[-1], bench.column("preset")[-1]
    lock_voltage = bench.model.v2
    record.check(f"preset tap {preset} ({tap_voltage(preset):.3f} V) within one tap of vctrl {lock_voltage:.3f} V",
                 abs(tap_voltage(preset) - lock_voltage) <= (TAP_HIGH - TAP_LOW) / 15)
    enter = bench.now_cycle()
    bench.dut.standby.value = 1
    await bench.cycles(156)
    leave = bench.now_cycle()
    bench.dut.standby.value = 0
    await bench.cycles(400)

    inside = bench.trace[enter + 4:leave]
    fields = FIELDS + STATUS
    state = {name: [entry[fields.index(name)] for entry in inside] for name in fields}
    record.check("in standby: ring_en, cp_en and locked low, hold and div_rst high, bias_en high",
                 not any(state["ring_en"] + state["cp_en"] + state["locked"])
                 and all(state["hold"] + state["div_rst"] + state["bias_en"]))
    record.check("band and preset kept in standby", set(state["band"]) == {band} and set(state["preset"]) == {preset})
    after = bench.trace[leave:]
    locked = [entry[fields.index("locked")] for entry in after]
    hold = [entry[fields.index("hold")] for entry in after]
    record.check("no search after wake", not any(entry[fields.index("searching")] for entry in after))
    record.check("locked after wake", locked[-1] and len(rises(locked)) == 1)
    if rises(locked) and falls(hold):
        relock = rises(locked)[0]
        changeover = falls(hold)[0]
        record.check(f"locked {relock - changeover} cycles after the changeover, after the settling timer",
                     relock - changeover >= SETTLE + LOCK_CYCLES)
        record.check(f"relock {relock * 12.8e-3:.2f} us ({relock} cycles) from the fall of standby, under 2 us",
                     relock * 12.8e-3 < 2)
        record.check(f"relock {relock} cycles from the fall of standby, {WAKE + SETTLE + LOCK_CYCLES} by the sequence",
                     relock == WAKE + SETTLE + LOCK_CYCLES)
    record.save()


@cocotb.test()
async def stale_band_wake_r2_3(dut):
    bench = Bench(dut, table("tt"))
    await bench.begin()
    await bench.until(1500)
    record = Record("wake on a band that no longer reaches 2.5 GHz, R2-3")
    record.check("locked before standby", bench.column("locked")[-1])
    bench.dut.standby.value = 1
    await bench.cycles(100)
    bench.model.table = table("tt").scaled(0.85)
    leave = bench.now_cycle()
    bench.dut.standby.value = 0
    await bench.until(leave + LOCK_TIMEOUT + 1500)
    searching = bench.column("searching")[leave:]
    started = searching.index(1) if 1 in searching else None
    record.check("search after the wake fails to lock", started is not None)
    if started is not None:
        record.check(f"search {started * 12.8e-3:.1f} us after the wake, after the 20 us time-out",
                     LOCK_TIMEOUT <= started <= LOCK_TIMEOUT + 20)
        record.check("not locked before the search", not any(bench.column("locked")[leave:leave + started]))
    expected = logic.expected_bands(bench.model.table)
    band = bench.column("band")[-1]
    record.check(f"locked at band {band} ({show(expected)})", bench.column("locked")[-1] and band in expected)
    record.check("no cal_fail", not any(bench.column("cal_fail")))
    record.save()


@cocotb.test()
async def standby_in_trial_r2_3(dut):
    bench = Bench(dut, table("tt"))
    await bench.begin()
    await bench.until(BIAS_WAIT + 39 + 167 + 100)
    record = Record("standby during a search trial, R2-3")
    record.check(f"in the second trial at standby (band {bench.column('band')[-1]})",
                 bench.column("searching")[-1] and bench.column("band")[-1] in (4, 12))
    bench.dut.standby.value = 1
    await bench.cycles(100)
    leave = bench.now_cycle()
    bench.dut.standby.value = 0
    await bench.until(leave + 1600)
    searching = bench.column("searching")[leave:]
    band = bench.column("band")[leave:]
    record.check("search again after wake, from code 8", any(searching) and band[searching.index(1)] == 8)
    expected = logic.expected_bands(bench.model.table)
    record.check(f"locked at band {band[-1]} ({show(expected)})",
                 bench.column("locked")[-1] and band[-1] in expected)
    record.check("no cal_fail", not any(bench.column("cal_fail")))
    record.save()


async def write_phase(dut, reset_level, phase):
    source = table("tt")
    bench = Bench(dut, source, fb_cnt_reset=reset_level)
    await bench.begin(standby=1)
    record = Record(f"one-cycle writes with fb_cnt rising at the {phase} edge of clk_ctrl, R2-5")

    # codes written in standby, then a wake into lock
    band = min(logic.expected_bands(source))
    preset = logic.lock_tap(source, band)
    await bench.until(60)
    await bench.write(ADDR_BAND, band)
    await bench.write(ADDR_PRESET, preset)
    record.check("band and preset read back", await bench.read(ADDR_BAND) == band
                 and await bench.read(ADDR_PRESET) == preset)
    await bench.until(BIAS_WAIT + 20)
    leave = bench.now_cycle()
    bench.dut.standby.value = 0
    await bench.until(leave + 300)
    record.check("locked through the wake, without a search",
                 bench.column("locked")[-1] and not any(bench.column("searching")))
    record.check(f"lock at band {bench.column('band')[-1]} ({band})", bench.column("band")[-1] == band)

    offsets = [rise % CYCLE_PS for rise in bench.fb_rises[-20:]]
    wanted = 0 if phase == "rising" else REFERENCE_PS
    record.check(f"fb_cnt rises {max(abs(offset - wanted) for offset in offsets)} ps from the {phase} edge",
                 all(min(abs(offset - wanted), CYCLE_PS - abs(offset - wanted)) < 200 for offset in offsets))

    # writes while the loop runs
    await bench.write(ADDR_PRESET, 3)
    record.check("preset write taken while locked", await bench.read(ADDR_PRESET) == 3)
    await bench.write(ADDR_FINE_LOW, 0x5A)
    record.check("fine-range write taken", await bench.read(ADDR_FINE_LOW) == 0x5A)
    status = await bench.read(ADDR_STATUS)
    record.check(f"status {status:#04x} reads locked and calibrated", status & 0x19 == 0x09)

    # another band that reaches 2.5 GHz, written while running
    other = band - 1 if covers(source, band - 1) else band + 1
    start = bench.now_cycle()
    await bench.write(ADDR_BAND, other)
    await bench.cycles(300)
    record.check(f"band write while running relocks at code {bench.column('band')[-1]} ({other}) without a search",
                 bench.column("locked")[-1] and bench.column("band")[-1] == other
                 and not any(bench.column("searching")[start:]) and len(rises(bench.column("locked")[start:])) == 1)
    start = bench.now_cycle()
    await bench.write(ADDR_CONTROL, 1)
    await bench.cycles(4)
    record.check("control write starts a search", any(bench.column("searching")[start:]))
    record.save()


@cocotb.test()
async def write_rising_r2_5(dut):
    await write_phase(dut, 1, "rising")


@cocotb.test()
async def write_falling_r2_5(dut):
    await write_phase(dut, 0, "falling")


@cocotb.test()
async def cal_fail_standby_wake(dut):
    source = logic.beyond_top(table("tt"), 0.88)
    bench = Bench(dut, source)
    await bench.begin()
    await bench.until(1400)
    record = Record("cal_fail, then standby and wake at the kept code")
    record.check("cal_fail raised at code 15", bench.column("cal_fail")[-1] and bench.column("band")[-1] == 15)
    enter = bench.now_cycle()
    bench.dut.standby.value = 1
    await bench.cycles(100)
    leave = bench.now_cycle()
    bench.dut.standby.value = 0
    await bench.cycles(LOCK_TIMEOUT + 200)

    after = bench.trace[leave:]
    fields = FIELDS + STATUS
    state = {name: [entry[fields.index(name)] for entry in after] for name in fields}
    record.check("no search from the standby on", not any(bench.column("searching")[enter:]))
    record.check("code 15 kept", set(bench.column("band")[enter:]) == {15})
    record.check("cal_fail held through standby and wake", all(bench.column("cal_fail")[enter:]))
    changeover = falls(state["hold"])
    record.check("ring restarted and the pump on after the wake",
                 len(changeover) == 1 and changeover[0] == WAKE and state["ring_en"][-1] and state["cp_en"][-1])
    record.check("never locked", not any(bench.column("locked")))

    await control_write_searches(bench, record, "a control write starts the search and clears cal_fail")
    record.save()


@cocotb.test()
async def search_level(dut):
    # codes 7 and 8 at 1.98 and 1.02 counts from the target at vmid, tuning as steeply as codes 14 and 15 of tt, so
    # that a search held at tap 8 alone counts both about 0.7 high and keeps code 7
    low, high = ((logic.WINDOW + offset) / logic.WINDOW * TARGET for offset in (-1.98, 1.02))
    source = logic.two_codes(table("tt"), low, high, gain=1.2e9)
    bench = Bench(dut, source)
    await bench.begin()
    await bench.until(1400)
    record = Record("target one count nearer code 8 than code 7 at vmid")
    band = bench.column("band")[-1]
    kept = await bench.read(ADDR_COUNT)
    expected = logic.counts(source)
    record.check(f"ends on code 8 (band {band}, count {kept}; {expected[7]:.2f} and {expected[8]:.2f} expected "
                 f"for codes 7 and 8)", band == 8)
    record.check(f"count register {kept} within one edge of {expected[band]:.2f}", abs(kept - expected[band]) < 1)
    await bench.until(2400)
    record.check("locked at the end", bench.column("locked")[-1])
    record.check("no cal_fail", not any(bench.column("cal_fail")))
    record.save()


@cocotb.test()
async def lock_near_top(dut):
    source = logic.near_top(table("tt"), 0.75)
    bench = Bench(dut, source)
    await bench.begin()
    await bench.until(2400)
    record = Record("lock voltage 0.75 V, 16 mV inside tap 15")
    band, locked, hold = bench.column("band")[-1], bench.column("locked"), bench.column("hold")
    record.check(f"ends on code 7 (band {band})", band == 7)
    record.check("locked at the end, locked rose once", locked[-1] and len(rises(locked)) == 1)
    record.check("no cal_fail", not any(bench.column("cal_fail")))
    vctrl = bench.model.v2
    record.check(f"vctrl {vctrl:.3f} V in lock", abs(vctrl - 0.75) < 0.005)
    if rises(locked) and falls(hold):
        lock, changeover = rises(locked)[0], falls(hold)[0]
        taps = set(bench.column("preset")[changeover + 1:lock])
        record.check(f"locked {lock - changeover} cycles after the changeover, after the settling timer",
                     lock - changeover >= SETTLE + LOCK_CYCLES)
        record.check(f"comparator at taps {show(taps)} during the lock test", taps == {0, 15})
    preset = bench.column("preset")[-1]
    record.check(f"tracked tap {preset} ({tap_voltage(preset):.3f} V) within one tap of vctrl",
                 abs(tap_voltage(preset) - vctrl) <= (TAP_HIGH - TAP_LOW) / 15)

    bench.dut.standby.value = 1
    await bench.cycles(156)
    leave = bench.now_cycle()
    bench.dut.standby.value = 0
    await bench.cycles(400)
    after = bench.column("locked")[leave:]
    relock = rises(after)[0] if rises(after) else None
    record.check("locked after the wake, without a search",
                 after[-1] and len(rises(after)) == 1 and not any(bench.column("searching")[leave:]))
    if relock is not None:
        record.check(f"relock {relock} cycles from the fall of standby, {WAKE + SETTLE + LOCK_CYCLES} by the sequence",
                     relock == WAKE + SETTLE + LOCK_CYCLES)
        record.check(f"stored tap {preset} back at lock", bench.column("preset")[leave + relock] == preset)
    record.save()


@cocotb.test()
async def standby_in_lock_test(dut):
    bench = Bench(dut, table("tt"))
    await bench.begin()
    await bench.until(1500)
    record = Record("standby during the lock test after a wake")
    record.check("locked before standby", bench.column("locked")[-1])
    stored = bench.column("preset")[-1]
    bench.dut.standby.value = 1
    await bench.cycles(100)
    bench.dut.standby.value = 0
    await bench.cycles(WAKE + 40)

    enter = bench.now_cycle()
    record.check(f"comparator at taps {show(set(bench.column('preset')[enter - 30:enter]))} at the second standby",
                 set(bench.column("preset")[enter - 30:enter]) == {0, 15} and not any(bench.column("locked")[enter - 30:]))
    bench.dut.standby.value = 1
    await bench.cycles(100)
    held = set(bench.column("preset")[enter + 4:])
    record.check(f"tap {show(held)} held in standby, the stored tap {stored}", held == {stored})
    leave = bench.now_cycle()
    bench.dut.standby.value = 0
    await bench.cycles(400)
    after = bench.column("locked")[leave:]
    record.check("locked after the wake, without a search",
                 after[-1] and len(rises(after)) == 1 and not any(bench.column("searching")[leave:]))
    if rises(after):
        record.check(f"relock {rises(after)[0]} cycles from the fall of standby, {WAKE + SETTLE + LOCK_CYCLES} by the "
                     f"sequence", rises(after)[0] == WAKE + SETTLE + LOCK_CYCLES)
    record.save()
