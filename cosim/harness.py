# ------------------------------------------------------------------------------------------------
# harness.py
# Loop logic closed around the plant in cocotb
# ------------------------------------------------------------------------------------------------
import heapq
import math
from collections import deque

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from cosim.register_map import (  # noqa: F401
    BAND, BUSY_BIT, CLEAR_LOST, CONTROL, DITHER, ENABLE, FAILED_BIT, FEEDFORWARD_OFF, FINE, GAIN,
    HOLD, LOCKED_BIT, LOST_BIT, MANUAL, MISSED_BIT, RELOCK, SELFTEST, SELFTEST_LONG, SELFTEST_START,
    START, STATE_SHIFT, STATUS, WORD_HIGH, WORD_LOW)
from model.plant import DITHER_TRIM_RESET
from model.tdc_decode import decode, fine_code

# ================================================================================================
# Timing of the plant's ports
# ================================================================================================

REFERENCE_PS    = 2500
SAMPLE_DELAY_PS = 50      # reference edge to the TDC outputs
DIVIDER_HIGH    = 2       # DCO periods that div_clk stays high
RESET_CYCLES    = 4
SYNC_EDGES      = 2       # reference edges that the logic's reset synchroniser takes

WORD_ONE = 1 << 24

# Event order within one picosecond
REF_RISE, DIV_RISE, DIV_FALL, TDC_OUTPUT, REF_FALL = range(5)


def word_code(ratio):
    """Frequency word of 4 integer and 24 fractional bits."""
    code = round(ratio * WORD_ONE)
    if not 0 <= code < 16 * WORD_ONE:
        raise ValueError(f"ratio {ratio} outside the word")
    return code


def word_writes(ratio):
    """Register writes that apply a word; word_high goes last because it applies the word."""
    code = word_code(ratio)
    return [(WORD_LOW, code & 0xFFFF), (WORD_HIGH, code >> 16)]


def signed16(value):
    return value - (1 << 16) if value & 0x8000 else value


class HarnessError(RuntimeError):
    """The RTL or the plant did something that the harness cannot follow."""


# ================================================================================================
# Closed loop
# ================================================================================================

