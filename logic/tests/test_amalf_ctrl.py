"""cocotb tests of logic/amalf_ctrl.sv (AMALF trim controller) on Icarus Verilog.

Each EA under trim is modelled as a comparator on its trim code:

    cmp_k = vos_k + (code_k - 15.5) * LSB_MV > 0        (LSB_MV = 0.5 mV)

seen only `delay` clock cycles after its code (or cal_k) last changed, the EA's slow
decision. Before that the output is a random bit ("transport") or the wrong answer
("far_rail": the output still sits on the rail of the previous decision). While
cal_k is low the read-back output is a random bit, which the controller must ignore.
Inputs are driven at falling clock edges; the controller samples on rising edges.
Every test runs a monitor of the phase rules: cal1 and cal2 never high together,
never high while smp is low, smp = az | trim_busy at every change, and reg_dis_q
changes only while smp is high. test_reset_no_unknown fails on any X or Z at an output
from the reset on. logic/ctrl_sim runs the module on the RTL and on the flow's
synthesised netlist (VIEW=netlist, the kit's cell models); parameters read through VPI
fall back to the defaults there, which the netlist is synthesised with.
"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer

LSB_MV = 0.5
NCODES = 32
PERIOD_PS = 30517578  # 32.768 kHz
PERIOD_US = PERIOD_PS * 1e-6


def param(dut, name, default):
    """Read a module parameter through VPI, the default if the simulator hides it."""
    try:
        return int(getattr(dut, name).value)
    except (AttributeError, ValueError, TypeError):
        return default


def decide(vos_mv, code):
    """Comparator reading of EA k at this code: 1 means the code is too high."""
    return int(vos_mv + (code - 15.5) * LSB_MV > 0)


def ideal_code(vos_mv):
    """The code that minimises the follower's error |vos + (code - 15.5) * LSB|."""
    return min(range(NCODES), key=lambda c: abs(vos_mv + (c - 15.5) * LSB_MV))


def sar_code(vos_mv):
    """What a 5-bit SAR with a perfect comparator ends on, MSB first."""
    code = 0
    for b in range(4, -1, -1):
        trial = code | (1 << b)
        if not decide(vos_mv, trial):
            code = trial
    return code


