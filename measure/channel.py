# ==============================================================================
# channel.py    Conversions of the channel steered one by one
# ==============================================================================
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BITS, LSB, signals
from .search import SearchError, bisect
from .session import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
BIT_NAMES = [f"v(d{bit})" for bit in range(BITS - 1, -1, -1)]
CODE_NAMES = [f"v(xadc.code{bit})" for bit in range(4, -1, -1)]
PROBES = ["v(clk)", "v(done)", "v(meta)", "v(cal_done)", "v(cal_error)", "v(rst_n)",
          "v(xadc.valid)", "v(xadc.det_meta)"] + BIT_NAMES + CODE_NAMES

# ---- timing of the bench ------------------------------------------------------------
# The clock's first rise is at 20 ns, rst_n is released at T_RESET, and each
# input is set during tracking, LEAD before the rise that samples it.
T_RESET = 102e-9
FIRST_EDGE = 20e-9
LEAD = 30e-9
FIRST_LIMIT = 40e-9      # a first decision later than this fails the conversion
SECOND_DELAY = 0.2e-9    # from the first decision to the low pulse that ends a short conversion
HELD_START = 3           # first clock edge converted with a held code, two periods after reset


# ---- calibration logic held ----------------------------------------------------------
# A channel that starts with a code from an earlier calibration replaces the
# logic's model by a table of constant outputs, as the logic holds them once it
# has finished: cal_done high, no residue and no error.
COSIM_MODEL = '.model calibration_logic d_cosim simulation="$ROOT/build/rtl/calibration.so"'
LOGIC_INPUTS = 4         # meta, done, rst_n, clk


def held_logic(code):
    """Model line for the logic's outputs (error, finished, neg, pos, code[4:0]) held."""
    if not 0 <= code <= 31:
        raise ValueError(f"ramp code {code} outside 0 to 31")
    levels = [0, 1, 0, 0] + [(code >> bit) & 1 for bit in range(4, -1, -1)]
    table = "".join(str(level) * 2 ** LOGIC_INPUTS for level in levels)
    return (".model calibration_logic d_genlut(rise_delay=[1e-11] fall_delay=[1e-11] "
            f'table_values="{table}")')


# Without hsa compatibility the kit cells' scaled extraction is read otherwise
# than in the batch decks, and the transient needs five times the iterations.
PARSE_SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set num_threads=1")


@dataclass
class Conversion:
    input_lsb: float
    code: int
    time_ns: float
    meta: bool
    meta_decision: int      # decision (9 = MSB .. 0 = LSB) that the detector ended, else -1