class ClosedLoop:
    """Drives adpll_logic from the plant, one reference cycle at a time.

    A case is a generator that receives this object. It yields a number of reference cycles to
    wait, or (predicate, limit, text) to wait until predicate(loop) holds, and the run raises
    HarnessError with text when limit cycles pass first. Register writes and plant actions that
    it makes take effect from the next falling edge of ref_clk.
    """

    def __init__(self, dut, plant, word, divider_fault=None, divider_delay_ps=0.0):
        self.dut = dut
        self.plant = plant
        self.word = word
        self.divider_fault = divider_fault
        self.divider_delay_ps = divider_delay_ps
        self.plant_scale = 1e-12
        self.origin = get_sim_time("ps")
        self.queue = []
        self.sequence = 0
        self.cancelled = set()
        self.writes = deque()
        self.address = STATUS
        self.read_only = False

        self.cycle = -1
        self.band = None
        self.fine = None
        self.dither = 0
        self.dither_trim = DITHER_TRIM_RESET
        self.restart = 1
        self.calibrate = 0
        self.status = 0
        self.tracking = 0
        self.divider_event = None
        self.divider_phase = math.nan
        self.reference_phase = math.nan
        self.reads = {}
        self.record = {name: [] for name in (
            "time_ps", "phase", "error_periods", "valid", "tracking", "locked", "lost", "failed",
            "state", "band", "fine", "e", "word", "dither", "code", "window", "half",
            "d", "d_model")}
        self.decode_inputs = None

    # --------------------------------------------------------------------------------------------
    # Case-side helpers
    # --------------------------------------------------------------------------------------------

    def plant_time(self, time_ps):
        return (time_ps - self.origin) * self.plant_scale

    def now_ps(self):
        return get_sim_time("ps")

    def write(self, address, data):
        self.writes.append((address, data & 0xFFFF))

    def read(self, address):
        """Queue a read; its value lands in loop.reads[address] at the following rising edge."""
        self.writes.append((None, address))

    def write_word(self, ratio):
        self.word = ratio
        for address, data in word_writes(ratio):
            self.write(address, data)

    def bit(self, number):
        return (self.status >> number) & 1

    @property
    def locked(self):
        return self.bit(LOCKED_BIT)

    @property
    def lost(self):
        return self.bit(LOST_BIT)

    @property
    def failed(self):
        return self.bit(FAILED_BIT)

    @property
    def busy(self):
        return self.bit(BUSY_BIT)

    @property
    def state(self):
        return (self.status >> STATE_SHIFT) & 0xF

    # --------------------------------------------------------------------------------------------
    # Scheduler
    # --------------------------------------------------------------------------------------------

    def push(self, time_ps, kind, data=None):
        self.sequence += 1
        heapq.heappush(self.queue, (int(round(time_ps)), kind, self.sequence, data))
        return self.sequence

    async def run(self, case, cycles_limit):
        """Run the case to its end; return the number of reference cycles run."""
        start = self.now_ps()
        self.push(start + REFERENCE_PS - start % REFERENCE_PS, REF_RISE)
        waiting = self._advance(case, None)
        while waiting is not StopIteration:
            time_ps, kind, sequence, data = heapq.heappop(self.queue)
            if sequence in self.cancelled:
                self.cancelled.discard(sequence)
                continue
            now = self.now_ps()
            if time_ps > now:
                await Timer(time_ps - now, "ps")
            elif self.read_only:
                await Timer(1, "ps")
            self.read_only = False

            if kind == REF_RISE:
                await self._reference_rise()
                if self.cycle >= cycles_limit:
                    raise HarnessError(f"case ran past {cycles_limit} reference cycles")
                waiting = self._advance(case, waiting)
            elif kind == REF_FALL:
                self._reference_fall()
            elif kind == TDC_OUTPUT:
                samples, count, copy = data
                self.dut.s.value = samples
                self.dut.cr.value = count
                self.dut.ch.value = copy
            elif kind == DIV_RISE:
                await self._divider_rise(data)
            elif kind == DIV_FALL:
                self.dut.div_clk.value = 0
        return self.cycle + 1

    def _advance(self, case, waiting):
        """Resume the case when what it waits for has come."""
        if waiting is not None:
            kind, value, deadline, text = waiting
            if kind == "cycles" and self.cycle < deadline:
                return waiting
            if kind == "until" and not value(self):
                if self.cycle >= deadline:
                    raise HarnessError(f"{text} by cycle {deadline}")
                return waiting
        try:
            request = next(case)
        except StopIteration:
            return StopIteration
        if isinstance(request, tuple):
            predicate, limit, text = (request + ("condition not met",))[:3]
            return ("until", predicate, self.cycle + limit, text)
        return ("cycles", None, self.cycle + int(request), "")

    # --------------------------------------------------------------------------------------------
    # Reference edges
    # --------------------------------------------------------------------------------------------

    async def _reference_rise(self):
        now = self.now_ps()
        self.dut.ref_clk.value = 1
        self.cycle += 1

        await ReadOnly()
        self.read_only = True
        dut = self.dut
        fine = int(dut.fine.value).bit_count()
        band = int(dut.band.value)
        restart = int(dut.restart.value)
        calibrate = int(dut.calibrate.value)
        self.tracking = int(dut.tracking.value)
        rdata = int(dut.reg_rdata.value)
        self._read_word()
        if self.address == STATUS:
            self.status = rdata
        else:
            self.reads[self.address] = rdata

        # The dither delay sits ahead of the reference buffer. It moves the samplers and the
        # logic's own clock alike. Its code is the one held before this edge, and the true error
        # stays at the undelayed edge.
        dither = 0.0
        applied = self.dither
        if applied:
            dither = self.plant.params.dither_delay_s(
                applied, self.dither_trim, self.plant.frequency(self.plant_time(now)))
        self._read_dither()

        # Codes launched by this edge reach the DCO after the code path, before the sample.
        if (band, fine) != (self.band, self.fine):
            self.band, self.fine = band, fine
            self.plant.set_codes(self.plant_time(now) + dither + self.plant.params.code_delay_s,
                                 band, fine)
            self._retime_divider()

        # The samplers decide a fixed aperture after ref_clk, which is the effective reference
        # edge. The true phase error is taken there so that a constant delay that no loop can
        # remove does not count against lock.
        moment = self.plant_time(now)
        sample = self.plant.reference_sample(moment + dither)
        self.push(now + SAMPLE_DELAY_PS, TDC_OUTPUT, sample)
        self.reference_phase = self.plant.phase(moment + self.plant.params.aperture_s)
        self.push(now + REFERENCE_PS // 2, REF_FALL)
        self.push(now + REFERENCE_PS, REF_RISE)

        # The divider domain and the modulus read calibrate without a synchroniser, so it may
        # change only at an edge where restart holds the divider on both sides.
        if calibrate != self.calibrate and not (restart and self.restart):
            raise HarnessError(f"calibrate changed with restart low at cycle {self.cycle}")
        self.calibrate = calibrate

        if restart != self.restart:
            self.restart = restart
            if restart:
                self._stop_divider()
            else:
                self.plant.restart(moment)
                self._schedule_edge(*self.plant.next_divider_edge(self._modulus()))

        record = self.record
        record["time_ps"].append(now - self.origin)
        record["phase"].append(self.reference_phase)
        record["error_periods"].append(math.nan)
        record["valid"].append(False)
        record["tracking"].append(self.tracking)
        record["locked"].append(self.locked)
        record["lost"].append(self.lost)
        record["failed"].append(self.failed)
        record["state"].append(self.state)
        record["band"].append(band)
        record["fine"].append(fine)
        record["e"].append(signed16(int(dut.e_dbg.value)))
        record["word"].append(self.word)
        record["dither"].append(applied)

        # Fine code of this edge's samples, and whether the learning window counts it
        record["code"].append(fine_code(sample[0])[0])
        record["window"].append(int(dut.widths.window.value))
        record["half"].append(int(dut.widths.half.value))
        record["d"].append(math.nan)
        record["d_model"].append(math.nan)

    def _read_word(self):
        """D that the last falling edge registered, beside the model's decode of its inputs."""
        if self.decode_inputs is None:
            return
        word, _valid = decode(*self.decode_inputs)
        self.record["d"][-1] = self.dut.decode.d.value.to_signed()
        self.record["d_model"][-1] = round(16 * word)
        self.decode_inputs = None

    def _read_dither(self):
        """Dither code and trim that the logic drives for the coming edge."""
        self.dither = int(self.dut.dither.value)
        self.dither_trim = int(self.dut.dither_trim.value)

    def set_vdd(self, vdd):
        """Supply of the DCO from the coming falling edge of ref_clk."""
        self.plant.set_vdd(self.plant_time(self.now_ps() + REFERENCE_PS // 2), vdd)
        self._retime_divider()

    def phase_hit(self, periods, span_ps=100):
        """Advance the DCO phase by periods within span_ps, from the coming falling edge.

        The plant has no phase input. A supply pulse of exactly the right height stands in.
        """
        start = self.plant_time(self.now_ps() + REFERENCE_PS // 2)
        params = self.plant.params
        vdd = self.plant.vdd
        frequency = 1 / params.period(self.band, self.fine, vdd)
        scale = 1 + params.supply_sensitivity * (vdd - params.vdd_nominal)
        boosted = scale * (1 + periods / (frequency * span_ps * 1e-12))
        self.plant.set_vdd(start, params.vdd_nominal + (boosted - 1) / params.supply_sensitivity)
        self.plant.set_vdd(start + span_ps * 1e-12, vdd)
        self._retime_divider()

    def _reference_fall(self):
        dut = self.dut
        if self.record["d"]:
            self.decode_inputs = (int(dut.s.value), int(dut.cr.value), int(dut.ch.value),
                                  int(dut.cd.value))
        dut.ref_clk.value = 0

        # The filter pairs this reference edge with the last divider edge and q as read here.
        if not self.restart and not math.isnan(self.divider_phase):
            q = dut.divider.q.value.to_signed() / WORD_ONE
            error = self.divider_phase - self.reference_phase - q
            self.record["error_periods"][-1] = error
            self.record["valid"][-1] = bool(self.tracking)

        if self.writes:
            address, data = self.writes.popleft()
            if address is None:
                dut.reg_write.value = 0
                dut.reg_address.value = data
                self.address = data
            else:
                dut.reg_write.value = 1
                dut.reg_address.value = address
                dut.reg_wdata.value = data
                self.address = address
        else:
            dut.reg_write.value = 0
            dut.reg_address.value = STATUS
            self.address = STATUS

    # --------------------------------------------------------------------------------------------
    # Divider edges
    # --------------------------------------------------------------------------------------------

    def _modulus(self):
        modulus = int(self.dut.modulus.value)
        if self.divider_fault is not None:
            modulus = self.divider_fault(modulus)
        return modulus

    def _schedule_edge(self, edge_time, cd):
        time_ps = edge_time / self.plant_scale + self.origin
        self.divider_event = self.push(time_ps + self.divider_delay_ps, DIV_RISE, (time_ps, cd))

    def _stop_divider(self):
        if self.divider_event is not None:
            self.cancelled.add(self.divider_event)
        self.divider_event = None
        self.divider_phase = math.nan
        self.push(self.now_ps(), DIV_FALL)

    def _retime_divider(self):
        """Move a pending divider edge after a change of codes or supply."""
        if self.divider_event is None:
            return
        self.cancelled.add(self.divider_event)
        self._schedule_edge(*self.plant.pending_divider_edge())

    async def _divider_rise(self, data):
        edge_ps, cd = data
        dut = self.dut
        dut.div_clk.value = 1
        dut.cd.value = cd
        self.divider_event = None

        # The edge is the clk4 rise at a whole period plus one half. The retimed edge that the
        # plant reports lies a fraction of a period later. The phase is snapped back to it.
        moment = self.plant_time(edge_ps)
        self.divider_phase = math.floor(self.plant.phase(moment) - 0.25) + 0.5
        period_ps = 1e12 / self.plant.frequency(moment)
        self.push(self.now_ps() + DIVIDER_HIGH * period_ps, DIV_FALL)

        # The divider takes the ratio that the logic presents after this edge.
        await ReadOnly()
        self.read_only = True
        self._schedule_edge(*self.plant.next_divider_edge(self._modulus()))


# ================================================================================================
# Reset
# ================================================================================================

async def reset(dut):
    """Reset with the reference running and every input at a known value.

    rst_n is released SYNC_EDGES reference cycles before the end, so that the reference domain
    leaves its synchroniser on the last edge here and takes the first edge of the run.
    """
    await Timer(1, "ps")
    dut.ref_clk.value = 0
    dut.div_clk.value = 0
    dut.rst_n.value = 0
    dut.s.value = 0x0F
    dut.cr.value = 0
    dut.ch.value = 0
    dut.cd.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = STATUS
    dut.reg_wdata.value = 0
    for cycle in range(RESET_CYCLES):
        if cycle == RESET_CYCLES - SYNC_EDGES:
            dut.rst_n.value = 1
        await Timer(REFERENCE_PS // 2, "ps")
        dut.ref_clk.value = 1
        await Timer(REFERENCE_PS // 2, "ps")
        dut.ref_clk.value = 0
    await Timer(REFERENCE_PS // 2, "ps")