class Ea:
    """EA k read as a comparator through amalf_lsdn, with a decision delay in cycles."""

    def __init__(self, dut, k, vos_mv, delay, mode, seed):
        self.dut = dut
        self.vos = vos_mv
        self.delay = delay
        self.mode = mode
        self.rng = random.Random(seed)
        self.code = getattr(dut, f"d{k}")
        self.cal = getattr(dut, f"cal{k}")
        self.out = getattr(dut, f"cmp{k}")
        self.task = None

    async def run(self):
        hist = []  # (code, cal) after each rising edge
        while True:
            await RisingEdge(self.dut.clk)
            await Timer(1, unit="ns")  # after the controller's update at this edge
            code, cal = int(self.code.value), int(self.cal.value)
            hist.append((code, cal))
            hist = hist[-(self.delay + 1):]
            settled = len(hist) == self.delay + 1 and all(c for _, c in hist)
            if not cal:
                v = self.rng.getrandbits(1)
            elif self.mode == "transport":
                # decision on the code of `delay` edges ago, once cal has been high that long
                v = decide(self.vos, hist[0][0]) if settled else self.rng.getrandbits(1)
            else:  # far_rail: wrong until the code has stood `delay` edges
                steady = settled and all(c == code for c, _ in hist)
                v = decide(self.vos, code) if steady else 1 - decide(self.vos, code)
            self.out.value = v


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.cpb = param(dut, "CYCLES_PER_BIT", 16)
        self.settle = param(dut, "SETTLE_CYCLES", 40)
        self.clock = Clock(dut.clk, PERIOD_PS, unit="ps")
        self.violations = []
        self.eas = []

    async def reset(self, az=0, reg_dis=0):
        d = self.dut
        d.rst_n.value = 0
        d.az.value = az
        d.reg_dis.value = reg_dis
        d.trim_start.value = 0
        d.code_load.value = 0
        d.code_in.value = 0
        d.cmp1.value = 0
        d.cmp2.value = 0
        self.clock.start(start_high=False)
        await ClockCycles(d.clk, 3)
        await FallingEdge(d.clk)
        d.rst_n.value = 1
        cocotb.start_soon(self.monitor())

    def eas_on(self, vos1, vos2, delay=None, mode="transport", seed=1):
        delay = self.cpb - 4 if delay is None else delay
        for ea in self.eas:
            ea.task.cancel()
        self.eas = [Ea(self.dut, 1, vos1, delay, mode, seed), Ea(self.dut, 2, vos2, delay, mode, seed + 1)]
        for ea in self.eas:
            ea.task = cocotb.start_soon(ea.run())

    async def monitor(self):
        d = self.dut
        sigs = [d.smp, d.cal1, d.cal2, d.reg_dis_q, d.az, d.trim_busy, d.rst_n]
        await ReadOnly()
        prev_rdq = int(d.reg_dis_q.value)
        while True:
            await First(*[s.value_change for s in sigs])
            await ReadOnly()
            t = get_sim_time("us")
            vals = [s.value for s in sigs]
            if not all(v.is_resolvable for v in vals):
                self.violations.append(f"{t:.1f} us: unresolved {[str(v) for v in vals]}")
                continue
            smp, c1, c2, rdq, az, busy, rst_n = (int(v) for v in vals)
            if not rst_n:  # the asynchronous reset clears everything at once
                prev_rdq = rdq
                continue
            if c1 and c2:
                self.violations.append(f"{t:.1f} us: cal1 and cal2 both high")
            if (c1 or c2) and not smp:
                self.violations.append(f"{t:.1f} us: cal high while smp low")
            if smp != (az | busy):
                self.violations.append(f"{t:.1f} us: smp {smp} != az {az} | busy {busy}")
            if rdq != prev_rdq and not smp:
                self.violations.append(f"{t:.1f} us: reg_dis_q changed while smp low")
            prev_rdq = rdq

    def check_monitor(self):
        assert not self.violations, "phase rule violations: " + "; ".join(self.violations[:5])

    async def pulse(self, name, cycles=1):
        await FallingEdge(self.dut.clk)
        getattr(self.dut, name).value = 1
        await ClockCycles(self.dut.clk, cycles, FallingEdge)
        getattr(self.dut, name).value = 0

    async def trim(self, limit=None):
        """Start a trim and wait for trim_done; returns (d1, d2, cycles from the start pulse)."""
        limit = limit or 10 * (self.cpb + 1) + self.settle + 20
        await self.pulse("trim_start")
        for n in range(limit):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if int(self.dut.trim_done.value):
                return int(self.dut.d1.value), int(self.dut.d2.value), n + 1
        raise AssertionError(f"trim_done not seen within {limit} cycles")


def check_code(vos, got, ea):
    want = ideal_code(vos)
    msg = f"EA{ea}: vos {vos:+.2f} mV, got {got}, ideal {want}, perfect SAR {sar_code(vos)}"
    assert abs(got - want) <= 1, msg
    if vos > 7.75:
        assert got == 0, msg
    if vos < -7.75:
        assert got == NCODES - 1, msg
    assert got == sar_code(vos), msg


OFFSETS = [(0.0, 0.0), (0.3, -0.3), (2.2, -3.3), (-1.1, 4.9), (5.6, -6.9), (7.6, -7.6),
           (-7.6, 7.6), (7.9, -7.9), (9.0, -9.0), (-12.0, 20.0)]