class Channel:
    """The channel of benches/channel_fixture.sp inside one transient.

    With held_code the logic's outputs are those of a finished calibration
    that found that code, and with temperature the run leaves the corner's own.
    """

    def __init__(self, name, held_code=None, temperature=None):
        self.run = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcm = float(os.environ["SIGNOFF_VCM"])
        self.period = 1 / float(os.environ["SIGNOFF_FSAMPLE"])
        self.held_code = held_code
        self.temperature = float(os.environ["SIGNOFF_TEMP"]) if temperature is None else temperature
        deck = self.run / f"{name}.sp"
        deck.write_text(self._deck(name))
        self.log = self.run / f"{name}.log"
        self.session = Session(deck, self.log, setup=PARSE_SETTINGS)
        self.edge = 0
        self.meta_off = False
        self.short = False

    def _deck(self, name):
        fixture = (ROOT / "benches" / "channel_fixture.sp").read_text()
        if self.held_code is not None:
            if fixture.count(COSIM_MODEL) != 1:
                raise SimulationError("the fixture's model of the calibration logic was not found")
            fixture = fixture.replace(COSIM_MODEL, held_logic(self.held_code))
        fixture_copy = self.run / f"{name}_fixture.sp"
        fixture_copy.write_text(fixture.replace("$ROOT", str(ROOT)))

        # A second .temp after the header's overrides it.
        return "\n".join([
            f"* ovemeta {name} bench",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".temp {self.temperature:g}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".param t_reset = {T_RESET}",
            f".include {fixture_copy}",
            f"vinpsrc  vinp_src     0  dc {self.vcm}",
            f"vinnsrc  vinn_src     0  dc {self.vcm}",
            "vmosrc   meta_off_src 0  dc 0",
            ".end", ""])

    def start(self):
        """Set up the simulator and run through reset and calibration.

        A held code needs no calibration, so conversions start a few periods
        after reset, once cal_done and the code are checked.
        """
        # ngspice lowers trtol to 1 for any XSPICE instance; xtrtol sets it.
        for line in ("set xtrtol=1", "option klu", "save time " + " ".join(PROBES)):
            self.session.command(line)
        # calibration must be over by the 16th clock edge (2 us)
        self.edge = 16 if self.held_code is None else HELD_START
        self.session.advance(self._edge_time(self.edge) - LEAD)
        self._check_temperature()
        if self.held_code is not None:
            self._check_held()

    def _check_temperature(self):
        # ngspice reports the temperature again on every resume
        reported = re.findall(r"Doing analysis at TEMP = (\S+)", self.log.read_text())
        try:
            wrong = not reported or any(abs(float(value) - self.temperature) > 1e-6 for value in reported)
        except ValueError:
            wrong = True
        if wrong:
            raise SimulationError(f"analysis temperature {reported}, expected {self.temperature:g} C")

    def _check_held(self):
        done, error, code = self._logic_outputs(self.session.vector("time")[-1])
        if not done or error or code != self.held_code:
            raise SimulationError(f"held logic gave cal_done {int(done)}, cal_error {int(error)}, "
                                  f"code {code}, expected code {self.held_code}")

    def _edge_time(self, index):
        return FIRST_EDGE + index * self.period

    def set_short(self, enabled):
        """End each following conversion right after its first decision, or not.

        A second clock rise ends an open conversion as if meta had fired, so
        only the MSB decision and the switching after it are simulated. The
        searches that need the first decision alone use it to save CPU time.
        """
        self.short = enabled

    def _second_edge(self, when):
        """One low pulse on clk from `when`, whose rising edge ends the conversion."""
        self.session.command(f"alter @vshort[pulse] = [ 0 {-self.vdd} {when:.6e} 0.5n 0.5n 1n 1 ]")

    def set_meta_off(self, asserted):
        self.session.alter("vmosrc", self.vdd if asserted else 0.0)
        self.meta_off = asserted

    def convert(self, input_lsb):
        """One conversion of a differential input of input_lsb LSB."""
        half = input_lsb * LSB / 2
        self.session.alter("vinpsrc", self.vcm + half)
        self.session.alter("vinnsrc", self.vcm - half)
        begin = self._edge_time(self.edge)
        self.edge += 1
        end = self._edge_time(self.edge) - LEAD

        # Stop at the first decision's valid or meta. Only valid needs the
        # second clock rise; a meta has ended the conversion already.
        if self.short:
            level = self.vdd / 2
            self.session.advance(begin + 1e-9)
            reached = self.session.advance_until(
                begin + FIRST_LIMIT, [f"v(xadc.valid) > {level}", f"v(xadc.det_meta) > {level}"])
            if reached < begin + FIRST_LIMIT and self.session.vector("v(xadc.valid)")[-1] > level:
                self._second_edge(reached + SECOND_DELAY)
        self.session.advance(end)
        return self._result(input_lsb, begin, end)

    def _result(self, input_lsb, begin, end):
        time = self.session.vector("time")
        keep = time > begin - 2e-9
        time = time[keep]
        wave = {name: self.session.vector(name)[keep] for name in PROBES}
        half = self.vdd / 2

        clock = signals.crossings(time, wave["v(clk)"], half)
        clock = clock[(clock > begin - 1e-9) & (clock < begin + 3e-9)]
        done = signals.crossings(time, wave["v(done)"], half)
        done = done[(done > begin) & (done < end)]
        if clock.size != 1 or done.size != 1:
            raise SimulationError(f"conversion at {begin * 1e9:.1f} ns: {clock.size} clock edges, "
                                  f"{done.size} ends")

        read = done[0] + 1e-9
        code = int(signals.code_at(time, [wave[n] for n in BIT_NAMES], [read], half)[0])
        meta = bool(signals.value_at(time, wave["v(meta)"], read) > half)

        # the decision that the detector ended, from its own output
        decision = -1
        raised = signals.crossings(time, wave["v(xadc.det_meta)"], half)
        raised = raised[(raised > clock[0]) & (raised < done[0])]
        if raised.size:
            valid = signals.crossings(time, wave["v(xadc.valid)"], half)
            decision = BITS - 1 - int(np.count_nonzero((valid > clock[0]) & (valid < raised[0])))
        result = Conversion(input_lsb, code, (done[0] - clock[0]) * 1e9, meta, decision)
        print(f"{'off' if self.meta_off else 'on '} {result}", file=sys.stderr)
        return result

    # ---- searches ------------------------------------------------------------------
    def msb_trip(self, span, steps):
        """MSB trip point in LSB, with the detector off and short conversions."""
        self.set_short(True)
        self.set_meta_off(True)
        trip, _ = bisect(lambda x: self.convert(x).code >= 512, -span, span, steps)
        return trip

    def transition(self, code, low, high, steps):
        """Input in LSB at which the code reaches `code`, with the detector off.

        Whole conversions, since every decision counts.
        """
        self.set_short(False)
        self.set_meta_off(True)
        found, _ = bisect(lambda x: self.convert(x).code >= code, low, high, steps)
        return found

    def thresholds(self, centre, span, steps, decision):
        """Distances above and below centre at which the detector stops firing.

        The detector is armed, and only a meta of the given decision counts.
        A conversion that another decision's meta ended fails the search, since
        its outcome says nothing of the decision probed.
        """
        self.set_meta_off(False)
        outcome = {}

        # Both searches probe the centre, which is converted once.
        def fires(x):
            if x not in outcome:
                outcome[x] = self.convert(x).meta_decision
            ended = outcome[x]
            if ended not in (-1, decision):
                raise SearchError(f"decision {ended} ended the conversion at {x:.4f} LSB, "
                                  f"not decision {decision}")
            return ended == decision

        upper, _ = bisect(fires, centre, centre + span, steps)
        lower, _ = bisect(fires, centre - span, centre, steps)
        return upper - centre, centre - lower

    def step_supply(self, delta, ramp=50e-9):
        """Move vdd by delta volts over `ramp`, from the next clock period on."""
        start = self._edge_time(self.edge) - LEAD + 2e-9
        self.session.command(f"alter @vsupply[pulse] = [ {self.vdd:.6g} {self.vdd + delta:.6g} {start:.6e} "
                             f"{ramp:.6e} {ramp:.6e} 1 2 ]")
        self.vdd += delta

    def calibration(self):
        """Time from the release of rst_n to cal_done, cal_error and the ramp code."""
        time = self.session.vector("time")
        half = self.vdd / 2
        release = signals.crossings(time, self.session.vector("v(rst_n)"), half)
        finished = signals.crossings(time, self.session.vector("v(cal_done)"), half)
        if release.size != 1 or finished.size != 1:
            raise SimulationError(f"reset released {release.size} times, calibration ended "
                                  f"{finished.size} times")
        _, error, code = self._logic_outputs(finished[0] + 5e-9)
        return (finished[0] - release[0]) * 1e6, error, code

    def _logic_outputs(self, when):
        """cal_done, cal_error and the ramp code at time `when`."""
        time = self.session.vector("time")
        half = self.vdd / 2
        done = bool(signals.value_at(time, self.session.vector("v(cal_done)"), when) > half)
        error = bool(signals.value_at(time, self.session.vector("v(cal_error)"), when) > half)
        code = int(signals.code_at(time, [self.session.vector(n) for n in CODE_NAMES], [when], half,
                                   bits_expected=5)[0])
        return done, error, code

    def close(self):
        # CPU time goes to the session log, unless the run has already failed.
        # The circuit is then removed, so a second channel in the same process
        # starts with its memory.
        try:
            if not self.session.faults and self.session.exited is None:
                self.session.command("rusage everything")
                self.session.command("remcirc")
        finally:
            self.session.close()