@cocotb.test()
async def test_reset_state(dut):
    """Reset values: mid-scale codes, cal, busy and done low, reg_dis_q high (wells at VDD); async
    reset mid-trim."""
    tb = Bench(dut)
    for s in ("rst_n", "az", "reg_dis", "trim_start", "code_load", "code_in", "cmp1", "cmp2", "clk"):
        getattr(dut, s).value = 0
    await Timer(1, unit="us")  # no clock yet: the reset must act alone
    assert int(dut.d1.value) == 16 and int(dut.d2.value) == 16
    assert int(dut.code_out.value) == (16 << 5) | 16
    for s in ("cal1", "cal2", "trim_busy", "trim_done", "smp"):
        assert int(getattr(dut, s).value) == 0, s
    assert int(dut.reg_dis_q.value) == 1
    await tb.reset(reg_dis=1)
    tb.eas_on(3.0, -3.0)
    await tb.pulse("trim_start")
    await ClockCycles(dut.clk, 3 * (tb.cpb + 1))
    await FallingEdge(dut.clk)
    assert int(dut.cal1.value) == 1
    await Timer(7, unit="us")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert int(dut.d1.value) == 16 and int(dut.d2.value) == 16
    for s in ("cal1", "cal2", "trim_busy", "trim_done", "smp"):
        assert int(getattr(dut, s).value) == 0, s
    assert int(dut.reg_dis_q.value) == 1
    tb.check_monitor()


OUTPUTS = ("smp", "reg_dis_q", "cal1", "cal2", "d1", "d2", "trim_done", "code_out")


def unknown_outputs(dut):
    """Outputs that hold an X or a Z in any bit."""
    return [f"{n}={getattr(dut, n).value}" for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]


@cocotb.test()
async def test_reset_no_unknown(dut):
    """No output is X or Z from the reset on: with the reset held and no clock, through its release,
    idle, a whole trim, a code load and a hold with the clock stopped. Every output is read after
    each of its changes and at every clock edge."""
    tb = Bench(dut)
    seen = []
    for s in ("az", "reg_dis", "trim_start", "code_load", "code_in", "cmp1", "cmp2", "clk"):
        getattr(dut, s).value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="us")  # the asynchronous reset alone, no clock edge yet
    await ReadOnly()
    if unknown_outputs(dut):
        seen.append(f"reset without clock: {unknown_outputs(dut)}")

    async def watch():
        sigs = [getattr(dut, n) for n in OUTPUTS] + [dut.clk]
        while True:
            await First(*[s.value_change for s in sigs])
            await ReadOnly()
            bad = unknown_outputs(dut)
            if bad:
                seen.append(f"{get_sim_time('us'):.1f} us: {bad}")

    cocotb.start_soon(watch())  # runs to the test's end (a task cancelled inside First() fails)
    await Timer(1, unit="ns")
    await tb.reset(az=1)  # three clock cycles in reset, released at a falling edge
    await ClockCycles(dut.clk, 10)
    tb.eas_on(2.2, -3.3)
    d1, d2, _ = await tb.trim()
    await FallingEdge(dut.clk)
    dut.code_in.value = (7 << 5) | 25
    await tb.pulse("code_load")
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.az.value = 0  # hold: the clock stops
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    tb.clock.stop()
    await Timer(100, unit="us")
    assert not seen, f"{len(seen)} unknown outputs after reset: " + "; ".join(seen[:5])
    assert (int(dut.d1.value), int(dut.d2.value)) == (25, 7)
    tb.check_monitor()


@cocotb.test()
@cocotb.parametrize(vos=OFFSETS)
async def test_trim_offsets(dut, vos):
    """Trim ends within one code of the ideal code; beyond +/-7.75 mV at 0 or 31."""
    tb = Bench(dut)
    await tb.reset()
    tb.eas_on(*vos)
    d1, d2, _ = await tb.trim()
    check_code(vos[0], d1, 1)
    check_code(vos[1], d2, 2)
    assert int(dut.code_out.value) == (d2 << 5) | d1
    await ClockCycles(dut.clk, 10)  # codes stay after the trim
    assert (int(dut.d1.value), int(dut.d2.value)) == (d1, d2)
    tb.check_monitor()


@cocotb.test()
async def test_trim_random_offsets(dut):
    """Twelve seeded random offset pairs in +/-10 mV, trimmed back to back."""
    tb = Bench(dut)
    await tb.reset()
    rng = random.Random(20240)
    bad = []
    for i in range(12):
        vos = (rng.uniform(-10, 10), rng.uniform(-10, 10))
        tb.eas_on(*vos, seed=100 + 2 * i)
        d1, d2, _ = await tb.trim()
        for k, (v, got) in enumerate(zip(vos, (d1, d2)), 1):
            try:
                check_code(v, got, k)
            except AssertionError as e:
                bad.append(str(e))
    assert not bad, "; ".join(bad)
    tb.check_monitor()


@cocotb.test()
async def test_wait_count_slow_ea(dut):
    """An EA whose output turns only CYCLES_PER_BIT-1 cycles after a code change (and sits on
    the wrong rail until then) still gives the right codes."""
    tb = Bench(dut)
    await tb.reset()
    for i, vos in enumerate([(2.2, -3.3), (-6.4, 0.9), (0.3, 7.1)]):
        tb.eas_on(*vos, delay=tb.cpb - 1, mode="far_rail", seed=10 + 2 * i)
        d1, d2, _ = await tb.trim()
        check_code(vos[0], d1, 1)
        check_code(vos[1], d2, 2)
    tb.check_monitor()


@cocotb.test()
async def test_wait_count_control(dut):
    """Control of the test above: an EA one cycle slower than the wait (its output turns only
    CYCLES_PER_BIT cycles after a code change) must give wrong codes, so a controller that
    sampled one cycle early would fail test_wait_count_slow_ea."""
    tb = Bench(dut)
    await tb.reset()
    for i, vos in enumerate([(2.2, -3.3), (-6.4, 0.9), (0.3, 7.1)]):
        tb.eas_on(*vos, delay=tb.cpb, mode="far_rail", seed=20 + 2 * i)
        d1, d2, _ = await tb.trim()
        assert d1 != sar_code(vos[0]) and d2 != sar_code(vos[1]), \
            f"vos {vos}: codes {d1}, {d2} right although the EA decided after the sample"
    tb.check_monitor()


@cocotb.test()
async def test_trim_timeline(dut):
    """Sequence in clock cycles: busy, cal1 one cycle later, a bit every CYCLES_PER_BIT+1,
    one cycle with no cal, cal2, then SETTLE_CYCLES of busy after cal2 falls."""
    tb = Bench(dut)
    await tb.reset()
    tb.eas_on(1.3, -2.7)
    events = []

    async def watch(sig, name):
        while True:
            await sig.value_change
            await ReadOnly()
            events.append((get_sim_time("ps"), name, int(sig.value)))

    watchers = [cocotb.start_soon(watch(getattr(dut, n), n)) for n in ("trim_busy", "cal1", "cal2", "d1", "d2")]
    await tb.trim()
    await Timer(1, unit="us")  # let the watchers record the last edge
    for w in watchers:
        w.cancel()

    def when(name, val, nth=0):
        return [t for t, n, v in events if n == name and (val is None or v == val)][nth]

    def cyc(t0, t1):
        return round((t1 - t0) / PERIOD_PS)

    t_busy = when("trim_busy", 1)
    assert cyc(t_busy, when("cal1", 1)) == 1
    d1_times = sorted({t for t, n, _ in events if n == "d1"})
    steps = [cyc(a, b) for a, b in zip(d1_times, d1_times[1:])]
    assert all(s == tb.cpb + 1 for s in steps), f"d1 bit steps {steps} cycles"
    assert cyc(when("cal1", 1), when("cal1", 0)) == 5 * (tb.cpb + 1)
    assert cyc(when("cal1", 0), when("cal2", 1)) == 1
    assert cyc(when("cal2", 1), when("cal2", 0)) == 5 * (tb.cpb + 1) + 1
    assert cyc(when("cal2", 0), when("trim_busy", 0)) == tb.settle
    assert tb.settle * PERIOD_US >= 1000.0
    tb.check_monitor()


@cocotb.test()
async def test_smp_gating(dut):
    """smp = az | busy without a clock; smp high through the trim with az low (and with az
    toggling), and at least 1 ms after cal2 falls."""
    tb = Bench(dut)
    await tb.reset(az=0)
    # combinational: no clock edge needed
    tb.clock.stop()
    for v in (1, 0, 1, 0):
        dut.az.value = v
        await Timer(1, unit="ns")
        assert int(dut.smp.value) == v
    tb.clock.start(start_high=False)
    tb.eas_on(-2.0, 4.0)

    times = {}

    async def note(sig, val, key):
        while True:
            await sig.value_change
            await ReadOnly()
            if int(sig.value) == val:
                times[key] = get_sim_time("us")
                return

    for trial, toggle in enumerate((False, True)):
        times.clear()
        cocotb.start_soon(note(dut.cal2, 0, "cal2_fall"))
        cocotb.start_soon(note(dut.smp, 0, "smp_fall"))
        low_seen = []

        async def az_noise():
            rng = random.Random(7)
            while True:
                await FallingEdge(dut.clk)
                if toggle:
                    dut.az.value = rng.getrandbits(1)

        async def watch_smp():
            while True:
                await FallingEdge(dut.clk)
                await ReadOnly()
                if int(dut.trim_busy.value) and not int(dut.smp.value):
                    low_seen.append(get_sim_time("us"))

        noise = cocotb.start_soon(az_noise())
        w = cocotb.start_soon(watch_smp())
        await tb.pulse("trim_start")
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert int(dut.smp.value) == 1, "smp not high one edge after trim_start"
        while not int(dut.trim_done.value):
            await RisingEdge(dut.clk)
            await ReadOnly()
        noise.cancel()
        w.cancel()
        await FallingEdge(dut.clk)
        dut.az.value = 0
        await ClockCycles(dut.clk, 3)
        assert not low_seen, f"smp low during the trim at {low_seen[:3]} us"
        if not toggle:
            assert "smp_fall" in times and "cal2_fall" in times
            hold_off = times["smp_fall"] - times["cal2_fall"]
            assert hold_off >= 1000.0, f"smp fell {hold_off:.0f} us after cal2"
            assert int(dut.smp.value) == 0
    tb.check_monitor()


@cocotb.test()
async def test_code_load_in_sample(dut):
    """code_load with az high loads {d2, d1} = code_in at the next edge; a held code_load
    does not load again."""
    tb = Bench(dut)
    await tb.reset(az=1)
    code = (0b01011 << 5) | 0b10110
    await FallingEdge(dut.clk)
    dut.code_in.value = code
    dut.code_load.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.d1.value) == code & 31 and int(dut.d2.value) == code >> 5
    assert int(dut.code_out.value) == code
    await FallingEdge(dut.clk)
    dut.code_in.value = 0b1111100000  # code_load still high: no new load
    await ClockCycles(dut.clk, 5)
    assert int(dut.code_out.value) == code
    dut.code_load.value = 0
    tb.check_monitor()


@cocotb.test()
async def test_code_load_deferred_in_hold(dut):
    """code_load in hold (az low) waits, also across a stopped clock, and lands at the first
    edge of the next sample phase."""
    tb = Bench(dut)
    await tb.reset(az=0)
    code = (3 << 5) | 29
    await FallingEdge(dut.clk)
    dut.code_in.value = code
    dut.code_load.value = 1
    await FallingEdge(dut.clk)
    dut.code_load.value = 0
    dut.code_in.value = 0  # the requested code was taken with the request
    await ClockCycles(dut.clk, 20)
    assert int(dut.code_out.value) == (16 << 5) | 16, "code changed in hold"
    await FallingEdge(dut.clk)
    tb.clock.stop()  # the system stops the clock in hold
    await Timer(2, unit="ms")
    assert int(dut.code_out.value) == (16 << 5) | 16
    dut.az.value = 1  # next sample phase
    await Timer(5, unit="us")
    assert int(dut.code_out.value) == (16 << 5) | 16, "code changed without a clock edge"
    tb.clock.start(start_high=False)
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.code_out.value) == code, "deferred load not applied at the first sample edge"
    tb.check_monitor()


@cocotb.test()
async def test_code_load_and_trim(dut):
    """A load during a trim waits for the trim's end and a sample phase; a trim_start cancels
    a load still pending from hold."""
    tb = Bench(dut)
    await tb.reset(az=0)
    tb.eas_on(1.7, -2.4)
    want = (sar_code(1.7), sar_code(-2.4))
    # load in hold, then a trim: the trim wins
    await FallingEdge(dut.clk)
    dut.code_in.value = (5 << 5) | 6
    await tb.pulse("code_load")
    d1, d2, _ = await tb.trim()
    assert (d1, d2) == want
    await FallingEdge(dut.clk)
    dut.az.value = 1
    await ClockCycles(dut.clk, 3)
    assert (int(dut.d1.value), int(dut.d2.value)) == want, "cancelled load was applied"
    # load during a trim, az low: kept until the trim ends and az comes back
    await FallingEdge(dut.clk)
    dut.az.value = 0
    await tb.pulse("trim_start")
    await ClockCycles(dut.clk, 2 * (tb.cpb + 1))
    code = (27 << 5) | 4
    await FallingEdge(dut.clk)
    dut.code_in.value = code
    await tb.pulse("code_load")
    while not int(dut.trim_done.value):
        await RisingEdge(dut.clk)
        await ReadOnly()
    assert (int(dut.d1.value), int(dut.d2.value)) == want, "load disturbed the trim"
    await ClockCycles(dut.clk, 5)
    assert (int(dut.d1.value), int(dut.d2.value)) == want, "load applied in hold"
    await FallingEdge(dut.clk)
    dut.az.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.code_out.value) == code
    tb.check_monitor()


@cocotb.test()
async def test_reg_dis(dut):
    """reg_dis_q follows reg_dis only while smp is high; forced high from the edge at which cal1
    falls through EA2's trim and the first half of the tail, then back to reg_dis while busy is
    still high; not forced during EA1's SAR."""
    tb = Bench(dut)
    await tb.reset(az=1, reg_dis=0)
    await ClockCycles(dut.clk, tb.settle // 2 + 2)  # the force after the reset has ended
    await ReadOnly()
    assert int(dut.reg_dis_q.value) == 0
    await FallingEdge(dut.clk)
    dut.reg_dis.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.reg_dis_q.value) == 1
    await FallingEdge(dut.clk)
    dut.az.value = 0
    for v in (0, 1, 0):
        await FallingEdge(dut.clk)
        dut.reg_dis.value = v
        await ClockCycles(dut.clk, 4)
        assert int(dut.reg_dis_q.value) == 1, "reg_dis_q moved in hold"
    await FallingEdge(dut.clk)
    dut.az.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.reg_dis_q.value) == 0
    # the tail, with reg_dis low and az low
    await FallingEdge(dut.clk)
    dut.az.value = 0
    tb.eas_on(0.8, -0.8)
    await tb.pulse("trim_start")
    trace = []
    while not int(dut.trim_done.value):
        await RisingEdge(dut.clk)
        await ReadOnly()
        trace.append((int(dut.cal2.value), int(dut.trim_busy.value), int(dut.reg_dis_q.value),
                      int(dut.cal1.value)))
    i_c1 = max(i for i, t in enumerate(trace) if t[3]) + 1  # first edge with cal1 low
    assert all(t[2] == 0 for t in trace[:i_c1] if t[3]), "reg_dis_q forced during EA1's SAR"
    i_fall = max(i for i, t in enumerate(trace) if t[0]) + 1  # first edge with cal2 low
    assert all(t[2] == 1 for t in trace[i_c1:i_fall]), "wells not forced from cal1's fall to cal2's"
    assert trace[i_fall - 1][2] == 1, "wells not forced before cal2 falls"
    forced = [t[2] for t in trace[i_fall:] if t[1]]
    half = tb.settle // 2
    assert all(forced[:half]), f"reg_dis_q low in the first half of the tail: {forced}"
    assert not any(forced[half:]), f"reg_dis_q not back to reg_dis in the second half: {forced}"
    tb.check_monitor()


@cocotb.test()
async def test_reset_in_sar2_keeps_wells(dut):
    """A reset during EA2's trim with az low: smp falls and a hold starts with EA2 possibly at a
    rail, so reg_dis_q (both wells at VDD) must stay high through that hold and through the first
    half-tail of the next sample phase, then follow reg_dis before that sample phase ends."""
    tb = Bench(dut)
    await tb.reset(az=0, reg_dis=0)
    await ClockCycles(dut.clk, 2)
    tb.eas_on(1.3, -2.1)
    await tb.pulse("trim_start")
    while not int(dut.cal2.value):
        await RisingEdge(dut.clk)
        await ReadOnly()
    await ClockCycles(dut.clk, 2 * (tb.cpb + 1))
    await FallingEdge(dut.clk)
    await Timer(3, unit="us")
    dut.rst_n.value = 0
    await Timer(1, unit="us")
    assert int(dut.reg_dis_q.value) == 1 and int(dut.smp.value) == 0
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    for _ in range(30):  # the hold after the reset
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert int(dut.smp.value) == 0 and int(dut.reg_dis_q.value) == 1, "wells released in hold"
    await FallingEdge(dut.clk)
    dut.az.value = 1  # the next sample phase, 40 cycles
    forced = []
    for _ in range(40):
        await RisingEdge(dut.clk)
        await ReadOnly()
        forced.append(int(dut.reg_dis_q.value))
    half = tb.settle // 2
    assert all(forced[:half]), f"wells released early in the sample phase: {forced}"
    assert not any(forced[half + 2:]), f"wells still forced late in the sample phase: {forced}"
    await FallingEdge(dut.clk)
    dut.az.value = 0
    tb.check_monitor()


@cocotb.test()
async def test_trim_done_and_start(dut):
    """trim_done rises as busy falls and stays; trim_start held high trims once; a trim_start
    during a trim is ignored (neither restarts nor queues a trim); the next one clears done."""
    tb = Bench(dut)
    await tb.reset()
    tb.eas_on(-3.1, 2.6)
    total = 3 + 10 * (tb.cpb + 1) + tb.settle  # cycles of trim_busy

    async def busy_cycles():
        """Cycles from busy's rise to its fall; checks trim_done at each edge."""
        while not int(dut.trim_busy.value):
            await RisingEdge(dut.clk)
            await ReadOnly()
        assert int(dut.trim_done.value) == 0, "trim_done high with busy"
        n = 0
        while int(dut.trim_busy.value):
            await RisingEdge(dut.clk)
            await ReadOnly()
            n += 1
            assert n <= 2 * total, "trim never ends"
        assert int(dut.trim_done.value) == 1, "trim_done not high as busy falls"
        return n

    assert int(dut.trim_done.value) == 0
    await FallingEdge(dut.clk)
    dut.trim_start.value = 1  # held high
    n = await busy_cycles()
    assert n == total, f"trim took {n} cycles, expected {total}"
    await ClockCycles(dut.clk, total + 20)
    await ReadOnly()
    assert int(dut.trim_done.value) == 1 and int(dut.trim_busy.value) == 0, "held trim_start retriggered"
    await FallingEdge(dut.clk)
    dut.trim_start.value = 0

    async def extra_start():
        await ClockCycles(dut.clk, 50)
        await tb.pulse("trim_start")

    await FallingEdge(dut.clk)
    dut.trim_start.value = 1
    cocotb.start_soon(extra_start())
    await FallingEdge(dut.clk)
    dut.trim_start.value = 0
    n = await busy_cycles()
    assert n == total, f"a trim_start during the trim changed its length to {n} cycles"
    await ClockCycles(dut.clk, total + 20)
    await ReadOnly()
    assert int(dut.trim_busy.value) == 0 and int(dut.trim_done.value) == 1, \
        "a trim_start during the trim was queued"
    tb.check_monitor()
